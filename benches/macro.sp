* dapple-therm macro bench
* ==============================================================================
* macro.sp: whole macro with its sequencer, woken from power-down
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* ---- supplies ----
* AVDD and DVDD rise from 0 V in 5 us with PD high. With the 80 unit HBTs the powered-down
* operating point at -20 C converges only by chance, and the all-zero one always does.
vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- PD from the patch's stdcell driver ----
vpd pd_s 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
xdpd pd pd_s dvdd 0 sg13g2_buf_2

* ---- CLK from the patch's stdcell driver ----
* CLK stops low (phase A) after 80 periods at 0.800 ms, and a series source lifts it high
* (phase B) from 1.05 ms. The held-phase static output is then known from the same netlist in
* the same run, and the post script compares the chopped final with it.
vck ck_p 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u 80)
vhold ck_s ck_p pwl(0 0 1.05m 0 1.0501m {dvdd})
xdck clk ck_s dvdd 0 sg13g2_buf_2
xgrid 0 chop_grid first=5u period=10u duty=0.5 cycles=80

* ---- macro and loads ----
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* Save only what the post script reads, because the whole macro has about 2500 nodes.
save v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
tran 20n 1.3m 0 0.5u
wrdata macro.txt v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
.endc
.end
