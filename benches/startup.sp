* startup: the bandgap core's start, in the two ways the macro powers up
*
* dapple_chain, run twice in one deck:
*  (a) AVDD up (from 0 in 5 us), the bias enable rising at 20 us (PD falling, as the sequencer
*      releases it);
*  (b) AVDD ramping 0 -> vdd in 100 us with the enable already high (DVDD up).
* The controls come at DVDD level through the stdcell buffers that drive the shifters; the filter
* precharges (pre high) and the choppers are held, as during the sequence's first 300 us.
* benches/startup.py prints t_start_us, the worse of the two times from the event to VR within 1 %
* of its final value; a VR that ends outside the started window has not started, and its time is
* printed as the run's length after the event, a lower bound that fails the limit.
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 ramp=0

vdvdd dvdd 0 {dvdd}
vchop chop_s 0 0
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
* (a) ramp=0: AVDD up in 5 us, enable at 20 us; (b) ramp=1: AVDD from 0 over 100 us, enable high.
* Both start from AVDD at 0 V: with the 80 unit HBTs the powered-down operating point at -20 C
* converges or not by chance (design notes, integration 23), the all-zero one always.
vavdd avdd 0 pwl(0 0 {5u + 95u*ramp} {vdd})
ven en_s 0 pwl(0 {dvdd*ramp} 20u {dvdd*ramp} 20.002u {dvdd})
xben bias_d en_s dvdd 0 sg13g2_buf_1
xdut avdd dvdd 0 bias_d chop_d bias_d bias_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vr) v(en_s) v(avdd)
* At most 0.1 us a step: with 0.2 us the start-up fault's core, starting late on leakage at fast
* 85 C, stopped with 'timestep too small' at QS (design notes, integration 30).
tran 5n 400u 0 0.1u
wrdata startup_en.txt v(vr) v(en_s) v(avdd)
alterparam ramp=1
reset
tran 5n 400u 0 0.1u
wrdata startup_ramp.txt v(vr) v(en_s) v(avdd)
.endc
.end
