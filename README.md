# dapple-therm

A temperature-to-voltage hard macro on IHP SG13G2 for a wearable health patch: 16 mV/°C,
1.20 V at 25 °C, linear to ±0.1 °C over 25–45 °C. A bandgap core and a matched sense junction
feed a chopped scaling amplifier, whose output passes a two-section RC ripple filter into the
patch's ADC (2 pF). The macro is powered down between readings, woken once a second, and
settled within 1 ms; a SystemVerilog sequencer on the patch's 1.2 V domain runs the wake-up and
raises READY.

This release is the first cut: every block at transistor level from xschem schematics, working
at typical. Corners are run and judged; what still misses stands in `signoff/pending`.

## Pins

| pin | domain | direction | level and contract |
|---|---|---|---|
| AVDD | analog supply | power | 2.7–3.6 V |
| DVDD | logic supply | power | 1.2 V (1.08–1.32 V) |
| VSS | ground of both | power | 0 V |
| PD | DVDD | input | CMOS 1.2 V; high = power-down, clears the sequencer at once. Hold PD high while DVDD ramps (there is no power-on reset) |
| CLK | DVDD | input | CMOS 1.2 V, 100 kHz, duty 50 % ± 0.05 % (the chopper passes CLK's duty on, and (2D − 1) times the amplifier's offset reaches the output); must run from PD falling until the ADC has sampled VOUT: without CLK the macro stays powered down, and if CLK stops after READY the chopping stops and the reading drifts |
| READY | DVDD | output | CMOS 1.2 V; high once VOUT has settled and the bandgap is started; falls at once when PD rises or the bandgap leaves its started window |
| VOUT | AVDD | analog output | V0 = 1.20 V + 16 mV/°C × (T − 25 °C), about 0.48–2.16 V over −20…85 °C; drives the ADC's 2 pF sampling input; pulled to VSS in power-down |

## Block diagram

```
  DVDD (1.2 V)                            |  AVDD (2.7-3.6 V), sg13_hv devices
  PD ---->+------------+ bias_en -[ls_up]-+-EN/ENB--> startup <--SU/VR--> bgr_core --VR VP VS IB--+
  CLK --->| dapple_seq | chop_ck -[ls_up]-|--> chop_clk --PH1/PH2(B)--> chopamp <----------------+
  READY <-|  (SV, in   | filt_en -[ls_up]-|--> rcfilt EN                    | VAMP
          |  Icarus)   | pre     -[ls_up]-|--> rcfilt PRE                   v
          +------------+ <- vrok -[ls_dn]-+<-- startup VROK          rcfilt ---> VOUT (2 pF ADC)
```

One leaf cell a file: `cells/*.sch` (xschem; netlisted into `build/` by `make`), the top level
`top/dapple_therm.spice` (hand-written SPICE), the sequencer `rtl/dapple_seq.sv`.

| cell | what it is |
|---|---|
| `bgr_core` | npn13G2 1:8 Kuijk core, rhigh R/R1, two-stage Miller amplifier with a large PMOS pair; the sense junction QS fed through RS; the β divider VR→VP; IB for the amplifier |
| `startup` | pulls SU while EN is high and VR is low; VROK while VR is in its started window |
| `chopamp` | chopped folded cascode (input, folding-node and load-mirror choppers) and a class-A Miller output stage; Rd and Rc as matched rhigh units |
| `rcfilt` | two impedance-scaled rhigh/cap_cmim sections; PRE shorts the resistors; EN low opens the path and grounds VOUT |
| `chop_clk` | symmetric non-overlapping two-phase drivers; CK stopped low holds phase A |
| `ls_up`, `ls_dn` | DVDD→AVDD shifter with an AVDD-side DVDD-present sense; AVDD→DVDD for VROK |

## Results

Typical corner (tt, 3.0 V; 25 °C unless the row says), on the schematic (transistors from the
xschem cells, estimated wire loads), every figure from the whole `signoff run
signoff/dapple_therm.toml` in the CI run (`.ci/run`) of 2026-12-25 16:35 on a clean clone. No
figure here comes from the model or from an extracted layout: neither exists yet. The slow and
fast corners' figures and every row not met stand in `signoff/pending`.

| row | figure | limit | at tt |
|---|---|---|---|
| slope | best-line slope, 25–45 °C | 15.2–16.8 mV/°C | 16.045 mV/°C |
| linearity | deviation from the best line, 25–45 °C | ≤ 0.1 °C | 0.0195 °C |
| error_25c (stretch) | VOUT at 25 °C, as a temperature | ±3 °C | +0.28 °C (1.2045 V) |
| linearity_full (stretch) | deviation from the best line, −20…85 °C | ≤ 1.2 °C | 0.633 °C |
| offset | chopped amplifier's input-referred residual, worse of CLK duty 49.95 % and 50.05 % | ±50 µV | 0.006 µV |
| chop_clk_duty, chop_clk_nonoverlap | the clock path's own duty error (phase A against CLK low), shortest non-overlap gap | ±0.1 %, ≥ 20 ns | −0.011 %, 62.1 ns |
| noise | VOUT noise, 0.1–10 Hz (from .noise, held phase) | ≤ 160 µV rms | 152.9 µV rms |
| wake | PD falling to VOUT within 0.8 mV of final | ≤ 1000 µs | 131.7 µs at −20 °C, 90.7 µs at 85 °C |
| function | VOUT at READY against final (READY 755 µs after PD at 85 °C, 785 µs at −20 °C) | ≤ 0.8 mV | 0.000006 mV at −20 °C, 0.000002 mV at 85 °C |
| function_typ | whole macro read at READY at 25 and 45 °C: slope | 15.2–16.8 mV/°C | 16.044 mV/°C |
| active_current | AVDD current while reading | ≤ 40 µA | 18.2 µA |
| pd_current | AVDD current in power-down, worst of four ways in | ≤ 50 nA | 0.23 nA |
| startup | bandgap start, worse of PD falling and a 100 µs AVDD ramp | ≤ 300 µs | 87.3 µs at −20 °C, 78.3 µs at 85 °C |
| bandgap_stability | core loop phase margin | ≥ 60° | 67.4° at −20 °C, 66.9° at 85 °C |
| amplifier_stability | chopper amplifier loop phase margin, loaded | ≥ 60° | 85.7° at −20 °C, 86.1° at 85 °C |
| supply_rejection (stretch) | AVDD to VOUT at 1 kHz | ≥ 40 dB | 23.6 dB |
| pd_digital (stretch) | DVDD pin current in power-down | ≤ 50 nA | 1.5 nA |
| offset_mismatch | the same offset, 20 fixed-seed mismatch samples | ±50 µV | −38.4 to +30.2 µV in 14 samples; 6 give no value (solver stall, `signoff/pending`) |
| wake_mismatch, function_mismatch | wake and VOUT at READY, 10 mismatch samples | ≤ 1000 µs, ≤ 0.8 mV | 161.4 to 322.1 µs; at most 0.0073 mV |
| error_25c_mismatch (stretch) | VOUT at 25 °C as a temperature, mean ± 3σ of 20 samples | ±3 °C | −38.9 to +37.3 °C: untrimmed, far outside |
| sequencer_bench, sequencer_reset | Icarus bench failures, unknown outputs from an all-X start | 0, 0 | 0, 0 |

## Use

    make            # netlists of the cells and the sequencer's simulation object, into build/
    make run        # the main job: the whole macro at typical, the transfer table, wake-up and current
    make test       # what CI runs: build, signoff on each configuration, the project's own tests

`make sim BENCH=offset CORNER=slow` runs one bench at one corner; `make seq` the sequencer's
bench alone. `.ci/run` installs what the project uses and runs `make test`.

## Tools the project needs

ngspice 45 (with d_cosim and its Icarus bridge), xschem, Icarus Verilog 13, Python 3 with numpy
and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command
(`signoff help`). `signoff run` prints the verdict on its last line, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix.
- `doc/design_review.rst`: the review findings and cases, and the test or run that shows each handled.
