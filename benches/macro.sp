* macro: the whole macro with its sequencer, woken from power-down
*
* dapple_therm with the sequencer's RTL in Icarus (d_cosim). PD and CLK come from the patch's own
* stdcell drivers on DVDD (real edges and source impedance); VOUT drives the 2 pF ADC input; READY
* a stdcell input. PD falls at 20 us with the ripple filter discharged; CLK runs at 100 kHz to
* 0.8 ms (READY rises near 0.6 ms); then it is held low (phase A) to 1.05 ms and high (phase B) to
* 1.3 ms, so that the same netlist's held-phase static output is known in the same run (design
* review F7).
* benches/macro.py prints t_wake_us, ready_error_mv, i_avdd_ua and the charge and energy from PD
* to READY only if READY rose, VR ended
* in its started window with VROK high, and the chopped final agrees within 2 mV with the static
* output.
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* AVDD and DVDD rise from 0 in 5 us with PD high, the power-up the datasheet asks for: with the 80
* unit HBTs the powered-down operating point at -20 C converges or not by chance (design notes,
* integration 23), the all-zero one always.
vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})
* PD from the patch: high, then low at 20 us.
vpd pd_s 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
xdpd pd pd_s dvdd 0 sg13g2_buf_2
* CLK from the patch: 100 kHz, 50 % duty, 80 periods rising from 5 us, the last falling edge at
* 0.800 ms; a series source lifts it high from 1.05 ms. One stdcell buffer drives the pin.
vck ck_p 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u 80)
vhold ck_s ck_p pwl(0 0 1.05m 0 1.0501m {dvdd})
xdck clk ck_s dvdd 0 sg13g2_buf_2
xgrid 0 chop_grid first=5u period=10u duty=0.5 cycles=80
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* only the vectors that the post script reads (memory: the whole macro has ~2500 nodes)
save v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
tran 20n 1.3m 0 0.5u
wrdata macro.txt v(vout) v(ready) v(pd) v(clk) v(xdut.vr) v(xdut.xchain.vrok) i(vavdd) v(avdd)
.endc
.end
