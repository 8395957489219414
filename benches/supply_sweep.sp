* dapple-therm supply_sweep bench
* ==============================================================================
* supply_sweep.sp: chain held, AVDD swept down to 0 V and back
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 phase=0

* ---- AVDD ----
* Up from 0 V in 1 ms to the corner's supply while the core starts, a rest at 3.6 V, then
* 0.1 V/ms through 2.75-1.2 V, where the chain and the brown-out sense give way, on to 0 V, and
* back the same way. At 0.1 V/ms VOUT lags the filter by a few mV of AVDD.
vavdd avdd 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.25m 3.6 1.3m 3.6 1.32m 2.75 16.82m 1.2 16.92m 0 17m 0
+ 17.3m 1.2 32.8m 2.75 32.82m 3.6 32.9m 3.6)
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- breakpoints below 1.2 V ----
* A source that drives only its resistor puts a breakpoint every microsecond while AVDD is below
* 1.2 V, where the level shifters' latches and the core come up. A 10 us step there stopped a run
* with 'timestep too small' at ls_up.
vgr1 gr1 0 pulse(0 1 0 0.9u 0.9u 0.1u 2u 500)
rgr1 gr1 0 1meg
vgr2 gr2 0 pulse(0 1 16.82m 0.9u 0.9u 0.1u 2u 290)
rgr2 gr2 0 1meg

* ---- sequencer outputs, held ----
* The choppers are held in phase A (phase=0) or B (phase=1), and the filter runs.
vbias bias_s 0 {dvdd}
vchop chop_s 0 {phase*dvdd}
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
save v(avdd) v(vout) v(vrok_d) v(dvdd) v(vamp) v(vr) v(xdut.vrok) v(xdut.xsu.q) v(xdut.xsu.h) v(xdut.xsu.ok) v(xdut.xsu.n)
foreach phasev 0 1
  alterparam phase=$phasev
  reset
  tran 1u 32.9m 0 10u
  wrdata supply_sweep_{$phasev}.txt v(avdd) v(vout) v(vrok_d) v(dvdd) v(vamp) v(vr) v(xdut.vrok) v(xdut.xsu.q) v(xdut.xsu.h) v(xdut.xsu.ok) v(xdut.xsu.n)
end
.endc
.end
