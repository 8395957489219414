* dapple-therm supply_sweep bench
* ==============================================================================
* supply_sweep.sp: chain held, AVDD swept down to 0 V and back
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2

* ---- AVDD ----
* Up from 0 V to the corner's supply while the core starts, a rest at 3.6 V, then 0.2 V/ms to
* 2.8 V and 0.1 V/ms through 2.8-1.7 V, where the chain and the brown-out sense give way, faster
* on to 0 V, and back the same way. At 0.1 V/ms VOUT lags the filter by a few mV of AVDD.
vavdd avdd 0 pwl(0 0 0.3m {vdd} 0.5m {vdd} 0.55m 3.6 0.6m 3.6 4.6m 2.8 15.6m 1.7 16.1m 0 16.2m 0
+ 16.7m 1.7 27.7m 2.8 31.7m 3.6 31.8m 3.6)
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- breakpoints while AVDD comes up ----
* A source that drives only its resistor puts a breakpoint every microsecond while AVDD rises
* from 0 V and the core starts, 0.6 ms each time. A 10 us step there stopped a run with 'timestep
* too small' at ls_up or at the core's npn13G2, and the 5 us step elsewhere keeps the sense's own
* edges from doing the same.
vgr1 gr1 0 pulse(0 1 0 0.9u 0.9u 0.1u 2u 300)
rgr1 gr1 0 1meg
vgr2 gr2 0 pulse(0 1 16.2m 0.9u 0.9u 0.1u 2u 300)
rgr2 gr2 0 1meg

* ---- sequencer outputs, held ----
* The choppers are held in phase A on the way down and in phase B on the way up. They change
* over at 0 V, where nothing runs.
vbias bias_s 0 {dvdd}
vchop chop_s 0 pwl(0 0 16.15m 0 16.151m {dvdd})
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
tran 1u 31.8m 0 5u
wrdata supply_sweep.txt v(avdd) v(vout) v(vrok_d) v(dvdd) v(vamp) v(vr) v(xdut.vrok) v(xdut.xsu.q) v(xdut.xsu.h) v(xdut.xsu.ok) v(xdut.xsu.n)
.endc
.end
