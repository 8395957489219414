* dapple-therm macro_dip bench
* ==============================================================================
* macro_dip.sp: whole macro through a supply dip and a sag after READY
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* ---- supplies ----
* Power-up from 0 V as in macro.sp. After READY, a dip to 1.4 V for 3 us that starts and ends
* between two CLK edges (700 and 705 us), and at 1.4 ms a sag to 2.2 V for 30 us that starts
* between two edges, as a coin cell under a radio burst can give.
vavdd avdd 0 pwl(0 0 5u {vdd} 700.5u {vdd} 701u 1.4 704u 1.4 704.5u {vdd} 1400.5u {vdd} 1401u 2.2
+ 1431u 2.2 1431.5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- breakpoints over the power-up ----
vgr gr 0 pulse(0 1 0 10n 10n 10n 40n 250)
rgr gr 0 1meg

* ---- PD and CLK from the patch's stdcell drivers ----
vpd pd_s 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
xdpd pd pd_s dvdd 0 sg13g2_buf_2
vck ck_s 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u 220)
xdck clk ck_s dvdd 0 sg13g2_buf_2
xgrid 0 chop_grid first=5u period=10u duty=0.5 cycles=220

* ---- macro and loads ----
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vamp) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
tran 20n 2.2m 0 0.5u
wrdata dip.txt v(vout) v(xdut.vamp) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
.endc
.end
