* dapple-therm adc_sample bench
* ==============================================================================
* adc_sample.sp: VOUT recovery from the ADC sampling kick
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 ileak=0

* ---- supplies ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held ----
* The choppers are held in phase A. The kick returns through the filter's first resistor, whose
* time constant is a hundred times the amplifier loop's, so a held phase recovers as chopping
* does, without the ripple.
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain ----
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

* ==============================================================================
* ADC input: sampling switch, 2 pF, reset switch
* ==============================================================================
* Reset to 0 V and connect at 20 us, then reset to AVDD and connect at 520 us. VOUT is unloaded
* before each connection.
vrst  rst_level 0 pwl(0 0 300u 0 310u {vdd})
vsamp samp  0 pwl(0 0 20u 0 20.01u {vdd} 500u {vdd} 500.01u 0 520u 0 520.01u {vdd})
vsampb sampb 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 500u 0 500.01u {vdd} 520u {vdd} 520.01u 0)
vres  res   0 pwl(0 {vdd} 19.9u {vdd} 19.91u 0 500.1u 0 500.11u {vdd} 519.9u {vdd} 519.91u 0)
vresb resb  0 pwl(0 0 19.9u 0 19.91u {vdd} 500.1u {vdd} 500.11u 0 519.9u 0 519.91u {vdd})
xsn vout  samp  cs   0    sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsp vout  sampb cs   avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xrn cs    res   rst_level 0    sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrp cs    resb  rst_level avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcs cs 0 cap_cmim w=36.5u l=36.5u

* ADC input leakage, zero in the transient
ileak vout 0 {ileak}

* ==============================================================================
* Analyses
* ==============================================================================
.control
set wr_singlescale
set wr_vecnames

* leakage drift, two operating points
op
alterparam ileak=100p
reset
op
let leak_drift_mv = 1e3 * (op1.vout - op2.vout)
print leak_drift_mv

* sampling kicks
alterparam ileak=0
reset
save v(vout) v(cs)
tran 20n 1.02m 0 0.5u
wrdata adc_sample.txt v(vout) v(cs)
.endc
.end
