* adc_sample: VOUT's recovery from the ADC's sampling kick, and the drift of its input leakage
*
* dapple_chain as in a reading (filter in its normal state), choppers held in phase A: the kick
* returns through the filter's first resistor, whose time constant is a hundred times longer
* than the chopper amplifier's loop, so a held phase gives the same recovery as chopping without
* the ripple. The patch's ADC is modelled by its 2 pF sampling capacitor (cap_cmim) and a CMOS
* sampling switch of hv devices: the capacitor is reset to 0 V and connected to VOUT at 20 us,
* then reset to AVDD and connected again at 520 us. Before each connection VOUT is unloaded.
* benches/adc_sample.py prints track_us, the longer of the two times for VOUT to return within
* 0.8 mV of its unloaded value. The .control part prints leak_drift_mv, the shift of VOUT that
* 100 pA of ADC input leakage causes (two operating points).
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 ileak=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* The sequencer's outputs, held: at DVDD level through the stdcell buffers that drive the shifters.
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

* ---- the ADC's input: sampling switch, 2 pF, reset switch ----
* Reset level 0 V, then AVDD while the sampling switch is open; 10 ns edges at AVDD level.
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

.control
set wr_singlescale
set wr_vecnames
op
alterparam ileak=100p
reset
op
let leak_drift_mv = 1e3 * (op1.vout - op2.vout)
print leak_drift_mv
alterparam ileak=0
reset
save v(vout) v(cs)
tran 20n 1.02m 0 0.5u
wrdata adc_sample.txt v(vout) v(cs)
.endc
.end
