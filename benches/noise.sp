* dapple-therm noise bench
* ==============================================================================
* noise.sp: output noise of the analog chain, from .noise
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2

* ---- supplies ----
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held in phase A ----
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* is estimated from .noise with the choppers held. The post script then removes the flicker
* noise of the devices inside the choppers.
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

* ---- analysis ----
* The sweep reaches 100 kHz for the single-reading figure.
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
noise v(vout) vavdd dec 20 0.1 100k 1
setplot noise1
write noise_spectra.raw
.endc
.end
