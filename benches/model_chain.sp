* dapple-therm model_chain bench
* ==============================================================================
* model_chain.sp: the whole chain's operating points, the model's reference
* ==============================================================================
.param phase_b=0

* ---- supplies ----
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held ----
vbias bias_s 0 {dvdd}
vchop chop_s 0 {dvdd*phase_b}
vfilt filt_s 0 {dvdd}
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbfilt filt_d filt_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d filt_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames

* ---- noise at the corner's temperature, phase A ----
noise v(vout) vavdd dec 5 0.1 10 1
setplot noise1
wrdata model_noise_chain.txt onoise_spectrum
destroy all

* ---- one operating point a temperature, phase A then B ----
* Use plain op points, not 'dc temp'. A sweep can start in the unstarted state without an error,
* so model.py checks VR and VROK at every point.
let count = 15
let celsius = vector(count)
foreach phase a b
  let vout_{$phase} = vector(count)
  let vr_{$phase}   = vector(count)
  let vp_{$phase}   = vector(count)
  let vs_{$phase}   = vector(count)
  let vrok_{$phase} = vector(count)
  let dvdd_{$phase} = vector(count)
  let k = 0
  foreach t -20 -10 0 10 20 25 30 35 40 45 50 60 70 80 85
    option temp=$t
    op
    let const.celsius[const.k]       = $t
    let const.vout_{$phase}[const.k] = v(vout)
    let const.vr_{$phase}[const.k]   = v(vr)
    let const.vp_{$phase}[const.k]   = v(xdut.vp)
    let const.vs_{$phase}[const.k]   = v(xdut.vs)
    let const.vrok_{$phase}[const.k] = v(vrok_d)
    let const.dvdd_{$phase}[const.k] = v(dvdd)
    destroy all
    let k = k + 1
  end
  alterparam phase_b=1
  reset
end

setplot const
setscale celsius
wrdata model_chain.txt vout_a vout_b vr_a vr_b vp_a vp_b vs_a vs_b vrok_a vrok_b dvdd_a dvdd_b
.endc
.end
