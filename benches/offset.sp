* dapple-therm offset bench
* ==============================================================================
* offset.sp: chopped amplifier residual offset, with its neighbours
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2 duty=0.5 lx=1u record=0

* ---- supplies ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ---- sequencer outputs ----
vbias bias_s 0 {dvdd}
* PRE is held until 40 us, three periods into chopping, although a reading releases it as
* chopping starts. The filter then starts at the chopped level. Released with CLK, the filter's
* 35 us tail moved the residual by 2.2 uV on one sample.
vpre  pre_s  0 pwl(0 {dvdd} 40u {dvdd} 40.002u 0)
* CLK from 10 us, held low (phase A) before. The held-phase operating point at the first point
* gives G and beta for the offset, because no chopper current flows before CLK starts.
vck   chop_s 0 pulse(0 {dvdd} 10u 2n 2n {duty*10u-2n} 10u)
xgrid 0 chop_grid first=10u period=10u duty={duty}
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vfb dapple_chain
* RX between VAMP and VFB: 1 um of rhigh is the product's own feedback, where the output stage
* holds a reading's level and the figures are taken. A record also runs a large RX, which moves
* VAMP while the feedback sees VFB, for the intercept at VAMP = VN and the finite-gain term.
xrx vamp vfb 0 rhigh w=1u l={lx} b=0 m=1
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

* ==============================================================================
* One transient at 50 % duty, at the operating level
* ==============================================================================
* The CLK duty limits come from it and the held phase at t = 0 (offset.py). With record=1 (make
* duty-record) the limits are also simulated, at both output levels, so that the two can be
* compared and the finite-gain term at the operating level can be read off the intercept.
.csparam record={record}
.control
set wr_singlescale
set wr_vecnames
* only the vectors that the post script reads
save v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
* The figures take the last two periods before the stop. At the operating level, on slow
* samples 6 and 8, the slowest, the residual over the last two periods at 160 us lies within
* 0.08 uV of a 300 us run, and the offset moves by 0.05 uV at most (design notes, integration
* 41). At slow, -20 C the large level comes close to the output sink's triode edge on low
* parts and settles with a time constant of about 18 us, so a record, at tt, runs it 200 us.
set stop_small = 160u
set stop_large = 200u
if record > 0
  set duties = ( 0.5 0.4995 0.5005 )
  set levels = ( 1u 300u )
else
  set duties = ( 0.5 )
  set levels = ( 1u )
end
echo "run duty lx stop" > offset_runs.txt
let run = 0
foreach dutyv $duties
  foreach lxv $levels
    alterparam duty=$dutyv
    alterparam lx=$lxv
    let lxn = $lxv
    if lxn < 10u
      set stop = $stop_small
    else
      set stop = $stop_large
    end
    reset
    tran 20n $stop 0 0.1u
    let run = run + 1
    set n = "$&run"
    echo "$n $dutyv $lxv $stop" >> offset_runs.txt
    wrdata offset_{$n}.txt v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
  end
end
.endc
.end
