# dapple-therm: design notes

Each design failure met, a short note with its cause and fix, by block. Figures name the run
that made them; all come from schematics (no block is drawn yet). A row still missed after three
recorded attempts is listed at the end with its attempts.

## bgr_core

1. **Bias taken from the output follower's current.** A positive local loop: Tian's double
   injection showed a right-half-plane pole in the open loop. Fix: a separate beta-multiplier
   bias generator (I = n·VT·ln 8 / RG) whose bias line is SU, the node the start-up pulls.
2. **Miller capacitor from the follower's output only:** the local loop (CC, M6, M8) had 18° of
   margin. Fix: CG, 2.4 pF on the follower's gate.
3. **Input pair in triode at 85 °C**: short, narrow mirror loads had too high a Vgs. Fix: loads
   at W/L = 0.2 (16/80, two stacked).
4. **Amplifier noise 2.4 µV rms** (0.1–10 Hz, input) against 1.5 µV. Fix: pair W/L = 60 at
   3840 µm² a device in weak inversion, loads at L = 80 µm.
5. **Phase margin 55°** from the slow load-mirror pole. Fix: CC = 4.7 pF and less load gate area.
6. **Pair well at AVDD** coupled an AVDD ramp into the pair's drains: VR 22 mV low during the
   ramp, supply rejection −48 dB at 1 kHz. Fix: the pair's well at its common source; −90 dB.
7. **A strong (5 µA) start-up pull** overshot VR and relaxed into an oscillation. Fix: a weak
   pull of four stacked long NMOS.
8. **VROK glitched when EN rose.** Fix: N held at AVDD while EN is low; EN gates the pull path.
9. **VROK high while AVDD passed 0.6–1.3 V in a ramp.** Fix: CN, 0.2 pF from AVDD to N.
10. **The slow mirror node D1 let VR sag after start and VROK toggle.** Fix: the clamp MCL, and a
    release delay (MDL, MCN) that holds the pull about 10 µs past the threshold.
11. **A quasi-stuck state at VR ≈ 0.45 V, −20 °C**, the pair's common mode too low. Fix: M7
    raised from 1.12 to 1.5 times the tail, so that with equal inputs VR is driven up.
12. **A degenerated load mirror** (tried for note 5) gave 3 µV of noise and poor headroom;
    reverted.

VR is flat at 1.0237 V at tt (0.44 mV over −20…85 °C), not the 1.04 V the architecture estimated: that
is this kit's flat point for the npn13G2 at about 1.9 µA (R/R1 = 6.13 from the tt sweep).

## ls_up, ls_dn, chop_clk

1. **ls_up's sense pull-up as a stack of long PMOS** (4 × 0.3/50) stopped ngspice with
   'timestep too small' at the next latch edge. Fix: one 0.15/60 device (MPU).
2. **ls_up drew 1.2 µA while Y was high** with MPU at 0.3/20. Fix: 0.15/60, 0.24 µA at tt.
   It still draws 0.14–0.48 µA while Y is high (the DVDD-present sense's pull-up fights MS);
   nothing while Y is low.
3. **chop_clk's non-overlap gap was 13 ns at fast −20 °C** with the delay PMOS at L = 6 µm: the
   fastest corner is fast and cold, not fast and hot. Fix: L = 16 µm, 35 ns at fast −20 °C.
4. **Benches with 5 ns stdcell edges failed to converge** with gear integration at random nodes.
   Fix in the cell benches: trapezoidal integration, reltol 1e-4, a 20 ns maximum step.
5. **The AVDD-ramp case of ls_up's sense looked clean only by chance**: the latch happened to
   power up with Y low. Fix in the cell bench: a copy of the netlist with test-only capacitors
   that make it power up with Y high; Y then falls below 0.3 V 13–27 µs into the ramp.

## chopamp, rcfilt

1. **The operating point of a deck with rhigh came out NaN.** The rhigh model's junction-like
   terms leave its nodes floating for the first Newton steps. Fix: `rshunt=1e15` in the
   project's simulator options (1 fA at 1 V, far below any current in the design).
2. **The output chopper's PMOS (MPCB) sat in triode** with its gate drive too low for the 2 V
   node. Fix: sized and driven from PH1B/PH2B at AVDD levels.
3. **Break-before-make output and mirror choppers** left the second stage's input floating for
   the non-overlap gap and kicked VAMP at every edge. Fix: those two choppers make before they
   break; only the input chopper breaks before it makes.
4. **The input chopper pumped 150 pA into VP and VN** (charge at each edge, rectified by the
   chopping). Fix: 1 pF MIM capacitors on VP and VN, which absorb the charge; the residual is
   counted by the `offset` bench (review case 1).
5. **Unequal cascode thresholds pumped charge** through the chopped mirror. Fix: cascodes at
   L = 10 µm (NMOS) and 8 µm (PMOS), which cut the ΔVt and the pumped charge.
6. **rcfilt's pole was at 2.44 kHz at slow −20 °C**, too slow for the 1 ms wake. Fix: R 5 % lower.
7. **The cell benches' first clocks were ideal phases**; the chopper kicks they showed were
   smaller than with the real chop_clk. Fix: every chopamp bench drives CK through ls_up and
   chop_clk (review finding F11).

## Integration (top level and benches)

1. **The operating point failed at −20 °C** (NaN in the npn13G2): the VBIC self-heating node
   does not converge from the initial guess. Fix: `selft=0` on all ten npn13G2 through the
   instance format in bgr_core (self-heating at 2 µA is below 1 mK); trapezoidal integration
   at first (gear stopped with 'timestep too small' at the npn; note 8 has the settings that
   hold now), `noopiter`, and the `transfer` sweep run
   from 25 °C outwards so that each point starts from its neighbour.
2. **The first-cut slope was 14.1 mV/°C**: the amplifier's gain G was set from the architecture's
   estimates, not from the kit's VS. Fix (design review F1): G from the simulated VS slope,
   Rc = 74 units against Rd = 5 units (G = 14.8); slope 16.04 mV/°C at tt.
3. **VOUT at 25 °C missed 1.20 V by 60 mV** with β = 14/20 of VR. Fix: β from the simulated VR
   and VS at 25 °C, a divider of 44 units of 25 kΩ (W 2 µm, L 35.9 µm) tapped at unit 31.
4. **The noise post script misread the per-device table** printed by `print all`: columns
   shifted by device names. Fix: the noise spectra written as an ASCII raw file and read by name.
5. **The offset means lost precision** through `$&` and meas printing. Fix: the waveforms written
   by `wrdata`, means over whole periods computed in Python.
6. **d_cosim allows one co-simulation instance and one run per ngspice process**, so `tracking`
   (two temperatures) cannot be one deck. Fix: a command bench that runs the macro deck once per
   temperature.
7. **The start-up bench with two instances** (PD falling, AVDD ramping) interfered through the
   shared supply. Fix: one instance, two transients selected by `alterparam`.
8. **Transients stop with 'timestep too small' at the core's npn13G2 (Q1, or QS)**, still open.
   It strikes about 50 ns after a chopper clock edge in `offset` and `macro` (the second,
   non-overlapped phase switching), when DVDD rises in `pd`, and while the core starts in
   `startup`; the waveforms just before show Q1 quiet (its node steady to 1 µV), so the
   failure is numerical, not a kick at Q1. Which runs fail changes with every setting tried, so
   no single trial shows a cause. Tried, each on the same failing runs (seven `offset` runs of
   one whole signoff run): the trapezoidal rule with xmu 0.5, 0.45, 0.4 and 0.3; gear; abstol
   1e-11, 1e-10, 1e-9 and (as a diagnostic only) 1e-6; gmin 1e-9; the KLU solver; no rshunt; a
   20 ns maximum step; and, in scratch copies of the model card that never entered the project,
   the npn13G2's rci, qco, hrcf or ikp changed. Every one left some of the seven failing. The
   options kept (gear, abstol 1e-10) passed the five first failing cases; in a whole signoff run
   they still left 7 of the 23 `offset` runs without a figure. The runs that stop give no
   figure, so their rows stand in `signoff/pending` with this note as the reason; the kit's
   model is used as shipped. The same message, at a clock edge, on an npn13g2 VBIC instance, is
   reported in the open issue "Convergence issues in transient simulation with switched HBT
   devices" on the IHP Open PDK's public tracker, with no fix given there.
9. **The whole-macro transient costs about 0.65 s of CPU per µs of chopping** (measured on a
   300 µs run of `macro` at tt with the relative tolerance at 1e-4: 123 s of CPU, 848 time points
   in each 10 µs period once chopping runs): each CLK edge sets off some 25 digital nodes in a row
   (the patch's buffer, the pin buffer, the bridges, ls_up, chop_clk), each needing 5–20 ps
   steps, and ngspice holds the truncation tolerance at 1 when XSPICE devices are present.
   Raising it (`xtrtol`) gained at most 1.3 times and made the npn stalls of note 8 more
   frequent; it is not used. The bench's CLK gating cells were replaced by a pulse source with a
   fixed number of periods and a series hold source (one fewer gate pair). See note 13.
10. **`transfer` finds no operating point at the slow corner**, still open: at 25 °C and at
    85 °C gmin stepping, source stepping and the transient operating point all fail ('timestep
    too small'); at the slow corner's own −20 °C the operating point converges, but a DC sweep
    started there settles its first point in a wrong state (VOUT 0.03 V) and is right from
    −15 °C on. Tried: the trapezoidal rule and gear, with and without abstol 1e-10 and rshunt.
    The slow corner's transfer rows stand in `signoff/pending` until the sweep has a start that
    holds.
11. **Whole-macro runs were stopped by signoff's 30-minute limit** while other simulations shared
    the machine. Fix: `minutes = 50` on `macro`, `tracking` and `pd`; a 2.6 ms `macro` run took
    about 22 minutes with eight runs sharing the machine (whole signoff run of 2026-12-25, 13:11).
12. **The sequencer counted two cycles for every CLK period in the whole macro**: READY rose
    405 µs after PD fell at tt, where 70 counts after vrok put it near 770 µs, and in two of the
    first five `macro` runs to finish (fast at 85 °C, mismatch sample 1) READY never rose (not
    traced further: those runs saved no node of the sequencer). The input
    bridges (adc_bridge) had two thresholds, 35 % and 65 % of DVDD, and pass 'unknown' while an
    edge is between them; Verilog takes 0→x and x→1 as two rising edges, so each flop was clocked
    twice on each rising CLK edge. The seq bench in Icarus alone has
    clean edges and could not show it. Fix: one threshold at half DVDD, as a CMOS input has; in
    a 150 µs run at tt bias_en now rises at the second CLK edge after PD (35 µs) instead of the
    first.
13. **A whole-macro run was too long for CI** (note 9: about 22 minutes a run, 17 runs in a
    signoff run). Fix, in part: CLK runs to 1.4 ms instead of 2.0 ms (READY rises near 0.8 ms;
    the final window is the last 200 µs of chopping), which saves about 30 %. Tried and not kept:
    SPICE's default relative tolerance, 1e-3, in `macro` alone. It halved the run time (57 s of
    CPU instead of 123 s for the first 300 µs at tt; VOUT means 718 µV apart at 150 µs, 41 µV at
    290 µs, falling as the output settled), but all three tt runs of the next `signoff sim` then
    stopped on the npn13G2 stalls of note 8, where at 1e-4 none of the first five whole-macro
    runs to finish had. Also tried, on the first 400 µs of the tt run with signoff's start-up
    file (2026-12-25 16:35): the sequencer's output bridges at 1 ns edges instead of 100 ps, and
    trtol 7; neither gained (141 and 144 s of CPU against 143 s). Each CLK edge costs about 420
    accepted points, in two bursts of 3–10 ps steps: the stdcell and shifter edges, and the
    delayed phase of `chop_clk` some 65 ns later; the relative tolerance of 1e-4 sets them. CI
    takes 45 minutes instead of its 30 (CI run of 2026-12-25 15:34); `signoff/pending` holds
    that as `ci_time`.
14. **`pd` at slow stopped with d_cosim's 'time reversal in Icarus Shim VPI'** as DVDD returned
    at 4.005 ms (whole signoff run of 2026-12-25 14:20): ngspice rejected a time step after the
    sequencer in Icarus had already run 30 ps past the new time, and Icarus cannot step back.
    The shim allows a lag of less than one tick of the module's time precision, then 1 ps. Fix:
    `timescale 1ns / 100ps` in the sequencer, which has no delays of its own; the slow `pd` run
    then ran clean (`signoff sim ... pd --corner slow` of 2026-12-25 15:16, 0.17 nA). A larger
    rejected step can still outrun 100 ps; none has been seen.
15. **The planted start-up fault was not caught**: with SU disconnected the core never starts,
    and `startup` printed no figure for it; a run without a value leaves the row in error, not
    missed, so signoff's faults check saw no row go from pass to fail. Fix: VR ending outside its
    started window means the core has not started by the end of the run; its start time is now
    printed as the run's length after the event, a lower bound, with a line that says so. With
    the fault, 380–400 µs against 300 at tt (`signoff sim ... startup --corner tt` of 2026-12-25
    15:20, on a patched copy); the product's figures are unchanged.
16. **`pd` counted the patch's own drivers in the DVDD current**: the PD and CLK stdcell drivers
    and READY's load ran on the measured DVDD source, 75.2 nA at fast against the 50 nA stretch
    limit. Fix: they run on a copy of DVDD's voltage (a unity VCVS), so that i(vdvdd) is the
    macro's pin alone: 46.3 nA at fast (`signoff sim ... pd --corner fast` of 2026-12-25 15:17).
17. **The clock path's duty was printed nowhere** (design review F11 asks for it), and its first
    measurement compared phase A's share with CLK's high fraction, so it read −0.11 % at tt,
    mostly CLK's own 0.05 % offset from 50 % counted twice. Phase A runs while CLK is low (PH1
    falls 2 ns after CLK rises; `signoff sim ... offset --corner tt` of 2026-12-25 16:30). Fix:
    the error is phase A's share minus CLK's low fraction: −0.011 % at tt and −0.009 % at fast,
    with 62.1 and 50.7 ns of non-overlap, against ±0.1 % and 20 ns (rows `chop_clk_duty`,
    `chop_clk_nonoverlap`; a test with the phases swapped and one with the worse run in either
    order).
