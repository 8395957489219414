* amp_loop: loop gain of the chopper amplifier's feedback loop, by double injection
*
* The loop is broken between chopamp's output VAMP (the driver side, with the ripple filter and the 2 pF ADC input on it)
* and its feedback tap VFB (the top of Rc: the load side). Choppers held in phase A through
* ls_up and chop_clk; the bandgap runs as in the macro.
* A 0 V source joins the two sides (+ on the load side) and a current source feeds the driver
* side; run 1 drives the voltage source, run 2 the current source (Middlebrook's double
* injection, Tian's set-up). benches/loop.py combines the two into the loop gain T and prints
* pm_deg (phase margin where |T| = 1), ugf_khz and loop_gain_db (at the lowest frequency).
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 vac=1 iac=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1
* filt_d is bias_d: the filter runs, not precharged.
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr drv lod dapple_chain
vinj lod drv dc 0 ac {vac}
iinj 0 drv dc 0 ac {iac}
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata amp_v.txt v(drv) v(lod)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g
wrdata amp_i.txt i(vinj)
.endc
.end
