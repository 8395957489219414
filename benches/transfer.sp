* dapple-therm transfer bench
* ==============================================================================
* transfer.sp: chopped transfer of the analog chain against temperature
* ==============================================================================
* transfer_run.py writes this deck after the corner's header, the cells and the top level, runs
* it, and retries alone any point whose operating point failed. Everything before .control is
* also the netlist of those retries.
.param phase_b=0

* ---- supplies ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs, held ----
* CK low holds phase A, CK high phase B; the chopped output is the mean of the two.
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

* ---- one operating point a temperature ----
* Use a plain op at each temperature, not 'dc temp'. At slow the sweep failed its first point, or
* started unstarted (VOUT 0.03 V, VROK low) and ran on without an error, so the post script
* checks VR and VROK at every point.
* A mismatch run draws an emitter-area factor for every npn13G2 (about 1, 10 % spread), where a
* nominal run gives none and the instance reads 0. The mismatch samples feed only the rows over
* 25 to 45 C (slope, linearity and the 25 C error), so they run those 21 points; the nominal run
* also runs the coarse grid over -20 to 85 C. transfer_run.txt tells the post script which.
.control
set wr_singlescale
set wr_vecnames
let area = @q.xdut.xbg.xq1_1.qnpn13g2[area]
let drawn = (area gt 0) * (abs(area - 1) gt 1e-9)
* the factor as drawn, so that a retried point can be shown to hold the same sample
echo "area $&area" > transfer_area.txt
if drawn > 0
  let count = 21
  set temps = ( 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 )
  echo "kind sample" > transfer_run.txt
else
  let count = 38
  set temps = ( -20 -15 -10 -5 0 5 10 15 20 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 50 55 60 65 70 75 80 85 )
  echo "kind nominal" > transfer_run.txt
end
let celsius = vector(count)
* Every value starts at 0 (vector() alone counts 0, 1, 2, ...): where an operating point fails,
* the lets after it fail too, and the point keeps DVDD at 0, which transfer_run.py retries.
foreach phase a b
  let vout_{$phase} = vector(count) * 0
  let vr_{$phase}   = vector(count) * 0
  let vp_{$phase}   = vector(count) * 0
  let vs_{$phase}   = vector(count) * 0
  let vrok_{$phase} = vector(count) * 0
  let dvdd_{$phase} = vector(count) * 0
  let k = 0
  foreach t $temps
    option temp=$t
    op
    let const.celsius[const.k] = $t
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
wrdata transfer.txt vout_a vout_b vr_a vr_b vp_a vp_b vs_a vs_b vrok_a vrok_b dvdd_a dvdd_b
.endc
.end
