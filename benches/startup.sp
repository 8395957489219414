* dapple-therm startup bench
* ==============================================================================
* startup.sp: bandgap core start, two ways of powering up
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 ramp=0

* ---- supplies and held controls ----
* The filter precharges and the choppers are held, as in the sequence's first 300 us.
vdvdd dvdd 0 {dvdd}
vchop chop_s 0 0
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1

* ---- power-up, two cases ----
* With ramp=0, AVDD rises in 5 us, the enable rises at 20 us as PD falls and falls again at 400 us,
* the normal power-down. With ramp=1, AVDD ramps over 100 us with the enable already high. Both start from AVDD at 0 V, because with the
* 80 unit HBTs the powered-down operating point at -20 C converges only by chance, and the
* all-zero one always does.
vavdd avdd 0 pwl(0 0 {5u + 95u*ramp} {vdd})
ven en_s 0 pwl(0 {dvdd*ramp} 20u {dvdd*ramp} 20.002u {dvdd} 400u {dvdd} 400.002u {dvdd*ramp})
xben bias_d en_s dvdd 0 sg13g2_buf_1

* ---- breakpoints over the ramp's start ----
* A source that drives only its resistor puts a breakpoint every 10 ns over the first 10 us.
* Without them a run at fast MOS with slow passives, -20 C, stopped with 'timestep too small' at Q1
* 1.7 us into the ramp.
vgr gr 0 pulse(0 1 0 4n 4n 2n 20n 500)
rgr gr 0 1meg

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d bias_d bias_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* The terminals of every kit transistor in the chain, found in the simulated netlist
shell python3 $ROOT/benches/junctions.py save . xdut startup_junctions.cmd
source startup_junctions.cmd
set filetype=binary
save v(vr) v(en_s) v(avdd) $junction_nodes

* case a: enable with AVDD up
* Keep the step at 0.1 us or less. With 0.2 us the start-up fault's core, starting late on
* leakage at fast 85 C, stopped with 'timestep too small' at QS.
* uic: AVDD is 0 V at t = 0, so the initial state is the all-zero one that the operating point
* finds. Through the operating point's gmin and source stepping the sparse solver kept a pivot
* order with ten times the fill-in at -20 C (30 741 against 3 034 non-zeroes): 903 s of CPU for
* case a at tt, -20 C, 627 s of it factoring, against 161 s with uic and the same waveform
* within 0.1 mV (scratch runs with rusage, 2026-12-27 01:20-01:40; design notes, startup 8).
tran 5n 450u 0 0.1u uic
wrdata startup_en.txt v(vr) v(en_s) v(avdd)
write startup_en_junctions.raw $junction_nodes

* case b: AVDD ramp
alterparam ramp=1
reset
tran 5n 450u 0 0.1u uic
wrdata startup_ramp.txt v(vr) v(en_s) v(avdd)
write startup_ramp_junctions.raw $junction_nodes
.endc
.end
