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

13. **Single npn13G2 devices set the spread** (design review G1: each instance has a 10 % area
    spread). Q1, Q2 and QS are now 8, 64 and 8 unit instances at the same branch currents, so
    each unit runs at I/8 and VS falls about 54 mV. The first unit cut with the old R/R1, G and
    β put VOUT at 2.27 V at 25 °C and clipped above 45 °C. Fix: R/R1 from a sweep (8.0 rose
    11 mV over the range, 6.37 fell 17 mV, 7.15 is flat: R and RS five units, R1 4 × 89 µm),
    then β = 29/44 and G = Rc/Rd = 75/6. G and Rd were chosen together, because Rd's current
    (VP − VS)/Rd flattens VS: 64/5 gave 16.12 mV/°C at tt and one mismatch sample at 16.91.
    With 75/6, 15.963 mV/°C at tt, 15.933 at slow and 15.954 at fast, VR 1.0231 V at tt (signoff
    sim of transfer and bg_loop, 2026-12-25 23:10, schematic).
14. **`transfer` at slow started unstarted** (integration 10). Fix: a loop of plain operating
    points, one a temperature (`option temp`, noopiter kept), 5 °C steps and 1 °C over 25–45 °C,
    phase A then B; the post script refuses any point with VR outside 0.90–1.20 V or VROK low.
    Every point at the three corners is started.
15. **VR rises 0.9 mV above its trend at fast, 85 °C**, so `dev_full_c` (a stretch row) reads
    1.04 °C there. Cause, from a scratch copy: with the unit HBTs NA is 54 mV lower, and M2 keeps
    only 0.135 V across it at fast 85 °C, near triode; the first stage's gain falls and the
    input error grows from 57 to 175 µV. M6 at 16 µm removed the bump but out-sinks M7 with equal
    inputs, which undoes note 11's start property; not applied, open.
16. **Two of 20 mismatch samples find no operating point at one temperature** (sample 6 at
    55 °C in phase A, sample 16 at 25 °C in phase B; at 55.5 °C sample 6 converges). Every step
    fails, the transient fallback too, and more gmin or source steps do not help; gmin 1e-10
    converges but moves VR by 0.9 mV. With G = 64/5 all 20 converged, and so did all 20 with
    the extracted amplifier in the CI runs of 2026-12-26 00:00 and 01:05 (slope 15.61–16.47
    mV/°C): which sample fails follows the netlist, not the circuit. Not mended at its root.
17. **The power-down operating points converge only through the transient fallback.** With EN
    low, ND in the start-up cell floats at 0.97 V (between MD, gate VR = 0, and MDL, gate
    EN = 0) and NO1 at 1.05 V; in bgr_core TL, D1 and X sit near 0.18 V held by subthreshold
    current. Tying ND to VSS, NO1 to AVDD, or both, in a scratch copy did not make the slow
    −20 °C power-down point converge, so neither is the cause; nothing was changed. Open.
18. **VR followed AVDD by 0.36 mV/V at fast, 85 °C**, so VOUT moved 3.4 mV/V and the brown-out
    margin there read −89 mV (`supply_sweep` at fast, 85 °C, 2026-12-26, the start-up cell of
    note 2 in the startup section): VOUT at 2.7 V, the failure point's reference, lay about 3 mV
    below VOUT at 3.6 V. In scratch DC sweeps of AVDD on copies of the chain, one device's drain
    at a time was held at its Vds of 3.0 V by a source in series that followed AVDD (M5, M7, M8,
    MIB, MB4, MB2); only MB2's removed the change: at L = 2 µm its output conductance moved the
    bias by 2.8 %/V, and through M7 and X the bias moved VR, since the first stage's gain at fast,
    85 °C was low with M2 at 0.135 V of headroom (M6 at 8 µm put X 82 mV above D1). Fix, in two
    steps, each a `supply_sweep` run at fast, 85 °C: MB1 and MB2 at L = 10 µm, margin 53.5 mV
    (21:31); M6 at 9 µm as well, margin 75.8 mV, dVOUT/dAVDD 0.09 mV/V (21:58). M7 still wins at
    equal inputs up to M6 = 12.2 µm at every corner, so the start property of note 11 holds.
    Transfer at slow and fast after both: slope 15.93 and 15.94 mV/°C, linearity 0.020 and
    0.019 °C (22:08); `bg_loop` 65.8° at least.
19. **Q2 as eight devices of eight emitters, tried and reverted** (ci_time, integration 46). The
    core's 80 unit HBTs take about a quarter of a whole-chain run's instructions, Q2's 64 most of
    them. An npn13G2 of Nx = 8 scales its saturation and base currents by exactly 8 and its
    resistances by about 1/8, so ΔVBE is unchanged at the core's microamperes: slope 15.956
    mV/°C and err25 −0.341 °C at tt against 15.956 and −0.336 (signoff sim of transfer at tt,
    2026-12-27 08:19, schematic), and whole-macro runs took about a fifth less CPU. But at slow,
    −20 °C the chain's operating point then failed every step, gmin, source stepping and the
    transient fallback ('timestep too small'), where the 80 units converge in 11 s, with or
    without chgtol 1e-13 (`transfer` at slow, 08:53, and scratch copies of its first point,
    09:05). Q2 is back to 64 units.

## startup

The start-up cell was redrawn for design review J2, J5, J6 and J7. Its VR sense, SU pull and
VROK logic are as before in function; the brown-out sense is new. The figures below come from the
schematic chain with the drawn amplifier unless a note says otherwise.

1. **The chain fails at two different places as AVDD falls** (the `supply_sweep` bench, choppers
   held, AVDD swept at 0.1 V/ms; first runs of 2026-12-26 19:12 at tt). At −20 °C VOUT (0.49 V)
   departs 0.8 mV at 2.08 V, and the node dump of a scratch copy shows why: the amplifier's
   nodes all keep their levels while VR droops, because the core's follower M8 needs G8 ≈ VR +
   Vgs(M8) with its body effect, so M7 runs out of headroom near 2.1 V. At 85 °C VOUT (2.16 V)
   departs at 2.24 V, where the output stage MPO has about 80 mV left. At slow and fast the same
   two mechanisms set 2.12 and 2.05 V (−20 °C) and 2.23 and 2.25 V (85 °C). A fixed trip cannot
   serve both with 50 mV of margin and a rising trip below 2.5 V, and the old VROK (trip 1.67 V at
   tt, 85 °C) stayed high down to 1.67 V at 85 °C, below the failure at 2.24 V.
2. **The brown-out sense compares both output stages' headroom with a PTAT reference.** X = AVDD −
   IB/20 × RA (five 544 kΩ rhigh units, about 0.12 V at 25 °C: IB is the core's PTAT current
   through the ratio RA/RG). MC1 takes VAMP, and MC3 takes Q, the gate of a replica of the core's
   follower (MR7, M7 at 1/27 on SU, and MR8 on VR at six times M8's current density), in parallel
   against MC2 on X. OK falls when either is within X of AVDD. MSH shorts RB (two units) while OK
   is high, which gives the hysteresis. The low-supply guard H stays, for AVDD below about 1.5 V,
   where neither comparator nor the core can be trusted (review J2's second reading). Attempts on
   the replica, each a `supply_sweep` run at tt, slow and fast, −20 and 85 °C:
   - MR8 at 0.3/2 µm (M8's own density): VROK fell at 2.046 V at tt, −20 °C, below the failure at
     2.082 V (19:31).
   - MR8 at 0.3/10 µm: margins 38 and 40 mV at slow and fast, −20 °C (20:18).
   - MR8 at 0.3/12 µm (kept): 60, 59 and 63 mV at tt, slow and fast, −20 °C, and 77 and 87 mV at
     tt and slow, 85 °C; hysteresis 49–60 mV (20:41).
3. **VROK rose with AVDD at 0.7–0.9 V on the way back up from 0 V** (the first sweep with the
   pseudo-NMOS VROK gate): every pull-down's gate was still below its threshold while the weak
   pull-up conducted, and ls_dn read 0.6 V as high. Fix: MVD, a PMOS diode in the pull-up, so that
   VROK cannot rise before AVDD clears a PMOS threshold.
4. **Floating stack nodes ran far outside the rails at EN's edges** (an enable-edge bench of the
   cell alone, 5 ns edges, scratch, tt): in the old cell NR1–NR5 reached −2.3 and +14.7 V, ND and
   NL1–NL3 up to 11.7 V above AVDD, NO1 −6.5 V and VROK −0.29 and +0.23 V. The same values came
   with abstol at its default and with the trapezoidal rule, so they are the charge of a long
   channel forced onto a node with no DC path, not a tolerance. Fix: no series stacks of long
   devices (one long device each, J6), the long device placed where its inner node stays tied to
   a driven node, the guard's switch on the PMOS side (MAE), a keeper MPLK on NL, VROK as a
   pseudo-NMOS NOR, and 37 fF on H. The same bench then shows no node beyond the rails by more
   than 0.1 V at tt, slow, fast, sf and fs, −20 and 85 °C.
5. **The sense stack MPU1–3 stalled the AVDD ramp** (review J6). One 0.5/120 µm device replaces
   it. Ramps of the chain from 0 to 3.6 V in 1 ms (1 µs step limit) and in 100 µs (0.2 µs) then
   completed at tt, −20 and 85 °C without a breakpoint grid (scratch, 19:21); a 12 ms ramp with a
   10 µs step still stopped at ls_up's N1 at −20 °C, so the sweep bench puts a breakpoint every
   microsecond over each rise from 0 V, and `startup` one every 10 ns over its ramp's first 10 µs.
6. **VR overshot to 1.34 V at the core's start** (review J5; `startup` at tt, −20 °C, 19:02).
   The SU pull (MPL) held SU low while D1 lagged. Fix: MPL at 0.3/480 µm, a third of its pull:
   1.165 V (scratch copy, 19:10), start time 94 µs against 86 µs. The undershoot after the peak
   stays at 0.65–0.67 V.
7. **The cell's current.** At tt, 3.0 V the cell draws 0.68 µA after start (`brownout` bench,
   VR held, 20:05): the guard's MR about 0.33 µA, MPU 0.11 µA, the two comparators and their bias
   0.14 µA. Over the corners at −20, 25 and 85 °C it is 0.57–0.83 µA.
8. **`startup` took 1000 to 1500 s of CPU a run at −20 °C and 170 to 300 s at 85 °C**, with the
   same time points, and at slow, −20 °C it ran past signoff's 30 minutes with eight runs sharing
   the machine (signoff sim of 2026-12-27 00:41). With `rusage all` on case a at tt (scratch,
   01:00): 14 476 time points and 32 921 iterations at −20 °C as at 85 °C, but 627 s of 903
   factoring the matrix, with 30 741 fill-in non-zeroes against 3 171. The operating point at
   t = 0 goes through gmin and source stepping to the transient fallback, and the sparse solver
   keeps the pivot order chosen there. KLU (an option of ngspice) gave 114 s with the same
   points, but its operating point failed with a singular matrix at slow, −20 °C in `startup`
   and `transfer`, so it is not used. Fix: both transients start with `uic`, from the all-zero
   state that the operating point finds anyway, since AVDD is 0 V at t = 0: 3 034 fill-in
   non-zeroes, 161 s for case a at tt, −20 °C and 149 s at slow, −20 °C, VR within 0.1 mV of the
   run without `uic` at every time.
9. **VROK falls 2.5 to 3.2 µs after AVDD crosses the falling trip in the 30 µs sag to 2.2 V**
   (`supply_dip` at 85 °C, tt, slow and fast, signoff sim of 2026-12-27 01:33; the row
   `brownout_response` asks 2 µs, and the 3 µs dip to 1.4 V gives 0.23–1.03 µs). A scratch copy
   of the sag at tt, 85 °C with the comparator's nodes saved (01:40) shows why: below the chain's
   failure point VAMP does not stay at its level but follows AVDD about 0.12 V below it, and the
   core's IB falls with AVDD, so the reference X − AVDD shrinks from 0.148 to about 0.12 V. Both
   inputs of each comparator then sit within 0 to 30 mV of each other, and VROK waits until Q
   (the replica of the core's follower) and X drift across each other, about 3 µs after the
   crossing. Three attempts, each the same scratch sag, none kept:
   - a capacitor from AVDD to X, so that X follows fast steps: 1 pF 3.36 µs, 2 pF 2.99 µs (X
     follows, but the overdrive stays near zero);
   - a larger reference, MNH at L = 30 and 27 µm (1.2 and 1.33 times the current): 2.57 and
     2.31 µs; at twice the current 0.50 µs, but the rising trip (2.39 V at slow, −20 °C now)
     would pass the 2.5 V of `brownout_trip`;
   - the comparator's tail MNT or its output sink MNS at twice the current: 2.81 and 2.94 µs.
   The row stays open in `signoff/pending`. A sense whose overdrive grows below the failure
   point (one that compares VAMP with a level that does not follow AVDD) is the way on; the
   READY contract itself is what `make review-runs` (avdd_dip) records.
10. **A slow AVDD ramp at −20 °C left the core unstarted** (integration 44). In `supply_sweep` over
    the 10 mismatch samples at tt, −20 °C (signoff sim of 2026-12-27 08:21, schematic, Q2 as eight
    npn13G2 of Nx = 8), samples 5, 9 and 10 held VR at 0.30–0.42 V on the rise from 0 V at
    0.1 V/ms, with N at AVDD and the SU pull on. Sample 5 started at 3.30 V, samples 9 and 10 not by
    3.6 V. At 85 °C every sample started (08:31). The bench is not the cause: samples 5 and 9 with
    the second breakpoint grid at 900 pulses (to 18.0 ms) gave the same start at 3.305 V and the
    same stuck VR (scratch copies, 08:27). A scratch deck of sample 9 that ramps AVDD from 0 V to
    3.6 V and holds it for 9.5 ms keeps VR at 0.412 V to its end (08:28), so the state is a second
    operating point of the core with the pull on. There NA, NB and NC sit at VR and the HBTs carry
    no current, so the amplifier has no input. TL is 0.16 V above D1, X sits 56 mV above D1, and M6
    sinks all of M7's current (3.13 µA at 3.6 V). This is bgr_core note 11's state, and M7 at 1.5
    times the tail no longer wins there for these parts. MPL carries 38 nA at 1.75 V and 0.29 µA at
    3.6 V (08:34). It raises M7 and the tail together, so a stronger pull only moves the escape
    (sample 5 left at about 0.25 µA), and a start near 1.8 V would need several times the pull of
    0.3/160 µm, which overshot to 1.34 V (note 6). Fix: MLV and MLVS feed VR a copy of MB3's
    current at four times its W/L while N is high. VR then rises until the HBTs conduct and NA − NB
    reaches 10–20 mV, the loop starts, and N's fall opens MLVS. VR of sample 9 of those draws then
    passes 0.85 V at 1.72 V of AVDD, as on the nominal part (scratch, with the lift added after the
    draws, 08:41–09:02). MLV at 8/10 µm kicked LV 0.32 and 0.37 V above AVDD as EN fell (`startup`
    at tt and slow, −20 °C, 08:45), above the 0.3 V of `node_max_startup`. MLV at 1/1.25 µm gives
    0.13 V with the same start.

    With the cell as drawn, every sample starts again on the rise, VR passing 0.9 V at 1.78 V of
    AVDD at −20 °C and 1.75 V at 85 °C (`supply_sweep` at tt with 10 samples, signoff sim of
    09:05 at −20 °C and 09:22 at 85 °C, schematic). The nominal runs at slow and fast
    (09:59) give margins of 58.4 and 63.1 mV at −20 °C and 86.9 and 75.8 mV at 85 °C, with
    49.3–59.6 mV of hysteresis. The figures of the tt runs are listed below.

    | run | margin −20 °C, mV | hysteresis −20 °C, mV | margin 85 °C, mV | hysteresis 85 °C, mV |
    |---|---|---|---|---|
    | nominal | no figure (note 11) | | 80.6 | 58.6 |
    | sample 1 | 46.0 (note 12) | 52.2 | 57.4 | 74.9 |
    | sample 2 | 59.0 | 54.4 | 84.0 | 33.4 |
    | sample 3 | 52.0 | 52.7 | 84.5 | 52.0 |
    | sample 4 | 65.9 | 49.7 | 76.6 | 61.4 |
    | sample 5 | 54.0 | 53.1 | 81.7 | 35.2 |
    | sample 6 | 58.7 | 51.2 | 88.1 | 54.6 |
    | sample 7 | 65.1 | 52.6 | 85.9 | 65.6 |
    | sample 8 | 51.6 | 53.3 | 76.6 | 72.9 |
    | sample 9 | 62.0 | 51.2 | 78.5 | 74.4 |
    | sample 10 | 54.3 | 50.4 | 82.1 | 58.2 |

    `startup` at tt, slow and fast (signoff sim of 09:05): VR's peak is at most 1.095 V (fast,
    −20 °C), the start at most 133.1 µs (slow, −20 °C), the highest node 0.217 V above its well
    (LV 0.134 V at slow, −20 °C). At tt, −20 °C the lift leaves the peak at 1.033 V against
    1.032 V and the start at 112.1 µs against 111.9 µs, with the same time points (14 059 and
    13 884 against 14 057 and 13 881 in a scratch copy of the cell before note 10). With the
    planted fault `startup_su_open` applied to copies, the core still does not start after EN
    (`startup` gives 450 µs at tt, −20 °C and 380 µs at fast, 85 °C, scratch, 10:05), because
    MLV copies SU's current and the open pull leaves SU at AVDD.
11. **`supply_sweep` stops with 'timestep too small' at Q1 as the sense trips** (integration 8
    and 44). Sample 1 at tt, −20 °C stopped at 11.1625 ms as OK began to fall at 2.144 V
    (08:21, before note 10), and with note 10's cell the nominal part at tt, −20 °C stopped at
    21.618 ms as OK began to rise at 2.192 V (signoff sim of 09:05). In both the last step
    accepted was the bench's 5 µs maximum, with OK just off its rail, and neither lies in the
    breakpoint grids over the rises from 0 V. Tried, not kept:
    - A breakpoint every 5 µs while AVDD passes 2.7–2.0 V on the fall and 2.0–2.7 V on the rise.
      It costs no time points (19 472 for the nominal run against 19 477 without), and both
      stopped runs then passed their trips (scratch copies, 09:30 and 09:33). In the whole set
      (signoff sim of 09:34, tt with 10 samples at −20 and 85 °C, slow and fast nominal) sample 7
      at 85 °C then stopped at 22.836 ms, as its OK began to rise at 2.314 V under the same 5 µs
      step, so the grid moves the stall and the bench was restored.
    - A 1 µs grid over 0.5 ms of the rise lets the nominal run through, with 28 % more time
      points (09:20). Over the samples each trip spreads over 0.05 V at −20 °C and 0.17 V at
      85 °C, so such a grid over every part's trips would about double or triple the run.
    Open; the nominal `brownout_margin` run at tt, −20 °C gives no figure on this netlist. The
    CI run's stalls at 29.51 ms (−20 °C, 3.16 V) and 23.35 ms (85 °C) did not recur.
12. **`brownout_margin_mismatch` reads 46 mV at −20 °C on sample 1** of the draws with note 10's
    cell (`supply_sweep` at tt, 09:05: VROK falls at 2.1005 V, VOUT departs at 2.0548 V on the
    fall). The VR lift plays no part: with MLVS's gate at VSS in a copy of that run, the same
    draws give the same 45.965 mV. Over the draws before note 10 the 10 samples gave 50.7 to
    80.2 mV at −20 °C, so the brown-out sense meets its 50 mV by a few millivolts over the
    mismatch draws, and which sample misses follows the netlist. Open; the row is unchanged.

13. **Notes 10 to 12 again with Q2 of 64 units** (bgr_core note 19 reverted; the mismatch draws
    follow the netlist). With the VR lift and MR8 at 0.3/12 µm, `supply_sweep` at tt with 10
    samples (signoff sim of 2026-12-27 10:03, schematic): every part starts again on the slow
    rise, the nominal run at −20 °C completes (margin 60.0 mV), but sample 1 at −20 °C reads
    47.1 mV against the 50 mV of `brownout_margin_mismatch`, and sample 3 at 85 °C stopped with
    'timestep too small' at QS at 23.36 ms, at the rising trip as in note 11. Fix for the
    margin: MR8 at 0.3/13 µm, which lifts Q and so the cold trips by about 10 mV. With it
    (10:15 to 10:26): at −20 °C the nominal part 70.0 mV and the samples 57.1–78.9 mV, at 85 °C
    83.0 and 69.8–93.1 mV; hysteresis at least 44.9 mV over the samples; slow and fast nominal
    margins at least 67.9 mV and hysteresis at least 49.8 mV; the rising trip of the cell alone
    at most 2.401 V (slow, −20 °C, `brownout`), under the 2.5 V of `brownout_trip`. All 26
    runs gave a value, but the stall of note 11 is not mended: it strikes where a 5 µs step
    meets a trip edge, and which run it hits follows the netlist and the trip.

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

6. **ls_up's latch nodes and AB crossed the junction limits at edges** (the `pd` junction
   figures, and an edge bench of ls_up alone at ff, ss, tt, fs and sf, scratch, 20:20). N1 dipped
   to −0.41 V at each falling edge of A, through MN1's gate-drain capacitance, and AB rose 0.30 V
   above DVDD (slow) as DVDD was lost, while it still held its charge. Fix: CN1 and CN2, 14 fF on
   N1 and N2 (N1 −0.15 V at worst), and MI2 at 3/0.4 µm, which drains AB into the falling DVDD
   (0.27 V at worst, fs −20 °C). 7 fF and 24 fF on the latch nodes gave −0.23 and −0.10 V; a cap
   on AB took its dip to −0.07 V but held it 0.33 V above the falling DVDD, so it was not kept.
7. **AB went below VSS as DVDD was lost, and S at every edge** (the `pd` and `startup` junction
   figures after note 6, scratch, 2026-12-26 21:00–22:10). A's fall with DVDD kicked AB below VSS
   through MI1's and MI2's gates, and MPU's channel charge kicked S at each edge of YB. Fix in
   ls_up: CAB (6 fF) on AB and MAB, gate S, holding AB at VSS while DVDD is absent; MI2 at
   6/0.4 µm, so AB stays within 0.3 V of its falling well; MPU driven by MUP and MUN, a slow copy
   of YB (YS). In ls_dn, CAB (14 fF) on AB for the same kick through M1's and M2's gates. After
   both, `pd` gives −0.244 V and +0.255 V at worst over the corners and `startup` −0.236 V and
   +0.217 V (signoff sim of 2026-12-27 00:41 and, for `startup` with `uic`, 01:33).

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

8. **The cascodes' ΔVth reached the output** through the output and mirror choppers, which were
   on through the input chopper's whole 62 ns gap (design review G4: 2 mV on one NMOS cascode
   gate moved the chopped offset 28 µV). Fix: chop_clk drives PO and POB (CK and CKB through two
   inverters each) which cross about 0.46 ns after CK with sub-ns edges; the output and mirror
   choppers run on them, apart from the input chopper's gap. The same 2 mV step now moves it
   −2.0 µV (NMOS cascode) and +0.4 µV (PMOS), so the cascodes were not resized. The input
   switches are NMOS, 0.6/0.45 µm, with half-width dummies (0.3 µm, the kit's minimum) on the
   complementary phase in place of the idle PMOS halves. At tt the 20 samples lie within
   −11.4…+8.4 µV, mean ± 3σ −17.4…+15.6 µV (σ 20.8 µV before); injection −3.6…+3.8 µV;
   phase margin 85.2° and 85.6° (signoff sim of offset and amp_loop, 2026-12-25 23:40,
   schematic amplifier).
9. **At slow the residual follows the input pair's own offset more**: 2 mV on MP1's gate moves
   it 10.4 µV at tt and 27.2 µV at slow (36 µV on one slow sample); the second stage, an output
   switch and a mirror switch move it by 0.3 µV or less. 13 slow samples give mean ± 3σ of
   −52.4…+42.0 µV; the CI's mismatch rows run at tt only. At −20 °C the large output level puts
   VAMP at 0.36 V where MNO nears triode, and the two-level intercept doubles the figure
   (−35.2 µV against −15 to −18 µV at the operating level on one sample). Tried in scratch and
   not kept: higher VCN and lower VCP (one slow sample 4 µV better, one tt sample 3 µV worse),
   PO/POB delayed 28 ns into the gap (no gain). Open; not part of a CI row.

10. **PO and POB are not one crossing but two unequal ones.** PO is CKB through two inverters,
    POB is CK through two, so PO comes one CK inverter later. In a chop_clk-only transient at tt
    (36 fF on each, 1 ns CK edges), PO lags POB by 56 ps at CK's rising edge (both high about
    56 ps) and by 128 ps at its falling edge (both low about 128 ps), with 0.5 ns edges, so the
    switches are partly on together at both edges but not symmetrically. At 14.5 µV/ns of PO
    against POB (layout note 2) the 72 ps difference is worth about 1 µV, far below the
    extracted chain's 18.5 µV, so it is not that offset's cause. A CK inverter in POB's path too
    would make the two edges alike; not applied, open.
11. **Supply rejection was 24.7 dB at 1 kHz, all of it through the output stage.** Found on
    scratch copies of the `psrr` deck at tt, 25 °C, phase A, each block's AVDD pin on its own
    source with the 1 kHz ripple on one at a time: the amplifier's pin gave −24.7 dB at VOUT, the
    bandgap's −66.7 dB, chop_clk's −77.1 dB, the rest below −97 dB. Inside the amplifier (its
    schematic, split the same way) MPO's source gave −24.8 dB, the mirror and cascodes −76.6 dB
    and the bias −91.9 dB. With the Miller cap from VAMP to OUT1, OUT1 is held to VAMP above the
    dominant pole and cannot follow AVDD, so MPO's Vsg carries the ripple and the loop corrects
    it only by its gain at 1 kHz: VOUT/AVDD ≈ (1 + G) · 2π f Cc / gm1.
    - Attempt 1: CC from VAMP to S2, the output cascode's source (indirect compensation), so that
      OUT1 follows AVDD through the PMOS mirror. On the schematic (`signoff sim ... --schematic`
      of 2026-12-26 08:44 and 08:50): supply rejection 73.8, 67.2 and 46.4 dB at tt, slow and fast, phase
      margin 89.9–90.3°, offset 1.05, 1.89 and 1.95 µV, noise 87.3, 80.6 and 97.0 µV rms, adc
      track 273, 428 and 169 µs, within a few percent of the extracted figures of CI before the
      change. Extracted (signoff sim of 2026-12-26 09:00): 64.3,
      60.5 and 46.4 dB, but the offset rose to 9.0, 16.7 and 1.6 µV. S2's route to the
      capacitor row added 69 fF to VSS and 20 fF to AVDD on S2 alone (S1 35 fF), and the output
      chopper moves the folding nodes between these unequal loads at every edge.
    - Attempt 2 (kept): CS1, a 5 × 5 µm MIM from S1 to VAMP routed as CC is, so that S1 carries a
      matching route (extracted S1 114.5 fF to VSS, S2 104.6 fF to VSS and 20.0 fF to AVDD).
      Extracted (signoff sim of 2026-12-26 09:08 and 09:09): offset 4.35, 7.57 and 0.78 µV; supply rejection 64.0, 60.3
      and 46.4 dB; phase margin 89.2–89.7°. The drawn amplifier alone (`amp_offset` of its own
      configuration, 09:13): 1.29, 0.45 and −12.99 µV, against 3.05, 0.30 and −1.73 µV before. LVS and
      DRC pass, and the area is 56 466 µm² (55 104 before). The whole chain's 20 mismatch samples
      at tt (signoff sim of 2026-12-26 09:15, with CI running alongside): −11.3…+19.8 µV, mean ±
      3σ −26.3…+32.4 µV, against −29.5…+8.8 and −32.5…+24.2 µV before.

12. **S1 and S2 were dragged below VSS at power-down** (design review H1 and J4; a scratch
    power-down of the chain with the extracted amplifier, EN falling after 20 chopper cycles,
    2026-12-26 17:33). At fast, 85 °C, 3.6 V S2 reached −1.01 V and S1 −0.65 V, F2 −0.89 V, below
    −0.3 V for 2.2 µs (tt: S2 −0.67 V for 30 µs). With MNEN2 held off both still went below
    −0.3 V for 9–16 µs, because they float and follow any fall of VAMP; with MNEN1 held off S1
    reached only −0.30 V, and grounding CS1 changed nothing, so S1 follows VCN through MNC1's
    gate. Fix: MNCL1 and MNCL2 (1/0.45 µm, gate ENB) as mirrored twins, and MNEN2 at 0.5/8 µm.
    With the clamps and the old 2/1 µm MNEN2, S2 still reached −0.61 V. After the fix (18:16):
    S1 −0.014 V, S2 −0.041 V, F2 −0.064 V; VAMP is below 0.2 V about 1 µs after EN falls.
    `amp_offset` 0.862, 0.113 and −13.558 µV at tt, slow and fast (signoff run of chopamp.toml,
    18:05, SIGNOFF PASS), area 56 727 µm²; the chain's `offset` at tt 4.554 µV against 4.353 µV
    before.
13. **T1 and T2 rose 0.31 V above AVDD once S1 and S2 were clamped** (fast, schematic, scratch).
    With MPEN1 held off they rose 0.03 V, with MPEN2 and MPEN3 held off 0.13 V, so VCP rising
    1.3 V lifts the floating cascode sources through MPC1 and MPC2. Fix: MPCL1 and MPCL2 (1/0.45
    µm, gate EN) as twins, +0.03 V extracted. A 0.5/8 µm MPEN1 instead left +0.24 V.
14. **The ADC's track time was 449.8 µs against 450 at slow, −20 °C, 3.6 V** (design review
    J9). The kick excites the filter's slow mode with about 0.9 V at VOUT; a transient of the
    filter alone gave 449.0 µs. For two sections the track time is set by the 100 kHz attenuation
    and the slowest pole, and the ripple leaves no slack (0.263 mV pp at a 4 mV OTA offset at
    fast, against 0.3): no impedance scaling within 80 pF of MIM gains more than about 10 %.
    Fix: section 1 at a lower R1 (539 kΩ, was 664) and a larger C1 (58.9 pF as eight 7.4 pF
    cells, was 43.4 pF in cells above the kit's 8 pF cell limit), R2 6.26 MΩ. Slowest pole at
    slow −20 °C 2.57 kHz (was 2.48); track time 417.5 µs at slow, 3.6 V, and 414.8–420.2 µs over
    10 mismatch samples there (signoff sim of adc_sample, 2026-12-26 17:50 and 17:54); ripple
    0.262 mV pp. The way to a faster output is still to remove the ripple at its source.

## chopamp layout

1. **112.8 µV of residual offset on the first extraction** (0.19 µV on the schematic), from
   clock lines beside the input and chopped nodes. Found by removing groups of extracted
   capacitors in single transients: without the clock-to-signal capacitors −0.65 µV, and POB to
   VN alone is worth about 18 µV. Fix: a VSS shield between every two routing tracks and spines,
   every track across the whole channel (about 25 µV left).
2. **About 20 µV left**, from connection stubs of unequal length beside the clock stubs. Fix:
   every stub runs to the channel's last track; `amp_offset` 3.19 µV at tt, 1.76 µV at slow and
   −4.34 µV at fast on the extracted layout (signoff run of chopamp.toml, 2026-12-25 23:50).
   The whole chain's `offset` bench reads 18.5 µV at tt with the extracted amplifier and
   0.29 µV with the schematic one; the bench alone stands in for chop_clk's gap gates with
   sources, and 1 ns of PO against POB moves the figure about 14.5 µV, so its timing is the
   likely difference. Traced and mended in note 6.
3. **Magic writes rhigh without EXTBlock and nSD**, and its pSD left parts bare, so nothing was
   extracted as rhigh. Fix: `layout/rhigh_layers.py` adds the three layers over each resistor.
4. **TGO.f (0.84 µm) around 0.3 µm tap rings** and Magic's NW.e1 on the HV N-taps. Fix: 0.4 µm
   rings, 0.8 µm well margin.
5. **A bench with a cell that has no layout fails in chopamp.toml**, so `amp_offset` builds
   chop_clk's drivers and rcfilt from kit devices at their sizes, with sources for the gap gates.
6. **The whole chain read 19.05 µV at tt with the extracted amplifier** (its single run at
   duty 49.95 % and the small output level, the CI run's figure 19.0 µV; mismatch samples mean
   13.3 µV, σ 13.9 µV, so `offset_3sigma` missed). Traced in scratch copies of that `offset`
   run, one change each, the means of the last periods compared:
   - chop_clk replaced by the `amp_offset` bench's phase sources: 12.6 µV;
   - VP fed from an ideal 1.0231 V through the same divider instead of from the core: 10.1 µV;
   - IB from an ideal 0.9 µA source: 19.0 µV; all of the core replaced by its equivalents and
     the ideal phases: 3.1 µV, as `amp_offset` reads;
   - the extracted capacitors between {PH1, PH2, PH1B, PH2B, PO, POB} and {VP, VN, G1, G2}
     removed (24 of 1063): 2.3 µV; only the four from PH1 and PH2 to VP and VN (7.6 fF each):
     1.3 µV.
   So the figure follows PH1's and PH2's coupling into the inputs: each phase edge kicks VP and
   VN by about 12 mV, and the two nodes recover with unequal time constants (VP through the
   core's 250 kΩ divider and VR, VN through Rc‖Rd), so a difference outlives the non-overlap gap
   and is read as input. The clock timing and VR's reaction only scale that kick. The coupling
   was wiring: every metal2 stub ran to the channel's last track (note 2), so each input
   switch's gate stub ran 29 µm beside its drain's stub, 0.25 µm away. Fix: the chopped nodes'
   tracks (VN, VP, G1, G2, S1, S2, F1, F2, T1, T2, M1, M2, in pairs) come first in every
   channel, and every stub ends at its own track. PH1 and PH2 to VP now 2.7 fF and to VN
   2.5 fF; the same scratch run reads 2.68 µV; `amp_offset` 3.05, 0.30 and −1.73 µV at tt,
   slow and fast (signoff run of chopamp.toml, 2026-12-26 03:24, SIGNOFF PASS: DRC, LVS, area
   55104 µm² as before). This is `offset_3sigma`'s third layout attempt.
7. **`amp_offset`'s equivalents of the core were the first cut's**: VP from a 13 : 31 divider
   (0.721 V) and VS at 0.684 V, where the 8:64:8 core gives 0.674 V and 0.633 V (the transfer
   bench at tt), so its output sat at 1.78 V instead of 1.20 V. Fix: a 15 : 29 divider, VS
   0.6326 V falling 1.27 mV/K, VR 1.0231 V, read from the transfer bench's VP, VS and VR.
8. **`amp_offset` read −13.0 µV at fast with its equivalents taken at 25 °C** (design review
   J8). The equivalents (VR, VS as a Thevenin source, IB, and VAMP's level) now come from the
   chain's own operating point at each corner's temperature and supply: VAMP at fast is 2.170 V,
   as in the chain. Traced in scratch runs of `amp_offset` at fast, one equivalent changed back
   each (2026-12-26, 19:30): all old −12.99 µV, all new −3.78 µV; only IB old −13.59 µV, only VS
   old −4.11 µV. The fast figure follows IB: the first cut's IB at 25 °C fed the input pair
   30 % less current than the core gives at 85 °C, and its duty term changed sign with it (vd
   +9.1 µV old, −1.1 µV new). S1's wiring capacitance to AVDD raised by 19.4 fF to match S2's
   moved it by under 0.5 µV (−3.34 µV), and CS1 removed by 0.5 µV (−4.28 µV), so neither is its
   cause.

## Sequencer through the stock flow

1. **The stock power grid stopped on a 40 µm core** ("Insufficient width" for its TopMetal1
   stripes). Fix: a 60 µm core; the 62 logic cells fill 31 % of it.
2. **Hold repair ran to its buffer limit** (193 buffers, −4999.9 ns) with the slang front end,
   which turns `gate_l`'s clear into part of the latch enable, so PD lay in CLK's path to the
   latch. Fix: yosys' own front end, which maps the latch to `sg13g2_dllrq_1` with a real reset;
   the RTL is unchanged.
3. **`chop_ck` timed as a data output missed hold by 0.02 ns at fast**, on the clock path where
   the flow cannot repair it. Fix: a generated clock on its port.
4. **OpenSTA inferred no clock-gating check at the AND gate that makes `chop_ck`**, because that
   clock reaches no register. Fix: two data checks on the gate's enable stand in for it (0.12 ns
   of margin at fast, 0.36 ns at slow).
5. **Counting fanout violations crashed OpenROAD** (signal 11) unless the fanout report ran
   first. Fix: the timing script runs it first.
6. **The core's lower edge was snapped off the row grid.** Fix: y = 22.68 µm.

With these the routed sequencer has 0.3099 ns of slack at slow and 0.1003 ns at fast (the
worst is hold at the latch input `gate_l`), with 0 violations of routing DRC, antenna, placement,
slew, capacitance or fanout (signoff sim of flow, 2026-12-26 04:30, 63 s on one thread). Not
timed: PD through the latch's reset to `chop_ck` (OpenSTA leaves reset arcs out), so PD rising
while CLK is high can cut one chopper pulse short; the parasitics are one nominal extraction at
both corners.

## Cell sheets

The sheets of ls_dn, ls_up, startup, rcfilt, chop_clk and chopamp are drawn with wires along the
signal path, and bgr_core since 2026-12-26 as well (its netlist is byte-identical to the labelled
grid's, and the planted fault's patch gives the same faulted netlist as before). Each redrawn sheet netlists to the same
circuit as before (netgen: circuits match uniquely; every device with its nodes and sizes), and
`signoff run signoff/chopamp.toml` passed on the new chopamp sheet (2026-12-26, amp_offset −1.730,
0.304 and 3.054 µV as before).

1. **Wires shorted nets where one wire's corner lay on another wire** (D1 and D2 with CKB and CK
   in chop_clk; M1 with M2 and F1 with F2 in chopamp): xschem joins a wire end that lands on
   another wire. Fix: no corner at a crossing.
2. **MA3/MA4 and MB3/MB4 in chop_clk's NOR pull-downs came out swapped** in the first redraw;
   the device-by-device comparison caught it.
3. **xschem exited with code 10 ("undriven node")** for MA2's and MB2's bulks and the chopamp
   dummies' gates left unwired. Fix: wired.
4. **The figures moved with the device order alone**: the first redrawn netlists, with the same
   circuit, gave a slope of 15.96306 instead of 15.96335 mV/°C and 3.542 instead of 3.116 µV of
   offset at tt. ngspice's result depends on the order in which it loads the devices, at the
   level of its tolerances. Fix: the sheets keep the old device order, so the netlists of ls_dn,
   ls_up, startup, rcfilt and chop_clk are identical to the old ones, and chopamp's differs only
   in the names of the nets between its resistor units.

## Model

`model/dapple_model.py` builds VOUT(T) from block simulations at the same corner, run by the
`model` bench (`benches/model.py`): the core with its start-up (VR, β, the junction's saturation
current law fitted to QS, the currents in RS and Rd), the amplifier (G, Rd, offset, loop gain by
injection at 0.01 Hz), the filter's DC gain, and each block's .noise. The bench then runs the whole
chain's operating points at 15 temperatures and compares. At tt, slow and fast the model is within
0.056, 0.046 and 0.078 mV of the transistors over −20…85 °C, slope 15.963, 15.934 and
15.952 mV/°C against the chain's 15.963, 15.932 and 15.952 (signoff sim of model at each corner,
2026-12-26 04:33–04:39). The planted fault `sense_feed_wrong_tap` (QS's feed resistor taken from the
wrong tap of the core) moves the chain 63 mV from the model at every corner.

1. **Fast missed agreement at 2.89 mV at 80 °C** with block points every 15 °C: VR rises 1.1 mV
   between 80 and 85 °C at fast (bgr_core note 15), and a spline through 70 and 85 °C put it
   0.3 mV high at 80 °C, times β(1 + G) ≈ 8.9. Fix: block points at 65, 75, 80 and 85 °C.
2. **The finite loop gain could not be measured from two DC copies**: at about 110 dB, 1/T lies
   below the operating point's precision and came out negative. Fix: voltage and current
   injection at 0.01 Hz at three temperatures.
3. **The first noise runs wrote nothing**: the supply source had no AC value, which ngspice
   reports only as an error line. Fix: `ac 1` on the supply, and the bench voids any run whose
   log holds an error.
What `err_max_mv` measures: the amplifier enters the model as its own transfer, measured on a
copy fed with the core's VP and VS at each block temperature. Its offset term is the residual
of that copy after G and the loop gain are taken out, so at the block temperatures the
amplifier's part agrees by construction. The independent parts of the comparison are the core,
the sense junction under Rd's load (solved from its saturation-current law), the filter, and the
interpolation between block temperatures.

4. **Open: the model's held-phase noise reads 6–11 % above the chain's** (148.8 against
   137.6 µV rms at tt). Not traced; the core's noise is taken with VS unloaded, while in the
   chain Rd carries part of VP's noise into VS.

Records from the model (benches/model_records.py on the model runs above, outside CI; 40 mismatch
draws of the blocks deck at tt, seeds 1–40):

| record | tt | slow | fast |
|---|---|---|---|
| linearity in 0.1 °C steps, 25–45 °C | 0.0197 °C | 0.0194 °C | 0.0204 °C |
| linearity in 0.1 °C steps, −20…85 °C | 0.62 °C | 0.62 °C | 1.12 °C |
| one-point PTAT trim at 25 °C | 1.00155 | 1.0037 | 1.0028 |
| error left after the trim, 25–45 °C | 0.041 °C | 0.040 °C | 0.037 °C |
| error left after the trim, −20…85 °C | 1.04 °C | 1.04 °C | 1.30 °C |

Over the 40 draws the untrimmed 25 °C error has a mean of −0.37 °C and σ 4.00 °C; the slope
15.954 mV/°C, σ 0.293 mV/°C (1.8 %), range 15.33–16.90 mV/°C, one draw above the
`slope_mismatch` limit; the trim σ 2.0 %. The trim leaves up to 0.48 °C over 25–45 °C and
2.65 °C over −20…85 °C on the worst draw, so the mismatch error is not purely PTAT and a one-point
trim alone does not reach ±0.1 °C on every part. Each draw is a different part from any chain
sample, and the model's own probe copies draw mismatch too.

5. **The model's core became its equations** (design review J11). VR comes from the core's
   loop: RA, RB and R1 follow rhigh's quadratic law, Q1 and Q2 share one unit saturation-current
   law with n from the 1:8 ΔVbe, and the core amplifier's offset (NA − NB) is a quadratic drift
   plus a headroom term that grows towards 85 °C. The sense junction keeps its own law under Rd's
   load. The first law for that offset, a cubic, missed at fast by 46 µV (0.68 mV on VR), where
   the input error grows from −87 µV at 80 °C to −206 µV at 85 °C as M2 nears triode; the
   headroom term fits within 1.1 µV. VR from the equations lies within 4, 4 and 8 µV of the
   chain's at tt, slow and fast; `model_agreement` 0.066, 0.056 and 0.102 mV (model-records
   run of 2026-12-26 19:39); the planted fault `sense_feed_wrong_tap` reads 63.4 mV at tt.
6. **A smooth law for the chopper amplifier's residual broke the mismatch records**: the mean
   slope moved from 16.015 to 16.052 mV/°C, and on draw 40 VAMP was 1.4 mV off (make
   model-records, 18:39). Under mismatch the blocks deck takes G from two amplifier copies with
   their own offsets (G read 11.1–12.7 in that draw), and only the per-point residual restores
   the copy's transfer. Fix: the residual is kept per temperature.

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
8. **Transients stop with 'timestep too small' at the core's npn13G2 (Q1, or QS)**; cured by
   note 18.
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
10. **`transfer` finds no operating point at the slow corner**; cured by bgr_core note 14: at 25 °C and at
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
18. **The npn13G2 stall of note 8 is a step that grows across chop_clk's delayed phase edge**
    (traced in an instrumented ngspice: after a CLK edge the step reaches about 34 ns, Newton
    runs away in the core and the PSP model loads NaN). Fix: `benches/chop_grid.inc`, a
    bench-only set of pulse sources, each driving only a resistor, whose corners put a
    breakpoint 5 to 35 ns (5 ns apart) and 45 to 115 ns (10 ns apart) after every CLK edge, in
    `offset`, `macro`, `pd` and `amp_offset`. The slow `offset` run and every mismatch sample
    then complete at unchanged cost. The default relative tolerance (1e-3) on `macro` alone was
    tried with the grid in place, to halve the run time: it stopped at 210.05 µs with the same
    message (signoff sim of macro at tt, −20 °C, 2026-12-25 22:08), so 1e-4 stays.
19. **READY waited until about 780 µs** while the worst settling seen was 322 µs (design review
    G5). READY now comes 42 cycles after chopping starts (N_READY 52, N_CHOP 10): the
    architecture's bound for the worst part at the slowest filter, τ_slow · ln(2.1 · (1 + G) ·
    4σ(Vos) / 0.8 mV), is about 32 cycles, times a margin of 1.3. With the first cut's core
    READY came at 575 µs (25 and 85 °C) and 605 µs (−20 °C) at tt (signoff sim of macro,
    2026-12-25 22:06). `make ready-bound` runs the whole macro's mismatch samples at slow,
    −20 °C, outside CI.
20. **Each whole-macro run chopped 1.4 ms.** The `macro` window now stops CLK at 0.8 ms (the
    final value is the mean of 0.7–0.8 ms, ten whole periods after READY) and holds each phase
    for 250 µs; a run at tt, −20 °C took 6.0 minutes on one core against 10.3 before, with the
    same figures (t_wake 131.75 µs, ready error 0.02 µV; signoff sim of 2026-12-25 22:15). Most
    of the rest is the chopping edges: about 250 time points from 1 to 5 ns after each CLK edge
    and 130 at chop_clk's delayed phase 55 ns later. `pd` now lasts 3.1 ms, with CLK only for the
    reading (80 periods), since its power-down windows need no clock and a running CLK would add
    its pin's switching current to the DVDD leakage figure; its windows open 300 µs after each
    event.
21. **The noise estimate counted the chopped devices' flicker noise** (design review G3). The
    `noise` bench now prints the stated estimate: the input pair, folding sinks and load mirror
    count with their white density times π²/8, every other device as .noise gives it; and
    beside it the held-phase total and the single-reading noise over 10 Hz–100 kHz. At tt on
    the first cut: 95.9 µV estimate, 152.9 µV held, 324.5 µV for a reading (signoff sim of
    noise, 2026-12-25 21:47). The extracted amplifier names its devices anew (X3, X7 …), so the
    script finds the chopped devices in the simulated netlist by their connections.
22. **VOUT's recovery from the ADC's sampling kick had no contract** (design review G6). The
    `adc_sample` bench connects a 2 pF capacitor reset to 0 V, then to AVDD, through a CMOS
    switch, choppers held (the kick returns through the filter's first resistor, a hundred times
    slower than the amplifier's loop). On the first cut: 271, 426 and 167 µs at tt, slow and
    fast, the AVDD kick the longer; leakage of 100 pA moves VOUT by 0.75, 1.05 and 0.48 mV
    (signoff sim of adc_sample, 2026-12-25 21:51). The slow AVDD case is longest because at
    −20 °C VOUT is lowest (0.49 V), so the kick is largest (0.95 V against 0.21 V from 0 V), and
    the time grows with its logarithm. README states 450 µs on VOUT's pin, and the row
    `adc_track` holds the bench to it.
23. **Powered-down operating points failed with the unit HBTs and the extracted amplifier**: in
    the first whole run with both (clean-clone CI run of 2026-12-26 00:00), `macro` at tt
    −20 °C and on sample 5, and `startup` case (a) at tt −20 °C, found no operating point with
    the macro powered down (every gmin and source step failed, then the transient fallback,
    naming Q1_1); `pd` at slow stopped at 33.8 µs, as its 100 µs AVDD ramp passed 1.0 V. The
    same startup point converged with the schematic amplifier, and with one Rc and one Rd unit
    shorted in the extracted netlist: which powered-down point converges is a matter of chance
    here, not of one floating node (bgr_core note 17). Fix in the benches: every run that starts
    powered down starts from AVDD and DVDD at 0 V, whose operating point is the all-zero one,
    and powers up in 5 µs with PD (or the enable) low, the power-up the datasheet asks for:
    `macro` (and `tracking`, which runs it), `startup` case (a) and `pd`. startup at tt and
    slow and pd at slow then ran clean (signoff sim of 2026-12-26 00:50, extracted amplifier).
24. **`pd` at fast stopped at 2.00077 ms** with 'timestep too small' at ls_up's node AB (clean-clone
    CI run of 2026-12-26 00:00): DVDD began to fall at 2.000 ms, on CLK's last falling edge, so
    the shifters' supply collapsed while the clock path switched. Fix: DVDD falls at
    1.9975 ms, half a CLK phase from any edge; the case is the same (DVDD lost during a
    reading, after READY).
25. **CI takes 52 minutes** (clean-clone CI run of 2026-12-26 01:05; 43 before this issue), against
    the 30 it should, though each whole-macro run is shorter (note 20): the 8:64:8 core adds
    about a fifth to every whole-chain run, the extracted chopamp more nodes, and the rows now
    run 22 whole-macro transients, 26 offset runs and 23 transfer runs. Attempts, each recorded
    above: shorter whole-macro windows after the earlier READY (kept), the default relative
    tolerance (stalled with and without the breakpoint grid), xtrtol and KLU (note 13). Open in
    `signoff/pending` as `ci_time`.
26. **The `offset` window was not settled on every sample**: the run released the ripple filter
    as CLK started, and the filter's 35 µs tail (its input current moving the amplifier's
    output level) still moved the residual by 0.2–0.3 µV a period at the window; on mismatch
    sample 7 of the CI run of 2026-12-26 01:05 the mean of the last 8 periods read 10.5 µV where
    the same run continued to 400 µs settles at 8.26 µV. Fix: PRE stays high until 40 µs, three
    periods into chopping, so the filter starts at the chopped level; the window then moves by
    at most about 0.3 µV over its 8 periods. With it and the layout of chopamp layout note 6,
    the 20 samples at tt give −29.5…+8.8 µV, mean ± 3σ −32.5…+24.2 µV (σ 9.44 µV), and the
    typical run 3.12 µV (signoff sim of offset at tt with 20 samples, 2026-12-26 03:39):
    `offset_3sigma` is met.
27. **Where a whole-chain run's time goes** (ci_time, fourth attempt: measuring before cutting).
    The first 300 µs of `macro` at tt with `rusage all`: 119 s, of which 91 s loading the
    devices, 15 s factoring and 6 s solving; 72 416 Newton iterations for 18 127 accepted and
    5 115 rejected time points, 3 517 equations. One change each, same run: the schematic
    amplifier instead of the extracted one 101 s; Q1, Q2 and QS as three instances with m
    instead of 80 units 101 s (not a design option: each unit draws its own mismatch);
    the 153 resistors as plain resistors 117 s; the breakpoint grid left out 127 s (more
    rejected steps). `transfer` without `noopiter` is no faster: plain Newton fails and falls
    back to stepping (singular matrix at Q2's units at tt, source stepping failing at slow).
    The PSP transistors' evaluation at some 4 iterations a point sets the cost, and the rows'
    22 whole-macro, 23 offset and 23 transfer runs need about 22 000 s of CPU, 46 minutes on
    8 cores at best. No bench change measured here brings CI near 30 minutes; `ci_time` stays
    open.
    The clean-clone CI run of 2026-12-26 05:52, with the model's and the flow's benches added,
    took 53 minutes (its spec rows 44, its three faults 6).
28. **The corners in between** (`make crossings`, signoff sim of 2026-12-26 03:43, extracted
    chopamp, the benches of this commit): slow and cold at 3.6 V, fast and hot at 2.7 V, and
    fast MOS with slow passives (3.6 V, 85 °C) and slow MOS with fast passives (2.7 V,
    −20 °C). Every binding row is met at all four: slope 15.931–15.956 mV/°C, linearity at
    most 0.0201 °C, offset −3.17…+15.22 µV (the largest at fast and hot, 2.7 V), noise
    estimate at most 99.0 µV rms, phase margins at least 65.6° (core, fast and hot at 85 °C) and
    83.9° (amplifier), start-up at most 89.1 µs, error at 25 °C within ±0.74 °C, non-overlap at
    least 47.9 ns, duty error at most −0.017 %. Two figures to watch: `adc_track` is 448.3 µs
    at slow and cold, 3.6 V, against its 450 µs (the AVDD kick at the lowest VOUT, −20 °C,
    with slow passives); and the stretch row `linearity_full` misses at slow MOS with fast
    passives, 1.73 °C against 1.2 (the VR bump of bgr_core note 15 at 85 °C, with 2.7 V of
    headroom), so it stands in `signoff/pending` though no CI run shows it.
29. **READY's bound checked on the worst part at the slowest filter** (`make ready-bound`:
    signoff sim of macro at slow, −20 °C, with 10 mismatch samples, 2026-12-26 04:04, extracted
    chopamp). VOUT is within 0.8 mV of its final value 102.7–337.6 µs after PD falls (109.5 µs
    without mismatch); READY rises at 575.0 µs in every run, and VOUT at READY lies within
    0.017 mV of the final value. The slowest sample settles 237 µs before READY (READY at 1.70
    times the slowest settling from PD, 1.3 was the margin asked for). A reading takes
    16.4–17.0 nJ from AVDD up to READY there.
30. **The start-up fault went uncaught**: in the CI run of 2026-12-26 04:11 the faulted copy's
    `startup` run at fast, 85 °C stopped with 'timestep too small' at QS at 194.8 µs, where the
    faulted core starts late on leakage, so the row was in error rather than failed. Fix: the
    `startup` bench steps at most 0.1 µs (0.2 µs before); the same faulted run then completed
    (a scratch copy of that run).
31. **`pd` at fast stopped again as DVDD fell** (1.99826 ms, CI run of 2026-12-26 04:11, with the
    new chopamp layout): the analog blocks power down with DVDD there. Moving the fall to
    2.0025 ms, after CLK's last edge, stopped at 2.00286 ms (QS named); a 10 µs fall stopped at
    2.00391 ms; a 0.2 µs maximum step over the whole run completed. Fix: a breakpoint every
    10 ns for 10 µs from DVDD's fall, from a source that drives only its resistor; the runs at
    tt, slow and fast then completed with the same figures as before (0.2452, 0.1884 and
    2.2231 nA; scratch copies of the CI run's decks).
32. **Design review F6 and F13 runs** (`make review-runs`, signoff sim at tt, 2026-12-26 07:04):
    - The core held off (F6; the product with the planted start-up fault applied, in a copy):
      READY is never high, VROK never high, and VR stays below 1.2 mV for the whole 1.3 ms.
    - CLK stopped low after READY (F13): VOUT moves −0.053 mV in phase A and −0.054 mV in
      phase B from the chopped final, and stays within 0.8 mV of it for the whole 250 µs hold.
    - AVDD dipping to 1.2 V for 30 µs, 125 µs after READY (F6): **READY stays high**. VR falls
      to 0.50 V, but the start-up cell's VROK follows AVDD down to 1.2 V instead of falling, and
      ls_dn reads 1.2 V as high, so the sequencer never sees the core leave its window. VOUT
      falls to 0.76 V under a high READY and is back within 0.8 mV of its final value at
      1.031 ms, 291 µs after AVDD returns. Step test on the start-up cell alone (a scratch
      deck at tt: VR forced from 1.023 to 0.5 V while AVDD and EN fall from 3.0 to 1.2 V for
      30 µs): node N is kicked to −0.5 V through XCN and XMCN and creeps back towards 0 V, and
      VROK, the inverse of N, stays at AVDD's level; with both coupling capacitors taken out N
      stays at 10 mV and VROK still stays high. So the couplings are not the cause. With AVDD at
      1.2 V and VR at 0.5 V, the PMOS stack that lifts N sees only 0.7 V of gate drive, below
      the hv PMOS threshold, so the detector cannot see VR low while AVDD itself is low. The
      fix needs an AVDD-good condition in VROK (VROK low while AVDD is below what holds VR);
      not fixed yet, open in `signoff/pending`.
33. **The start-up cell gets a brown-out condition** (the AVDD-dip defect of note 32). VROK is now
    NOR(N, ENB, H): H is high while AVDD is below a trip point of one PMOS and one NMOS threshold.
    MA1 (a 0.5/10 PMOS diode) runs on a sink of six 0.3/40 NMOS gated by EN, MG mirrors MA1 into
    H, and MX (0.5/20, gate on MA1's drain) pulls H low once AVDD clears MA1's drop by an NMOS
    threshold. MO5 and MO6 take H into the NOR. In power-down the sink is off, so nothing is
    added to the power-down current. Three trials came first, each a DC sweep of AVDD from 1.0 to
    3.6 V on a scratch deck at five MOS corners (tt, ss, ff, sf, fs) at −20 and 85 °C:
    - A headroom inverter (PMOS from AVDD with its gate on VR against a long NMOS on EN). Its
      pull-down grows with AVDD squared, so its trip in AVDD − VR moved from 1.3 V at AVDD 2.3 V
      to 0.8 V at 1.3 V, and at 85 °C H was still 1.15 V at AVDD 1.3 V with VR at 0.5 V: no
      margin at the dip. Not kept.
    - Two PMOS diodes before the NMOS (gate-to-ground pull-up): trip 1.93 V (ff, 85 °C) to
      2.84 V (ss, −20 °C), above the 2.7 V supply at slow and cold. Not kept.
    - One 1/2 PMOS diode, its mirror as the pull-up, 0.3/10 NMOS: trip 1.25 to 1.94 V, 0.05 V
      from the 1.2 V dip at ff, 85 °C. Not kept.
    The kept sizes (0.5/10 diode and mirror, the longer diode's overdrive rising with temperature
    against the falling thresholds) trip at 1.92 V at tt, 25 °C, and between 1.52 V (ff, 85 °C)
    and 2.23 V (ss, −20 °C) over the fifteen corner and temperature points (the same scratch
    sweep on the cell's own netlist, VR held at 1.02 V). The cell then draws 781 nA at 3.0 V, tt,
    against 107 nA before. Results, schematic:
    - `startup` at tt (signoff sim, 2026-12-26 08:21): 86.716 and 78.723 µs at −20 and 85 °C,
      against 86.71 and 78.721 µs before the change.
    - The AVDD dip of note 32 again (`signoff sim` of the review configuration's avdd_dip at tt,
      2026-12-26 08:35): READY falls 3.5 µs after AVDD leaves its level, VROK stays low through
      the dip and rises as AVDD returns, and READY rises again 574.7 µs later with VOUT 0.016 µV
      from the run's final value. VOUT is back within 0.8 mV at 776.6 µs, 36.6 µs after AVDD
      returns. On its return VR overshoots to 1.37 V for a few µs, which the VR window (a lower bound
      only) does not flag; the count that follows covers it.
    The trip point is now a bench and a project row: `brownout` sweeps AVDD on the cell alone with
    VR held at 1.02 V, and `brownout_trip` holds it between 1.3 V (the review's 1.2 V dip is seen)
    and 2.5 V (0.2 V below the 2.7 V supply) at −20, 25 and 85 °C at each corner. First run
    (`signoff sim ... brownout --corner tt,slow,fast`, 2026-12-26 08:37): 1.525 V at fast, 85 °C
    to 2.239 V at slow, −20 °C, and 1.931 V at tt, 25 °C. Mismatch on the trip point was not
    simulated.
34. **Two clean-clone CI runs after notes 33 and chopamp 11.** Both ended in SIGNOFF PASS on
    both configurations, with 34 of 34 spec rows met and the three planted faults of the macro
    and the amplifier's layout fault caught, and 148 project tests passed.
    - 2026-12-26 08:42 (commit 5723a9c, the brown-out sense): 81.3 minutes, shared for most of
      its length with the scratch runs of chopamp note 11, so that time is not CI's own.
    - 2026-12-26 10:09 (commit cab3802, with the compensation change), alone on the machine:
      63.5 minutes, of which the macro's spec rows took 53.0 and its faults 7.3. Summed over
      the runs, `macro` took 165 minutes of CPU (17 runs, the longest 12.0), `offset` 109 (23),
      `transfer` 58 (23), `pd` 38 (3, the longest 12.9) and `startup` 20 (6). The run before
      these changes (05:52) took 52.9 minutes; `ci_time` in `signoff/pending` carries the new
      figure.
    - The wake-up at tt, −20 °C rose from 85.2 to 107.5 µs and the slowest of the 10 mismatch
      samples from 275.4 to 323.9 µs. In the tt wake-up at 25 °C (doc/wake.png) VOUT now swings
      to 2.95 V about 20 µs after PD falls, while the filter is precharged, where it reached
      1.28 V before. With the compensation on S2, OUT1 is no longer slew-limited by CC, so MPO
      drives VAMP towards AVDD while VR overshoots at the core's start. This reading of the
      waveform was not checked with a step test. VOUT stays below AVDD and READY comes 575 µs
      after PD, so the ADC never samples it.
35. **The records outside CI again, on the design of CI run 10:09** (extracted chopamp, the
    other blocks from their schematics; `make review-runs`, `make ready-bound` and
    `make crossings`, all started at 2026-12-26 11:17 and run side by side).
    - Review runs at tt: with the core held off READY and VROK are never high (VR at most
      0.9 mV). CLK stopped after READY moves VOUT by −0.076 mV in phase A and −0.078 mV in phase
      B, within 0.8 mV for the whole 250 µs hold (−0.053 and −0.054 mV before the compensation
      change). Through the AVDD dip READY falls 3.5 µs after AVDD leaves its level and rises
      again 574.7 µs later, with VOUT 0.011 µV from its final value.
    - READY's bound at slow, −20 °C: nine of the ten mismatch samples settle within 0.8 mV
      110.7–413.5 µs after PD falls (337.6 µs at most before the compensation change), so READY at
      575 µs leaves a margin of 1.39 on the slowest, above the 1.3 that placed it; VOUT at READY
      is at most 0.056 mV from its final value. **Sample 1 gave no figure**: ngspice stopped
      with 'timestep too small' at 1.1 µs, during the AVDD ramp, the npn13G2 stall of note 8
      in a new place. Not traced; the make target fails on it, as it must.
    - Corners in between: every binding row that gave a figure is met. Slope 15.931–15.956
      mV/°C, linearity at most 0.0198 °C, offset −7.4…+14.1 µV (the largest at fast and hot,
      2.7 V), noise estimate at most 99.0 µV rms, phase margins at least 65.6° (core) and 89.2°
      (amplifier), start-up at most 89.2 µs, non-overlap at least 47.8 ns. `adc_track` is
      449.8 µs at slow and cold, 3.6 V, against its 450 µs (448.3 before), a margin of 0.2 µs.
      The stretch row `linearity_full` still misses at slow MOS with fast passives, 1.73 °C.
      **`startup` at fast MOS with slow passives, −20 °C, gave no figure**: 'timestep too small'
      at 1.7 µs at Q1 during the AVDD ramp, the same stall as the ready-bound sample. The make
      target fails on it, as it must.
    - That startup stall was rerun on scratch copies of its deck (first case alone, 2026-12-26
      12:00–12:09). The unchanged deck stops at the same 1.69722 µs, with a 60 µs or a 400 µs
      run alike. With the start-up cell of before note 33 it completes. With the new cell it
      completes at a maximum step of 20 ns instead of 0.1 µs, and with a breakpoint every 10 ns
      over the first 10 µs. So the stall follows the netlist change, as the stalls of note 8
      did, and not a fault in the brown-out devices, which are off while EN is low. Neither
      cure is in the benches yet. Each would change `startup` and `macro`, which CI runs, and
      there was no time left for a third CI run.
36. **Three make targets started side by side raced on one build tree** (`make ready-bound`,
    `make review-runs` and `make crossings`, 2026-12-26 11:16). Each first made `all`, and the
    layout rule removes the GDS before Magic writes it again, so one target's Magic found its
    GDS gone ('Magic wrote no GDS') and another's `mv` of the rule report failed, while the
    third went on to simulate a GDS that another make may have rewritten under it. Fix: the
    runs were stopped, `make all` was run once alone with every source touched, and the three
    targets were started again on the built tree; the records of note 35 come from that start
    (11:17). The Makefile is unchanged: start record targets after one `make all`, or one at a
    time.
37. **The review of the brown-out sense and the compensation change found S2 pulled below VSS
    at power-down** (review table H1; the review's own scratch runs of the whole chain with the
    extracted amplifier, run between 2026-12-26 12:11 and 12:28). At fast, 85 °C, 3.6 V VAMP sits at 2.17 V. At PD
    MNEN2 pulls it down in about 6 ns while S2 floats (MNC2's gate VCN and IB both go to 0),
    and CC carries S2 with it to −1.07 V. It stays below −0.3 V for 2 µs, and S1 follows to
    −0.71 V through CS1 and the output chopper. The peak current through CC is about 1.9 mA,
    into forward-biased n+ junctions, once a reading. With CC on OUT1 the same case reached
    −0.37 V for 40 ns. At slow, −20 °C (VAMP 0.49 V) S2 reaches only −0.16 V. No row fails,
    and the wake-up is not affected. The fix is an NMOS on ENB holding S2 at VSS in
    power-down, or a slower pull-down of VAMP. It is not made: it changes chopamp's
    schematic and layout, and a CI run did not fit in this session. Open in `signoff/pending`.
38. **READY returned over a wrong VOUT after a short VROK dip** (design review J1). The two vrok
    flops never saw a VROK pulse between CLK edges, and `ready = done_q & vrok` rose again with
    the count still full. Fix: a fall of vrok clears the synchroniser, the count and the done flag
    asynchronously (`clear = pd | ~vrok`), so READY returns only after N_READY new cycles. The
    `seq` bench has two directed cases, a 1 µs VROK pulse between two edges after READY and one
    during the count, and its model clears on any fall of vrok. With the clear, READY without
    VROK is the same logic, so the planted logic fault `ready_without_vrok` no longer changed
    anything (the bench passed on the patched copy); it is replaced by `vrok_fall_no_clear`, the
    clear without vrok, on which the two new cases fail. The vrok edges of the bench's cases 1
    to 3 were moved 1 ns after the CLK edge, where they had raced the clear's release. The routed
    sequencer keeps 0.313 ns of slack at slow and 0.102 ns at fast with no violation
    (`flow/run.sh`, 2026-12-26 17:36).
39. **What an AVDD dip does to the nodes** (design review J7; `supply_dip` at 85 °C, signoff sim
    of 2026-12-27 02:01, schematic chain with the extracted amplifier, choppers held). In the 3 µs
    dip to 1.4 V, entered in 1 µs, the start-up cell's N goes to −0.81, −0.78 and −0.87 V at tt,
    slow and fast, and VOUT stands 0.74 V above AVDD (the filter's PMOS drains against their
    AVDD well); in the 30 µs sag to 2.2 V N reaches −0.53, −0.41 and −0.77 V and VOUT 0.55 V
    above AVDD at tt and fast (0.29 V at slow); no HBT junction passes 0.58 V. Both lie below
    the supply's range, which is why they have no row. What limits the current: N is pulled
    below VSS only by CN (0.38 pF) as AVDD falls, so its junction passes at most CN's charge,
    about 0.4 pC over the microsecond of the fall, some 0.4 µA; VOUT is held by the filter, and
    its junction carries what R2 (6.26 MΩ) lets C1 give, about 0.1 µA, while the 2 pF at the pin
    discharges in nanoseconds. Neither current is near a latch-up level, and the wells are the
    supply itself. The start-up cell's own edges at EN (note 4 of the startup section) stay in
    the rows.
40. **The records outside CI were not made again on this design** (design review J6, J1 and
    J2's review run). `make ready-bound`, `make crossings` and `make review-runs` each need the
    whole machine for an hour or more at the CPU of note 43, and the session's clean-clone CI run
    held it for its whole length, so their last figures (integration 29, 32 and 35) still belong
    to the start-up cell before its redraw; `records_no_value` in `signoff/pending` stays open.
41. **The offset's windows and the duty limits from fewer transients** (design review J3, J10;
    the 40 new `offset` runs of `offset_mismatch` at slow and fast). Each run was six transients
    (three CLK duties, two output levels) of 160 µs, with the figure the mean of the last eight
    periods. Now it is two transients at 50 % duty, and the duty limits are derived: the residual
    at 50 % plus (1 − 2D) times the amplifier's offset held in phase A at t = 0, where no chopper
    current has flowed yet (`offset.py`). `make duty-record` runs the six transients beside the
    derived figures on the 20 tt samples (signoff sim ending 2026-12-26 22:03, schematic chain with
    the extracted amplifier): derived minus simulated −0.061…+0.110 µV at 49.95 % and
    −0.109…+0.069 µV at 50.05 %, within the 1 µV that the review asks, so the CI rows use the
    derived limits. The window: at slow, −20 °C the large output level comes near the output
    sink's triode edge on low parts, where the mean output settles with a time constant of
    about 18 µs after CLK starts. Against 300 µs reference runs of slow samples 6 and 8, the
    slowest there (scratch, 19:23), the mean of the last two periods of a 200 µs run lies within
    0.19 and 0.24 µV,
    while the old 160 µs run with its eight-period mean lay 10 to 17 µV off; so the runs last
    200 µs and the figure is the last two periods. A run whose data end before the deck's stop
    gives no figure. The small output level (lx = 1 µm) settles sooner: on the same two samples
    its residual at 160 µs lies within 0.08 µV of the 300 µs run, as at 200 µs, and the offset
    moves by 0.05 µV at most, so that run stops at 160 µs (a run of slow, 2026-12-27 01:45:
    7.497 µV, against 7.467 µV from two 200 µs runs before the core change of bgr_core note 18).
42. **The macro's final window** (design review J10). `macro` now stops CLK at 0.66 ms, takes the
    final value over the last two periods, and holds each phase 100 µs after CLK stops for the
    static output; the guard on the settled output is 0.75 mV. On the ten slow, −20 °C mismatch
    samples, the slowest parts, against their runs chopping to 0.8 ms (signoff sim of 2026-12-26
    17:18, read again at 18:53 in scratch), the final
    value moves by at most 0.022 mV and the wake-up time by at most 1.5 µs, under the 0.05 mV
    that the review allows.
43. **CPU by bench and corner, from the clean-clone CI run of 2026-12-27 02:01** (ci_time,
    design review J3; CPU seconds of every ngspice process sampled every 2 s by its run folder,
    eight runs sharing the 8 cores; flow, seq and the Python posts not counted). The configuration
    of the release candidate with the locked 60 offset samples did not end within CI's 120
    minutes (the submission of main at 8cdddf3), and a partial run of it beside other work on
    2026-12-26 gave offset samples of 476, 388 and 308 s a run at tt, slow and fast, so this table
    comes after the windows of notes 41 and 42 were shortened, not before.

    | bench | runs | CPU, s | mean a run, s |
    |---|---|---|---|
    | offset, nominal at tt, slow, fast | 3 | 1 174 | 391 |
    | offset, 20 samples at tt / slow / fast | 60 | 7 852 / 9 453 / 10 017 | 393 / 473 / 501 |
    | macro, tt, slow, fast at −20 and 85 °C, tt at 25 °C | 7 | 9 427 | 1 347 |
    | macro, 10 samples at tt | 10 | 13 463 | 1 346 |
    | tracking (two whole-macro runs) | 2 | 2 631 | 1 316 |
    | transfer, nominal / 20 samples at tt | 3 / 20 | 1 077 / 8 396 | 359 / 420 |
    | pd, tt, slow, fast | 3 | 5 264 | 1 755 |
    | startup, three corners at −20 and 85 °C | 6 | 1 968 | 328 |
    | supply_sweep, nominal / 20 samples | 6 / 20 | 1 254 / 4 481 | 209 / 224 |
    | supply_dip, three corners at 85 °C | 3 | 575 | 192 |
    | model (two runs each corner) | 6 | 1 183 | 197 |
    | adc_sample, noise, psrr, loops, brownout | 41 | about 1 000 | |
    | planted faults (startup copy, model copy) | 12 so far | 1 022 by 04:57 | |
    | all | | about 80 200 by 04:57 | |

    The whole run took 190 minutes (chopamp.toml 4, the macro's configuration
    more than 170, the project's tests not reached by then), against 63.5 minutes for the release candidate's run
    of 2026-12-26 10:09, whose offset runs took 284 s each (six transients of 160 µs) and
    transfer runs 151 s. The same decks cost more here a run: the release candidate's own offset
    deck, its first 30 µs with `rusage all`, took 34.3 s of CPU beside this CI run against 49.0 s
    for this design's (scratch, 2026-12-27 02:20), with 6 256 and 6 512 Newton iterations and 3 515
    and 3 790 equations: this design costs about 40 % more a Newton iteration, which was not
    traced to a block. The rest of the rise from 284 s a run was not traced either. Offset, macro and tracking take about 67 % of the CPU. The run exceeds the 90
    minutes that the architecture allows, and at this speed even the locked rows' runs alone
    (offset, macro, tracking, transfer, pd, startup, model: about 72 000 s) need about 150
    minutes on 8 cores; `ci_time` in `signoff/pending` carries it.
44. **The CI run of 2026-12-27 02:01 ended its spec rows in errors on the supply sweep's
    mismatch samples** (4 of the 20 runs of `brownout_margin_mismatch` and
    `brownout_hysteresis_mismatch` gave no value; the 16 others give margins 51.3–93.8 mV and
    hysteresis 39.7–101.8 mV). Two causes, read from the runs' own data, neither mended:
    - sample 1 at −20 and at 85 °C stopped with 'timestep too small' at Q1 at 29.51 and
      23.35 ms, on the rising sweep with the 5 µs step, where no event of the sense lies;
    - samples 9 and 10 at −20 °C: after AVDD came back from 0 V at 0.1 V/ms, the core did not
      start again. VR stays at 0.30–0.42 V up to 3.6 V, N follows AVDD (the cell sees VR low and
      its pull is on), VOUT stays at 5 mV and VROK low, so READY would stay low: a stuck state of
      the core with the start-up pull of startup note 6 (MPL at 0.3/480 µm) too weak for these
      parts on a slow ramp. The first power-up of the same runs (0.3 ms ramp) started. The
      `startup` bench's 100 µs ramp and its nominal parts do not show it. This is a defect of
      the start: a slow supply ramp at −20 °C can leave a part without a start until PD cycles
      EN, which was not simulated either. The next step is the start-up pull against this state
      at −20 °C over the samples (a stronger MPL undoes startup note 6's VR peak), and a slow-ramp
      case in `startup` over mismatch samples.
    Not checked: whether the bench itself steers these parts into the stuck state. The same
    change cut the sweep's second breakpoint grid to 0.6 ms, which ends at 16.8 ms, before the
    core restarts (17.9–18.3 ms on the nominal parts), and these samples were never run with the
    longer grid. The state is held for 13 ms up to 3.6 V with the pull on, so the circuit has it;
    whether the coarser step makes a part fall into it was not simulated. Both rows stand in
    `signoff/pending` with this note.
45. **The planted fault `sense_feed_wrong_tap` went uncaught in the same CI run**, which ended
    after 190 minutes in SIGNOFF FAIL (spec: the four sweep samples of note 44; faults: this
    one). On the faulted copy the `model` bench's chain run at fast stopped with an ngspice
    'Error' in model_chain.sp, so `model_agreement` gave no value there instead of going from
    pass to fail, and tt and slow stayed within the limit. The cause was not traced in this
    session; it stands in `signoff/pending`.
46. **Where the CPU went, and four cuts** (ci_time). The first 30 µs of the `offset` deck at tt
    (the held phase and two CLK periods; scratch copies of a `signoff sim` run folder, 2026-12-27
    07:58 to 08:14, alone on the machine) spend 78 % of their time loading devices, a third of
    it in PSP103. Each CLK period took 754 time points, 277 of them rejected, in bursts of a few
    picoseconds at the edges; the breakpoint grid accounts for only 148 of them. Instruction
    counts (callgrind, the first 12 µs) put the 80 unit HBTs at 24 % of the run and the
    extracted amplifier's 1 085 capacitors at nothing measurable. The points follow the
    truncation test's charge floor, reltol times chgtol, which reltol 1e-4 with the default
    chgtol had put at 1e-18 C, ten times below SPICE's default. One change each, same 30 µs:
    chgtol 1e-13 (the default floor) 4 870 Newton iterations against 6 512; chgtol 1e-12 3 785;
    reltol 2e-4 6 519; vntol 1e-5 6 338; tmax 0.2 or 0.3 µs 6 242 and 6 150. On the whole
    160 µs run at the operating level the residual is 3.836 µV at the old options, 3.851 µV
    with chgtol 1e-13 (56 s of CPU against 78 s) and 3.128 µV with 1e-12 (40 s), so 1e-13 is
    taken for every bench and 1e-12 is not. The cuts:
    - `chgtol=1e-13` in both configurations' options.
    - The offset is taken at the operating level, the product's own feedback (RX of 1 µm), in one
      160 µs transient. It holds the output stage's finite-gain term at that level, which the
      intercept of design review F10 removed: 0.389 µV/V at tt, 0.20 µV at the level of 0.52 V
      (signoff sim of offset at tt, 2026-12-27 07:56, two levels). That term is part of what
      the output shows, and F10's concern, an intercept at VAMP = 0 V, counted VP/A instead.
      `make duty-record` still runs both levels at all three duties and prints the intercept
      and the level term beside the figures.
    - `transfer` on a mismatch sample runs the 21 points over 25–45 °C that its rows read
      (slope, linearity and the 25 °C error). The deck tells a sample from a nominal run by the
      emitter-area factor that the kit draws for each npn13G2 only in a mismatch run (about 1;
      0 reads back without it), and writes which it is for the post script, which refuses a
      nominal run without the full grid and a sample with points outside 25–45 °C.
    A fourth cut, Q2 as eight devices of eight emitters, was reverted (bgr_core note 19).
    After the three, the offset run at tt took 58 s of wall time alone (3.851 µV, 08:17).
47. **The records outside CI, made again on this design** (records_no_value; schematic chain with
    the extracted amplifier, chgtol 1e-13, Q2 of 64 units, the start-up cell before startup
    note 10's VR lift unless said otherwise):
    - `make ready-bound` (signoff sim of 2026-12-27 09:09 to 10:08): at slow, −20 °C the nominal
      part wakes in 135.6 µs and READY rises at 615 µs with VOUT 0.0001 mV from its final; the
      10 mismatch samples wake in 331.8–453.1 µs and read 0.0015–0.0102 mV at READY.
    - `make crossings` (09:10 to 10:05): every row met at the four corners in between, but for
      `transfer` at fast MOS with slow passives (3.6 V, 85 °C), whose phase-B operating point at
      −20 °C failed every step and the transient fallback, so that run gave no value (the same
      with the default chgtol in a scratch copy of that point). At the other three,
      `dev_full_c` is 0.58–0.67 °C against the stretch limit of 1.2 (0.666 at slow MOS with
      fast passives, where it read 1.73 before bgr_core note 18), slope 15.93–15.95 mV/°C,
      offset −8.7 to +12.4 µV, noise 77–99 µV rms, phase margins at least 65.9° and 89.2°,
      start at most 135.5 µs with VR's peak at most 1.058 V, ADC track time at most 417.2 µs,
      nodes −0.228 and +0.210 V, junctions at most 0.70 V.
    - `make duty-record` (09:09 to 09:52), stopped after the nominal run and samples 1–3 of
      20 to leave the machine to the CI run: at the operating level the derived duty limits lie
      within ±0.142 µV of the simulated ones, the gain term is −0.92 to +0.88 µV/V and what the
      level adds to the intercept −0.47 to +0.45 µV (nominal 0.202 µV).
    - `make review-runs`, its three runs started side by side by hand (signoff sim of the review
      configuration, 10:10 to 10:42; the start-up cell with the VR lift of startup note 10 and
      MR8 still at 12 µm): with CLK stopped after READY, VOUT drifts −0.071 and −0.072 mV in the
      two held phases and stays within 0.8 mV for the 250 µs held; with the planted start-up
      fault the core stays off (VR at most 0.3 mV) and neither VROK nor READY rises. Through
      the 3 µs dip to 1.4 V and the 30 µs sag to 2.2 V at 85 °C (avdd_dip), READY falls 0.67 µs
      and 3.63 µs after AVDD leaves its level and rises again 544 and 564 µs later; READY is
      high with VOUT more than 0.8 mV from its final value for 0.24 µs in all, in the sag,
      where VROK is late (`brownout_response`, startup 9). READY's contract (design review J1,
      J2) is kept but for those 0.24 µs.
48. **`sense_feed_wrong_tap` on this design** (the fault of note 45; signoff sim of model on a
    patched copy, 2026-12-27 09:58 to 10:10): at tt and slow the model bench reads 63.36 and
    63.39 mV, far over the 2 mV limit, so the fault is seen there; at fast the chain deck's
    first operating point (85 °C, phase A) fails gmin stepping, source stepping and the
    transient fallback, so fast gives no value, as in note 45, and the faults check, which
    needs the row to go from pass to fail, does not count a row with a run in error. The
    product's model runs give 0.066, 0.049 and 0.088 mV with no transient fallback in any log.
    `model.py` now refuses a run whose log shows the transient fallback: its last point is a
    short transient's, where the ripple filter has not settled (VOUT 0.375 V against 0.487 V
    at slow, −20 °C on a scratch copy with Q2 of bgr_core note 19). Tried on that netlist and
    not kept: a nodeset of VR, ngspice's first Newton iteration with it, temperature sweeps
    from one fresh point, a supply-ramped fallback and a current fed into VR. An operating
    point started from a settled power-up of the chain (a transient, then its node voltages
    as nodesets) is the way on. Open in `signoff/pending`.
49. **The clean-clone CI run of 2026-12-27 11:12 (commit 7dabd74) took 108 minutes and ended in
    SIGNOFF FAIL**: `chopamp` passed; in `dapple_therm` the spec rows took 70.5 minutes and the
    faults 34.3. Two causes, both operating points, and one fix each:
    - `transfer` at tt (nominal) found no operating point at −5 °C, phase A: gmin stepping,
      source stepping and ngspice's transient fallback failed, the last with 'timestep too
      small' at the core's Q1 unit 1 (the npn13G2 VBIC instance), so `slope` and `linearity`
      had no value at tt. The same netlist gave every point in earlier runs; which point fails
      moves with any change. In scratch runs of that deck (2026-12-27 12:35 to 13:05): −5 °C
      phase A alone also fails, plain, without noopiter and with itl1 400; alone from the node
      voltages of a power-up of the same chain (supplies ramped from 0 V in 20 µs, 200 µs, as
      .nodeset) it converges in 5 s, and so do 15 of 16 such points over −20 to 85 °C in both
      phases, the sixteenth (−5 °C, phase B) failing there; the whole sweep started from those
      nodesets fails at 65 °C instead. ngspice's own transient fallback with a supply ramp
      (`optran 0 0 0 1u 2m 50u`) failed at −10 °C too, where the plain point converges. So no
      one start holds every point, and a point that fails is retried: `transfer` is now a
      command (benches/transfer_run.py) that runs the same deck and, for each point left
      without an operating point, runs that point alone, first from the power-up's nodesets
      (benches/chain_powerup.sp, run only when a point fails), then plain. A point that fails
      both, a retry that draws another mismatch sample (the deck echoes Q1 unit 1's drawn
      emitter-area factor and the retry must read the same), a sweep with more transient
      fallbacks than failed points (a point settled there, filter unsettled) or any ngspice
      error in a retry gives no figure. The retry costs nothing where no point fails. A
      retried point agrees with its neighbours to the Newton tolerance: −5 °C alone gives
      VOUT 0.723612 V (phase A) against 0.723606 V from the 200 µs power-up's nodesets.
    - The planted fault `sense_feed_wrong_tap` ran the `model` bench at fast until signoff's
      30-minute limit: on the faulted core the blocks deck's operating points fail at several of
      its points, and each went through the transient fallback for minutes. `model.py`
      refuses a run with a transient fallback anyway, so it now stops ngspice at the first
      one; the faulted run at fast gives its error within minutes. The fault stays uncaught
      (`signoff/pending`). Tried on the faulted copy at fast (scratch, 12:05 to 12:55): the
      chain deck from its own power-up's nodesets (400 µs at 85 °C, VR 0.985 V, VOUT 1.935 V,
      VROK high) converges at all 30 points (VOUT 0.373 V at −20 °C, 1.935 V at 85 °C, far
      from the product's 0.49 and 2.16 V, so the model row would fail as it should); the
      blocks deck with the core's and start-up's nodes set from that power-up fails at one
      point (phase B, −20 °C); with the amplifier copies, clock and filter set too, at 18. The
      blocks deck would need the same point-by-point retry as `transfer`.
    CPU by bench and corner in that run (ngspice processes sampled every 2 s; runs shorter than
    2 s are missed; seconds of CPU, runs in brackets): `offset` 1 861 (21) at tt, 1 992 (21) at
    slow, 1 986 (21) at fast; `macro` 7 118 (13: nominal, 10 samples, function_typ) at tt,
    1 008 (2) slow, 1 076 (2) fast; `transfer` 3 686 (21) at tt, of which the nominal run 626
    with its failed point, 251 slow, 227 fast; `supply_sweep` 3 157 (22) at tt, 286 slow, 298
    fast; `pd` 718, 689, 724; `startup` 430, 412, 414; `tracking` 1 147 (2, tt); `model` 222,
    233, 222; `adc_sample` 54 tt, 377 (12) slow, 45 fast; `supply_dip` 111, 111, 120;
    `bg_loop`, `amp_loop`, `psrr`, `noise`, `brownout` 1 to 25 each; `chopamp`'s `amp_offset`
    153, 155, 153; the faults `sense_feed_wrong_tap` 2 311 (1 797 in the run at fast that
    signoff stopped) and `startup_su_open` 1 138. In all 33 054 s of ngspice CPU, 69 minutes
    on 8 cores if nothing waited.
50. **The crossing whose `transfer` had no value** (note 47: fast MOS with slow passives, 3.6 V,
    85 °C): with the retry of note 49 (signoff sim of the crossings configuration, 2026-12-27
    13:30 to 13:41) the sweep failed at −15 °C, phase A this time, and the point alone from
    the power-up's nodesets converged: slope 15.925 mV/°C, linearity 0.0195 °C, over −20 to
    85 °C 0.577 °C (stretch, 1.2), 25 °C error −0.763 °C. The other crossings were not run
    again.
51. **The clean-clone CI run of 2026-12-27 13:41 (commit 1064689) took 67.6 minutes and ended in
    SIGNOFF OPEN**: `chopamp` SIGNOFF PASS; `dapple_therm` spec 46 of 47 in 56.8 minutes
    (`brownout_response` missed, pending), faults 2 of 3 in 6.8 minutes (`sense_feed_wrong_tap`
    without a value at fast, pending; `model.py` stopped that run at its first transient
    fallback), the project's 232 tests passed. `transfer` at tt failed its sweep's point at
    −5 °C, phase A, again, and the point alone from the power-up's nodesets converged; no
    sample and no other corner retried a point. CPU by bench and corner (seconds of ngspice
    CPU, sampled every 2 s, runs in brackets; tt, slow, fast): `offset` 1 938, 1 843, 1 902
    (21 each); `macro` 7 154 (13), 1 019 (2), 1 162 (2); `transfer` 3 086 (23: 21 runs, the
    retry's power-up and point; the nominal run 634), 266, 251; `supply_sweep` 2 416 (22), 198,
    196; `pd` 615, 592, 617; `startup` 337, 360, 381; `tracking` 943 (tt); `model` 205, 222,
    207; `adc_sample` 38, 282 (12), 29; `supply_dip` 81, 83, 81; `bg_loop`, `amp_loop`, `psrr`,
    `noise`, `brownout` 1 to 18 each; `chopamp`'s `amp_offset` 173, 180, 181; the faults
    `sense_feed_wrong_tap` 449 and `startup_su_open` 794. In all 28 406 s, 59 minutes on 8
    cores if nothing waited. `ci_time` leaves `signoff/pending`.
52. **`make duty-record` on all 20 samples** (duty_record_partial; 2026-12-27 14:51 to 15:09, on
    the design of the CI run of 13:41, the machine otherwise idle, 18 minutes with 8 jobs): at
    the operating level the offset at CLK duty 49.95 % and 50.05 % derived from the run at 50 %
    and the held phase A lies within −0.086…+0.132 µV and −0.132…+0.086 µV of the offset
    simulated at those duties over the nominal run and the 20 tt samples, inside the 1 µV that
    design review J3 asks before the rows rely on it. The output stage's gain term spans
    −3.84…+5.05 µV/V and what the level adds to the intercept −1.97…+2.49 µV (nominal
    1.83 µV/V and 0.95 µV). The 50 % offsets equal the CI run's to the last digit (−12.418 to
    +16.185 µV). `duty_record_partial` leaves `signoff/pending`.
53. **`make review-runs` on the design of the CI run of 13:41** (MR8 at 13 µm; `clk_stop` and
    `avdd_dip` of the review configuration started side by side, 2026-12-27 15:12 to 15:31;
    `core_off` not run again): with CLK stopped after READY VOUT drifts −0.071 and −0.072 mV
    and stays within 0.8 mV for the 250 µs held. Through the 3 µs dip to 1.4 V and the 30 µs
    sag to 2.2 V at 85 °C, READY falls 0.67 and 3.51 µs after AVDD leaves its level and rises
    again 544.5 and 564.4 µs later, and READY is high with VOUT more than 0.8 mV from its
    final value for 0.244 µs in all, in the sag, as in note 47 (`ready_contract_sag`).
54. **The first runs of `transfer_run.py` gave no figure** (signoff sim of transfer at tt and of
    the crossing at fast MOS with slow passives, 2026-12-27 13:08 and 13:12): "the sweep
    started 1 transient operating points for 0 failed points". Cause: the deck made its
    vectors with `vector(count)`, which counts 0, 1, 2, …, not zeros; a failed point's lets
    fail and leave its index there (3.0 V at −5 °C, the fourth point), so DVDD read 3 and the
    point looked converged. The fallback count caught it. Fix: every vector starts as
    `vector(count) * 0`, so a failed point keeps DVDD at 0 and is retried (notes 49 and 50 are
    the runs after the fix). The same pattern stands in benches/model_chain.sp and
    model_blocks.sp, whose failed points model.py refuses through the log, not the values.
