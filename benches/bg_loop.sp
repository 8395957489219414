* dapple-therm bg_loop bench
* ==============================================================================
* bg_loop.sp: bandgap core loop gain, double injection
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 vac=1 iac=0

* ---- supplies ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held in phase A ----
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain, broken at VRA ----
* The driver side is bgr_core's amplifier output VRA, and the load side is VR with the core, the
* beta divider, the sense junction and the start-up's sense. The break keeps every path and load
* of the loop, the core's positive path through R1 and Q2 among them. Injection as in
* Middlebrook's double injection with Tian's set-up. filt_d is bias_d, so the filter runs and is
* not precharged.
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout drv lod vamp vamp dapple_chain
vinj lod drv dc 0 ac {vac}
iinj 0 drv dc 0 ac {iac}
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames

* run 1: voltage injection
ac dec 20 1 1g
wrdata bg_v.txt v(drv) v(lod)

* run 2: current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g
wrdata bg_i.txt i(vinj)
.endc
.end
