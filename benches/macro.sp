* dapple-therm macro bench
* ==============================================================================
* macro.sp: whole macro with its sequencer, woken from power-down
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2 hold=100u

* ---- supplies ----
* AVDD and DVDD rise from 0 V in 5 us with PD high. With the 80 unit HBTs the powered-down
* operating point at -20 C converges only by chance, and the all-zero one always does.
vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- breakpoints over the power-up ----
* A source that drives only its resistor places a breakpoint every 10 ns for the first 10 us.
* Without them a mismatch sample at slow, -20 C stopped with 'timestep too small' at Q1 1.1 us
* into the AVDD ramp.
vgr gr 0 pulse(0 1 0 10n 10n 10n 40n 250)
rgr gr 0 1meg

* ---- PD from the patch's stdcell driver ----
vpd pd_s 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
xdpd pd pd_s dvdd 0 sg13g2_buf_2

* ---- CLK from the patch's stdcell driver ----
* CLK stops low (phase A) after 66 periods at 0.660 ms, and a series source lifts it high
* (phase B) one hold later. The post script compares the chopped final with the mean of VAMP at
* the end of the two held phases. VAMP settles with the closed loop (a time constant of about
* 15 us at slow, -20 C), where VOUT would wait for the filter as well. The review's run of CLK
* stopped after READY holds each phase longer.
vck ck_p 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u 66)
vhold ck_s ck_p pwl(0 0 {0.66m + hold} 0 {0.66m + hold + 0.1u} {dvdd})
xdck clk ck_s dvdd 0 sg13g2_buf_2
xgrid 0 chop_grid first=5u period=10u duty=0.5 cycles=66
.csparam stop={0.66m + 2*hold}

* ---- macro and loads ----
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* Save only what the post script reads, because the whole macro has about 2500 nodes.
save v(vout) v(xdut.vamp) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
tran 20n $&stop 0 0.5u
wrdata macro.txt v(vout) v(xdut.vamp) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
.endc
.end
