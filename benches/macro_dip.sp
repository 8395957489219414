* dapple-therm macro_dip bench
* ==============================================================================
* macro_dip.sp: whole macro through an AVDD dip after READY
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* ---- supplies ----
* Power-up from 0 V as in macro.sp, then a dip to 1.2 V for 30 us at 0.7 ms, as a coin cell
* under a radio burst can give.
vavdd avdd 0 pwl(0 0 5u {vdd} 700u {vdd} 705u 1.2 735u 1.2 740u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- PD and CLK from the patch's stdcell drivers ----
vpd pd_s 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
xdpd pd pd_s dvdd 0 sg13g2_buf_2
vck ck_s 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u 150)
xdck clk ck_s dvdd 0 sg13g2_buf_2
xgrid 0 chop_grid first=5u period=10u duty=0.5 cycles=150

* ---- macro and loads ----
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
tran 20n 1.5m 0 0.5u
wrdata dip.txt v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
.endc
.end
