* run at tt, 3 V, 25 C
.include cells.spice
.subckt chain AVDD VSS EN VOUT VR VRA
xcore AVDD VSS VR core
xamp AVDD VSS VRA VOUT EN amp  $ the output
xbuf VOUT EN AVDD VSS sg13g2_buf_1
.ends chain
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends sg13g2_buf_1
vavdd avdd 0 3
xdut avdd 0 en vout vr vr chain
xload vout en 0 0 sg13_hv_nmos w=1u l=1u
.control
save v(vout)
tran 1n 1u
.endc
.end
