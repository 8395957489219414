==================================
dapple-therm: design review table
==================================

1. Scope
========

The plan was reviewed before any circuit existed (F1 to F15), two cases were added from a
second reading of the plan (R1 to R3), the first cut was reviewed as it landed (G1 to G7), and
the brown-out sense and the compensation change were reviewed before release (H1 to H2), and
the release candidate was reviewed in three parts (J1 to J11).
Each row below gives the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. A run names a bench of ``signoff/dapple_therm.toml`` or
``signoff/chopamp.toml``, and a row a ``[[spec]]`` entry. Items still open also stand in
the pending list that CI prints.

Severity is *high* where a binding row or the reading itself would be wrong, *medium* where a
check would be blind or a contract incomplete, and *low* for the project's own process.

2. Review of the plan
=====================

The findings of the plan's review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The kit's npn13G2 has a smaller Vbe coefficient than assumed, so Rc/Rd = 8.9 gives
       11 to 14 mV/°C.
     - high
     - G = Rc/Rd and β set from the simulated VS, VR and the Rd load (design notes, bgr_core
       and integration).
     - ``slope`` at every corner, ``function_typ``
   * - F2
     - A single-stage amplifier into Rc + Rd has 25 to 35 dB of loop gain.
     - high
     - Two stages: chopped folded cascode and class-A output, compensated through the output
       cascode so that supply ripple does not reach VOUT (design notes, chopamp 11).
     - ``amp_loop`` prints the DC loop gain; ``amplifier_stability``
   * - F3
     - The bandgap amplifier's input noise reaches VOUT about 75 times; rhigh flicker.
     - high
     - bgr_core pair of large area, long-L loads; R1 4 µm, R, β, Rd and Rc 2 µm wide.
     - ``noise`` with each block's share and ``rhigh_flicker_uvrms``
   * - F4
     - The load mirror outside the choppers gives σ of 75 to 160 µV.
     - high
     - A third chopper on the load mirror.
     - ``offset_mismatch``, ``offset_3sigma`` (20 samples)
   * - F5
     - Two equal RC sections settle too slowly at slow, −20 °C.
     - high
     - Impedance-scaled sections; PRE shorts the resistors until chopping starts.
     - ``wake`` and ``function`` at −20 and 85 °C, every corner
   * - F6
     - READY as a bare count stays high over a dead core or an AVDD dip.
     - high
     - VROK through ``ls_dn``; the count runs only while VROK; READY = done and VROK.
     - ``seq`` directed cases; planted fault ``ready_without_vrok``; ``make review-runs``;
       the ``brownout_trip`` row in CI. With the core held off READY stays low. The first AVDD dip run showed READY staying
       high, because VROK followed AVDD down (design notes, integration 32). The start-up cell
       now holds VROK low below a brown-out trip of 1.53 to 2.24 V, and READY falls 3.5 µs into
       the dip and rises again after a new count (design notes, integration 33).
   * - F7
     - Benches judged against their own final value pass a dead core.
     - medium
     - ``macro`` gives no figure unless READY rose, VR is started and the chopped final agrees
       with the held-phase output; ``startup`` judges against a started VR.
     - planted fault ``startup_su_open`` fails ``startup``
   * - F8
     - With DVDD absent, ``ls_up`` latches at random and draws bias current.
     - high
     - A DVDD-present sense in ``ls_up`` forces its output low.
     - ``pd`` (DVDD absent from a ramp and from a reading), ``pd_current``
   * - F9
     - The ADC's 2 pF sampling capacitor kicks VOUT.
     - medium
     - The rows keep the 2 pF load; VOUT's track time and leakage drift are stated on its pin.
     - ``adc_sample``, row ``adc_track``
   * - F10
     - An offset extrapolated to VAMP = 0 V counts the finite-gain term.
     - medium
     - Intercept where Rc carries no current, two output levels in one deck. For CI time the
       rows now take the offset at the operating level itself, which holds the output stage's
       finite-gain term there (not VP/A): 0.95 µV at tt and −1.97…+2.49 µV over the 20
       samples in ``make duty-record`` of 2026-12-27 14:51, which prints the intercept and
       that term beside the figures (design notes, integration 46 and 52).
     - ``offset``; the measurement's own tests
   * - F11
     - Chopper duty error; ideal bench phases would hide it.
     - medium
     - Symmetric non-overlap drivers; every bench clocks through a stdcell, ``ls_up`` and
       ``chop_clk``.
     - ``chop_clk_duty``, ``chop_clk_nonoverlap``
   * - F12
     - The hold-to-run step of (1 + G)·Vos must settle by READY.
     - medium
     - Budgeted, with READY placed from the settling bound (G5).
     - ``wake_mismatch``, ``function_mismatch``
   * - F13
     - CLK stopping after READY freezes the chopper.
     - medium
     - A running CLK until the ADC has sampled is part of READY's contract (the README's pin table).
     - ``seq`` (no bias without CLK) and ``make review-runs``. With CLK stopped after READY,
       VOUT moves 0.08 mV and stays within 0.8 mV for the 250 µs held (design notes,
       integration 35).
   * - F14
     - No power-on reset on DVDD.
     - medium
     - PD is held high while DVDD ramps (the README's pin table), and PD clears every register.
     - ``seq`` reset test, ``sequencer_reset``
   * - F15
     - CI time.
     - low
     - Offset levels in one deck; macro rows share runs; stages timed by ``.ci/run``; READY
       moved earlier and shorter whole-macro windows (G5); chgtol at SPICE's default charge
       floor, the offset at the operating level in one transient, the transfer samples over
       25–45 °C only; a bench that can only end without a figure stops at once (design notes,
       integration 46, 49).
     - ``.ci/run`` prints each stage's minutes: 67.6 minutes on 8 cores in the clean-clone CI
       run of 2026-12-27 13:41; CPU by bench and corner in the design notes (integration 43,
       49, 51)

3. Second review of the plan
============================

The cases added by the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The offset bench's differential input cannot see the chopper's injection current.
     - medium
     - The residual is the whole amplifier's input-referred error around the ideal transfer,
       vos = (VFB + G·VS)/(1 + G) − β·VR, with G and β from the same circuit.
     - ``offset_injection_duty_low``, ``offset_injection_duty_high``
   * - R2
     - CLK's duty error passes into the offset; no port limit covered it.
     - medium
     - CLK's duty is 50 % ± 0.05 % in the port contract; ``offset`` runs both limits.
     - ``offset_duty_low``, ``offset_duty_high``
   * - R3
     - Sequence times counted from PD, but the counter runs only while VROK.
     - medium
     - The thresholds are counts after synchronised VROK.
     - ``sequencer_chop_start``, ``sequencer_ready``

4. Review of the first cut
==========================

The findings of the first cut's review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Single npn13G2 devices each have a 10 % area spread, so VR, the 25 °C point and the
       slope spread widely, and a third of the seeds miss the slope row.
     - high
     - Q1, Q2 and QS from separate unit instances, 8 : 64 : 8; R/R1, G and β derived again.
     - project rows ``slope_mismatch``, ``linearity_mismatch`` (20 samples of ``transfer``)
   * - G2
     - Runs without a figure. Slow ``offset`` and 6 of 20 samples stop with 'timestep too
       small', and slow ``transfer`` lands unstarted.
     - high
     - Breakpoints after every CLK edge (``benches/chop_grid.inc``) in every chopping bench;
       ``transfer`` as a loop of operating points that checks VR and VROK at every point.
     - whole ``signoff run``: every row has a value
   * - G3
     - ``noise`` counts the chopped devices' flicker noise, which chopping removes.
     - medium
     - Chopped devices count with their white density × π²/8. The held-phase total and the
       single-reading noise are printed too.
     - ``noise`` (``vn_uvrms``, ``vn_held_uvrms``, ``vn_reading_uvrms``); its tests
   * - G4
     - Residual offset mean ± 3σ outside ±50 µV, because the output and mirror choppers conduct
       through the input chopper's gap and let the cascodes' ΔVth reach the output.
     - high
     - Output and mirror choppers on phases of their own with a short overlap; NMOS input
       switches.
     - project row ``offset_3sigma``; ``offset_mismatch``. Met on the schematic amplifier,
       and on the extracted one once its switch stubs were shortened (design notes, chopamp
       layout 6)
   * - G5
     - READY waits until 780 µs while the worst settling seen is 322 µs; CI takes 43 minutes.
     - medium
     - READY 42 cycles after chopping starts, from the settling bound at slow −20 °C with a 1.3
       margin; shorter whole-macro windows.
     - ``function``, ``function_mismatch``; ``make ready-bound``; ``.ci/run`` minutes
   * - G6
     - A sampling ADC's kick takes 255 µs to recover, and no contract says so.
     - medium
     - The filter keeps its poles; VOUT's pin states the track time and the leakage drift.
     - ``adc_sample``, project row ``adc_track``
   * - G7
     - The review table was kept under another name.
     - low
     - This file.
     - this file

5. Review of the brown-out sense and the compensation change
============================================================

The start-up cell's brown-out sense and the amplifier's compensation on S2 were reviewed from
their netlists and the requirements alone. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - At power-down at fast, 85 °C, 3.6 V (VAMP 2.17 V), MNEN2 pulls VAMP down in about 18 ns
       while S2 floats, and CC drags S2 to −0.97 V and S1 to −0.64 V (below −0.3 V for 2.3 µs;
       at tt S2 reaches −0.67 V), forward-biasing their junctions with about 0.28 mA peak through
       CC, some 8 pC a reading (figures corrected by the review of the release candidate, J4).
     - medium
     - Clamps MNCL1 and MNCL2 on ENB at S1 and S2, drawn as mirrored twins, MPCL1 and MPCL2 on EN
       at T1 and T2, and MNEN2 at 0.5/8 µm (design notes, chopamp 12 and 13).
     - project rows ``node_min`` and ``node_max`` (``pd``) and ``node_min_startup`` and
       ``node_max_startup`` (``startup``, whose enable falls at 400 µs) at every corner
   * - H2
     - Brown-out trip, false trips at 2.7 V, power-down current, a dip to 1.2 V at three
       corners, the NOR's function, and wake at slow and fast were worked through; no fault
       was found in them. The detector has no hysteresis, which bears only below 2.24 V.
     - none
     - None needed.
     - ``brownout_trip``; ``make review-runs`` (avdd_dip); ``wake``

6. Review of the release candidate
==================================

The release candidate was read in three parts (the amplifier and its layout; the core, start-up
and mode changes; the benches, the model and the documents), with scratch decks at single
corners. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - J1
     - A 3 µs AVDD dip between two CLK edges drops VROK for 3.6 µs, which the vrok flops never
       see; READY falls and rises again with the count full while VOUT is 19 °C off.
     - high
     - A fall of vrok clears the synchroniser, the count and the done flag at once (design
       notes, integration 38).
     - ``seq`` cases 4 (1 µs VROK pulses between edges and during the count) and the random
       model check; planted fault ``vrok_fall_no_clear``; ``make review-runs`` (avdd_dip, design
       notes, integration 47)
   * - J2
     - A sag to 2.2 V at 85 °C leaves VROK high (trip 1.68 V) while the output stage cannot
       reach 2.16 V; the trip has no hysteresis and draws up to 1.03 µA.
     - high
     - VROK falls when either output stage, the amplifier's MPO (AVDD − VAMP) or the core's
       follower (a replica of M7 and M8), is within a PTAT reference of AVDD, with hysteresis;
       the low-supply guard H stays for deep dips (design notes, startup 1 to 3 and 7). MR8 at
       13 µm keeps 50 mV of margin over the mismatch samples at −20 °C (startup 13).
     - project rows ``brownout_margin``, ``brownout_hysteresis`` and their mismatch rows
       (``supply_sweep``), ``brownout_trip``, ``brownout_response`` (``supply_dip``; missed in
       the 30 µs sag, 2.5–3.2 µs against 2, open in ``signoff/pending`` with three attempts,
       design notes, startup 9); ``make review-runs`` (avdd_dip): READY high over a wrong VOUT
       for 0.24 µs in the sag (integration 47)
   * - J3
     - The offset's mismatch run was made at tt only.
     - high
     - The locked row names tt, slow and fast (restored).
     - ``offset_mismatch`` at tt, slow and fast, 20 samples each
   * - J4
     - H1's figures were wrong (0.28 mA peak, not 1.9 mA; S1 too), and a clamp on S2 alone
       leaves S1 at −0.6 V.
     - medium
     - See H1.
     - see H1
   * - J5
     - The core's start rings: VR peaks at 1.33 V (1.43 V at 3.6 V) and undershoots to 0.62 V;
       the datasheet never mentions VOUT's excursion before READY.
     - medium
     - The SU pull limited (MPL 0.3/480 µm); VOUT's excursion stated in the datasheet (design
       notes, startup 6).
     - project row ``startup_vr_peak``; ``startup`` prints ``vr_undershoot_v``
   * - J6
     - The AVDD-ramp stalls come from the start-up cell's PMOS stack, whose inner nodes swing to
       −5.5 V.
     - medium
     - One long device; breakpoints over every ramp's start (design notes, startup 4 and 5).
     - ``make ready-bound`` and ``make crossings`` made again on this design (design notes,
       integration 47; the crossing whose ``transfer`` had no operating point has its value
       since ``transfer`` retries a failed point alone, integration 49 and 50). The supply
       sweep found a core that did not start again on a slow ramp at −20 °C, a second operating
       point with the pull on; the VR lift cures it over the mismatch samples (startup 10, 13)
   * - J7
     - Start-up N −0.78 V in a dip, VROK −0.40 V and +0.13 V at EN's edges, H −0.27 V; the
       specification's 1.5 V junction limit is checked nowhere.
     - medium
     - The start-up cell redrawn without floating stack nodes, ls_up's latch nodes and AB
       buffered (design notes, startup 4 and ls_up 6); the dip's figures weighed in the design
       notes (integration 39).
     - project rows ``node_min``, ``node_max``, ``hbt_junction_max`` and their ``_startup``
       twins at every corner; ``supply_dip`` prints the same figures
   * - J8
     - ``amp_offset`` holds IB and VAMP at their tt 25 °C values at every corner; the fast
       figure of the drawn amplifier alone is unexplained.
     - medium
     - The equivalents at each corner's own temperature and supply (design notes, chopamp
       layout 8).
     - ``amp_offset`` at tt, slow and fast (``chopamp.toml``)
   * - J9
     - ``adc_track`` reads 449.8 µs against 450 at slow, −20 °C, 3.6 V; an ADC that connects at
       READY has a valid sample only after 1 ms.
     - medium
     - Section 1 of the filter scaled for a faster return; the VOUT contract states when the
       sampling capacitor tracks (design notes, chopamp, rcfilt 14).
     - project rows ``adc_track`` at 2.7 and 3.6 V, ``adc_track_mismatch``
   * - J10
     - The single-reading noise is not given in °C; the ``macro`` guard accepts 2 mV; ``offset.py``
       prints a cut-off run.
     - low
     - The datasheet gives the reading's noise in °C with averaging; the guard below 0.8 mV;
       the offset window checked against the deck's end.
     - the post scripts' tests (``tests/test_macro_windows.py``, ``tests/test_benches.py``)
   * - J11
     - The model's core is a spline table through the core's own points.
     - medium
     - The core by its equations: Vbe from the saturation-current law fitted at the corner, VR
       from the core's loop (design notes, Model 5).
     - ``model_agreement`` at tt, slow and fast; planted fault ``sense_feed_wrong_tap``, seen at
       tt and slow (63.4 mV) but without a value at fast, where the faulted core's blocks deck
       finds no operating point: uncaught, open (design notes, integration 48 and 49)
