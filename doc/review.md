# dapple-therm: review table

Each finding of the design review (F1–F15) and each case of the second review (R1–R3), with the
test or run that shows it handled, or the item that stays open. "Run" names a bench of
`signoff/dapple_therm.toml`; every figure here is from the schematic (no model or extracted
layout exists yet). Open items stand in `signoff/pending` as well.

## Design review

| id | finding, in short | how it is handled | shown by |
|---|---|---|---|
| F1 | The kit's npn13G2 gives a smaller Vbe coefficient than the specification's estimate, so Rc/Rd = 8.9 gives too low a slope | G = Rc/Rd = 74/5 units and β = 31/44 units set from the simulated VS, VR and the Rd load (design notes, integration 2–3) | `transfer` (`slope`, at every corner); `tracking` (`function_typ`) |
| F2 | A single-stage amplifier into Rc + Rd has too little loop gain | two stages: chopped folded cascode and class-A Miller output | `amp_loop` prints the DC loop gain (`loop_gain_db`) and the phase margin (`amplifier_stability`) |
| F3 | The bandgap amplifier's input noise reaches VOUT about ×75; rhigh flicker | bgr_core pair at 480 µm × 8 µm a device, long-L loads; R1 4 µm and R, β, Rd, Rc 2 µm wide | `noise` prints the contribution of each block and `rhigh_flicker_uvrms`, the check that rhigh makes flicker noise |
| F4 | The load mirror outside the choppers gives σ ≈ 75–160 µV | a third chopper on the load mirror | `offset_mismatch` (20 samples). Open in part: 6 of the 20 give no value (solver stall, pending `offset_mismatch`) |
| F5 | Two equal interacting RC sections settle too slowly at slow −20 °C | impedance-scaled sections; PRE shorts the resistors until chopping starts | `wake` and `function` at −20 and 85 °C, every corner |
| F6 | READY as a bare count leaves READY high over a dead core or an AVDD dip | VROK from the start-up's VR sense through `ls_dn`; the count runs only while VROK; READY = done ∧ VROK | `seq` (directed cases: vrok dip, vrok never); planted fault `ready_without_vrok` must fail `sequencer_bench`. Open: the macro runs with the core held off and with an AVDD dip (pending `review_f6_macro_runs`) |
| F7 | Benches judged against their own final value pass a dead core | `macro` prints nothing unless READY rose, VR ended in its started window with VROK high, and the chopped final agrees within 2 mV with the same run's held-phase static output; `startup` measures against a started VR: a core that stays off has not started by the end of the run, and its time is printed as the run's length after the event, a lower bound that fails the limit | planted fault `startup_su_open` must fail `startup` |
| F8 | With DVDD absent, `ls_up` latches at random and draws bias current | an AVDD-side DVDD-present sense in `ls_up` forces Y low | `pd`: DVDD absent from an AVDD ramp and from a reading (`pd_current`) |
| F9 | The ADC's 2 pF sampling cap kicks VOUT | rows keep the 2 pF load | open: the `adc_sample` bench comes with the datasheet (pending `adc_sample`) |
| F10 | An offset extrapolated to VAMP = 0 V counts the finite-gain term | intercept where Rc carries no current (VAMP = V−), two output levels in one deck | `offset`; the measurement's own tests (`tests/test_benches.py`: the finite-gain term removed by the intercept, an input current that VP − VN hides, the worse duty in either order) |
| F11 | Chopper duty error; ideal bench phases would hide it | symmetric non-overlap drivers in `chop_clk`; every bench clocks through `ls_up` and `chop_clk` from a stdcell-driven CLK; `offset` prints what the clock path does to the duty and the non-overlap gap from PH1 and PH2 | `offset`, `macro`, `pd` decks (no ideal phase source in any deck); rows `chop_clk_duty` (±0.1 %) and `chop_clk_nonoverlap` (≥ 20 ns) |
| F12 | The hold-to-run step, (1+G)·Vos, must settle by READY | budgeted; chopping starts at count 10 and READY at count 70 after synchronised vrok | `wake_mismatch`, `function_mismatch` (10 samples) |
| F13 | CLK stopping after READY freezes the chopper | a running CLK until the ADC has sampled is part of READY's contract (README, pins) | `seq`: no bias_en without CLK. Open: the reported macro run with CLK stopped after READY (pending `review_f13_clk_stop_run`) |
| F14 | No power-on reset on DVDD | PD high while DVDD ramps (README, pins); pd clears every register | `seq` reset test (`sequencer_reset`: `unknowns`) |
| F15 | CI time | offset's output levels in one deck from its operating point; macro rows share runs; `.ci/run` prints each stage's minutes | `.ci/run` output. Open: CI takes 43 minutes against its 30 (pending `ci_time`) |

## Second review (cases found by reading the architecture and the specification; entered here as they held)

| id | case, in short | resolution | shown by |
|---|---|---|---|
| R1 | The offset bench's differential input cannot see the chopper's charge-injection current, which flows through Rc and moves the output | held; fixed in the measurement: the residual is the whole amplifier's input-referred error around the ideal transfer, vos = (VFB + G·VS)/(1 + G) − β·VR, with G and β read from the same circuit's held-phase operating point. By Kirchhoff at the − input this is −(VP − VN) plus the mean input current into VN times Rc‖Rd plus the current into VP through the divider. The bench prints both, and their difference as `injection_duty_*_uv` | rows `offset_injection_duty_low/high` (within the 20 µV injection budget); the measurement's tests |
| R2 | CLK's duty error passes straight into the offset; no port limit covered it | held; CLK's duty is now part of the port contract, 50 % ± 0.05 % (README, pins): (2D − 1)·Vos stays within 4 µV at a 4 mV OTA offset, inside the 10 µV budget. `offset` runs CLK at both limits and prints the worse | rows `offset_duty_low`, `offset_duty_high`; the locked `offset` row takes the worse |
| R3 | Sequence times counted from PD, but the counter runs only while vrok | held; the thresholds are counts after synchronised vrok: 10 (chopping) and 70 (READY), so the slowest allowed core start still meets cycles 30 and 90 | `seq` with vrok at its latest: rows `sequencer_chop_start` (≤ 30 cycles) and `sequencer_ready` (≤ 90 cycles) |
