* noise: output noise of the analog chain, an estimate from .noise
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the chopped
* circuit's noise is estimated from .noise with the choppers held in phase A. dapple_chain runs as
* in a reading, filter in its normal state, 2 pF ADC input on VOUT. The sweep reaches 100 kHz for
* the single-reading figure. benches/noise.py removes the flicker noise of the devices inside the
* choppers by the stated method of the noise budget and prints vn_uvrms (0.1..10 Hz), the
* held-phase total, each block's share, vn_reading_uvrms (10 Hz..100 kHz) and
* rhigh_flicker_uvrms, which must not be zero (else the models make no resistor flicker noise).
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2

vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
noise v(vout) vavdd dec 20 0.1 100k 1
setplot noise1
write noise_spectra.raw
.endc
.end
