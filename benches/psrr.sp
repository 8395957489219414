* dapple-therm psrr bench
* ==============================================================================
* psrr.sp: 1 kHz AVDD ripple rejection at VOUT
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 phase_b=0

* ---- supplies ----
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held ----
* Chopping is not simulated, because a held phase is a fair estimate at 1 kHz, far below the
* 100 kHz chopping frequency. Phase A and phase B are run in turn.
vbias bias_s 0 {dvdd}
vchop chop_s 0 {dvdd*phase_b}
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames

* phase A
ac dec 10 100 10k
wrdata psrr_a.txt v(vout) v(avdd)

* phase B
alterparam phase_b=1
reset
ac dec 10 100 10k
wrdata psrr_b.txt v(vout) v(avdd)
.endc
.end
