* dapple-therm pd bench
* ==============================================================================
* pd.sp: AVDD current in power-down, four ways in, and junction bias
* ==============================================================================
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* ---- supplies ----
* AVDD rises in 5 us. A 100 us ramp stopped at slow with 'timestep too small' as AVDD passed
* 1.0 V, and the startup bench covers the core's start over a 100 us ramp.
vavdd avdd 0 pwl(0 0 5u {vdd})
* DVDD comes up at 0.65 ms with PD high, falls during the reading and returns at 2.6 ms. It
* falls at 1.9975 ms, half a CLK phase from any edge, because falling on CLK's last edge it
* stopped with 'timestep too small' at fast.
vdvdd dvdd 0 pwl(0 0 0.65m 0 0.66m {dvdd} 1.9975m {dvdd} 1.9985m 0 2.6m 0 2.61m {dvdd})

* ---- PD and CLK from the patch's stdcell drivers ----
vpd pd_s 0 pwl(0 {dvdd} 1.2m {dvdd} 1.2001m 0 2.55m 0 2.5501m {dvdd})
* The patch's drivers fall with DVDD. Their supply dvdd_p copies DVDD through edvp, so i(vdvdd)
* is the macro's DVDD pin alone.
edvp dvdd_p 0 dvdd 0 1
xdpd pd pd_s dvdd_p 0 sg13g2_buf_2
* CLK runs for the reading alone, 80 periods from 1.205 ms. A running CLK in the power-down
* windows would count its pin's switching current as DVDD leakage.
vck ck_s 0 pulse(0 {dvdd} 1.205m 2n 2n 4.998u 10u 80)
xdck clk ck_s dvdd_p 0 sg13g2_buf_2
xgrid 0 chop_grid first=1.205m period=10u duty=0.5 cycles=80

* ---- breakpoints at DVDD's fall ----
* A source that drives only its resistor places breakpoints every 10 ns for 10 us from DVDD's
* fall. Without them the run at fast stopped with 'timestep too small' at QS while the analog
* blocks powered down with DVDD.
vgd gd 0 pulse(0 1 1.9975m 10n 10n 10n 40n 250)
rgd gd 0 1meg

* ---- macro and loads ----
* The sequencer's flops run in Icarus and have no leakage in this run.
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd_p 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames

* ---- junction nodes ----
* The terminals of every kit transistor in the macro, found in the simulated netlist. About 120
* of some 2500 nodes are saved: a run takes about 150 MB more memory and writes 73 MB.
shell python3 $ROOT/benches/junctions.py save . xdut pd_junctions.cmd
source pd_junctions.cmd

* Save only what the post script reads, because the whole macro has about 2500 nodes.
save i(vavdd) i(vdvdd) v(ready) v(dvdd) $junction_nodes
tran 20n 3.1m 0 1u
wrdata pd.txt i(vavdd) i(vdvdd) v(ready) v(dvdd)
set filetype=binary
write pd_junctions.raw $junction_nodes
.endc
.end
