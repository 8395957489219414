* pd: analog supply current in power-down, from a transient, in the ways power-down is entered
*
* The whole macro with its sequencer through one run of 3.1 ms:
*   0       AVDD ramps 0 -> vdd in 5 us with DVDD absent             window W1  0.40-0.60 ms
*   0.65 ms DVDD comes up, PD held high (as the datasheet requires)   window W2  0.95-1.15 ms
*   1.2 ms  PD falls: a reading; READY rises near 1.8 ms
*   2.0 ms  DVDD falls during the reading (design review F8)        window W3  2.30-2.50 ms
*           (at 1.9975 ms, half a CLK phase from any edge: falling on CLK's last edge, it
*           stopped with 'timestep too small' at fast, design notes integration 24)
*   2.6 ms  DVDD returns with PD high                                 window W4  2.90-3.10 ms
* Each window opens 300 us after its event, so a current still decaying counts against the limit.
* PD and CLK come from the patch's stdcell drivers, which fall with DVDD: their supply dvdd_p
* copies DVDD's voltage through edvp, so that i(vdvdd) is the macro's DVDD pin alone.
* benches/pd.py prints i_avdd_na, the worst mean AVDD current of the four windows, and i_dvdd_na,
* the worst mean current into the macro's DVDD pin with DVDD up (W2, W4: its pin buffers and
* ls_dn; the sequencer's own flops run in Icarus and have no leakage in this run). It prints
* nothing if READY did not rise in the reading.
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2

* A 100 us ramp stopped at slow with 'timestep too small' as AVDD passed 1.0 V (design notes,
* integration 23); the startup bench holds the core's start over a 100 us ramp.
vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 0.65m 0 0.66m {dvdd} 1.9975m {dvdd} 1.9985m 0 2.6m 0 2.61m {dvdd})
vpd pd_s 0 pwl(0 {dvdd} 1.2m {dvdd} 1.2001m 0 2.55m 0 2.5501m {dvdd})
edvp dvdd_p 0 dvdd 0 1
xdpd pd pd_s dvdd_p 0 sg13g2_buf_2
* CLK runs for the reading alone, 80 periods from 1.205 ms: it is needed only from PD falling until
* the ADC has sampled, and a running CLK in the power-down windows would count its pin's switching
* current as DVDD leakage.
vck ck_s 0 pulse(0 {dvdd} 1.205m 2n 2n 4.998u 10u 80)
xdck clk ck_s dvdd_p 0 sg13g2_buf_2
xgrid 0 chop_grid first=1.205m period=10u duty=0.5 cycles=80
* Breakpoints every 10 ns for 10 us from DVDD's fall, from a source that drives only its resistor:
* without them the run at fast stopped with 'timestep too small' at QS while the analog blocks
* powered down with DVDD (design notes, integration 31).
vgd gd 0 pulse(0 1 1.9975m 10n 10n 10n 40n 250)
rgd gd 0 1meg
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd_p 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* only the vectors that the post script reads (memory: the whole macro has ~2500 nodes)
save i(vavdd) i(vdvdd) v(ready) v(dvdd)
tran 20n 3.1m 0 1u
wrdata pd.txt i(vavdd) i(vdvdd) v(ready) v(dvdd)
.endc
.end
