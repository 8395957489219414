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

VR is flat at 1.0237 V at tt (0.44 mV over −20…85 °C), not the 1.04 V the plan estimated: that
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
