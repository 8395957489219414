# dapple-therm

A temperature-to-voltage hard macro on IHP SG13G2 for a wearable health patch: 16 mV/°C,
1.20 V at 25 °C, linear to ±0.1 °C over 25–45 °C. A bandgap core and a matched sense junction
feed a chopped scaling amplifier, whose output passes a two-section RC ripple filter into the
patch's ADC (2 pF). The macro is powered down between readings, woken once a second, and
settled within 1 ms. A SystemVerilog sequencer on the patch's 1.2 V domain runs the wake-up and
raises READY.

Every block is at transistor level from xschem schematics, and the chopper amplifier is also
drawn (Magic Tcl) and simulated from its extracted layout in every bench. The three corners and
the fixed-seed mismatch runs are judged, and what still misses stands in `signoff/pending`.

## Pins

The macro has seven pins in two supply domains.

| pin | domain | direction | level and contract |
|---|---|---|---|
| AVDD | analog supply | power | 2.7–3.6 V |
| DVDD | logic supply | power | 1.2 V (1.08–1.32 V) |
| VSS | ground of both | power | 0 V |
| PD | DVDD | input | CMOS 1.2 V. High powers the macro down and clears the sequencer at once. PD must be held high while DVDD ramps, because there is no power-on reset |
| CLK | DVDD | input | CMOS 1.2 V, 100 kHz, duty 50 % ± 0.05 %. The chopper passes CLK's duty on, and (2D − 1) times the amplifier's offset reaches the output. CLK must run from PD falling until the ADC has sampled VOUT. Without CLK the macro stays powered down, and if CLK stops after READY the chopping stops and the reading drifts |
| READY | DVDD | output | CMOS 1.2 V. High means that VOUT is valid: the bandgap has started and VOUT has settled, 42 CLK cycles after chopping starts (about 575 µs after PD falls). Falls at once when PD rises or VROK falls, and any fall of VROK, however short, clears the sequencer's count, so READY returns only after a fresh count. VROK falls when AVDD is too low for the amplifier's output stage or the core's follower (the brown-out sense: it falls at 2.11–2.32 V and rises 50–60 mV higher over the corners at −20 and 85 °C), or below about 1.5 V (the low-supply guard) |
| VOUT | AVDD | analog output | V0 = 1.20 V + 16 mV/°C × (T − 25 °C), about 0.48–2.16 V over −20…85 °C, pulled to VSS in power-down. Valid only while READY is high: between PD falling and READY it swings as the core starts and the filter precharges (datasheet, section 5). Drives a 2 pF sampling ADC. After its sampling capacitor is connected (from 0 V or from AVDD), VOUT needs a track time of 450 µs to return within 0.8 mV. An ADC that keeps its 2 pF on VOUT from PD falling, as the `macro` bench does, samples a settled VOUT at READY; one that connects at READY must track for 450 µs first. 100 pA of ADC input leakage moves VOUT by up to 1.05 mV (slow corner) |

## Block diagram

```
  DVDD (1.2 V)                            |  AVDD (2.7-3.6 V), sg13_hv devices
  PD ---->+------------+ bias_en -[ls_up]-+-EN/ENB--> startup <--SU/VR--> bgr_core --VR VP VS IB--+
  CLK --->| dapple_seq | chop_ck -[ls_up]-|--> chop_clk --PH1/PH2(B)--> chopamp <----------------+
  READY <-|  (SV, in   | filt_en -[ls_up]-|--> rcfilt EN                    | VAMP
          |  Icarus)   | pre     -[ls_up]-|--> rcfilt PRE                   v
          +------------+ <- vrok -[ls_dn]-+<-- startup VROK          rcfilt ---> VOUT (2 pF ADC)
```

Each leaf cell is an xschem sheet in `cells/`, netlisted into `build/` by `make`. The top level
`top/dapple_therm.spice` is hand-written SPICE, and the sequencer is `rtl/dapple_seq.sv`. The
cells are listed below.

| cell | what it is |
|---|---|
| `bgr_core` | npn13G2 Kuijk core of 8 and 64 unit devices (1:8), rhigh R/R1, two-stage Miller amplifier with a large PMOS pair, the sense junction QS of 8 units fed through RS, the β divider VR→VP, and IB for the amplifier |
| `startup` | pulls SU while EN is high and VR is low, and raises VROK while VR is in its started window and AVDD is above the brown-out trip |
| `chopamp` | chopped folded cascode (input, folding-node and load-mirror choppers) and a class-A output stage, compensated from VAMP to the output cascode's source; Rd and Rc as matched rhigh units (G = 75/6). Drawn by `layout/chopamp.tcl`: common-centroid input pair, interdigitated Rc/Rd, guard rings ([layout](doc/chopamp_layout.png)) |
| `rcfilt` | two impedance-scaled rhigh/cap_cmim sections. PRE shorts the resistors, and EN low opens the path and grounds VOUT |
| `chop_clk` | symmetric non-overlapping two-phase drivers for the input chopper, and PO/POB crossing at the CK edge for the output and mirror choppers. CK stopped low holds phase A |
| `ls_up`, `ls_dn` | DVDD→AVDD shifter with an AVDD-side DVDD-present sense, and AVDD→DVDD for VROK |

## Results

Typical corner (tt, 3.0 V; 25 °C unless the row says). Every figure comes from the whole `signoff
run` of each configuration in the CI run (`.ci/run`) of 2026-12-27 13:41 on a clean clone of
commit 1064689 (67.6 minutes on 8 cores; `chopamp` SIGNOFF PASS, `dapple_therm` SIGNOFF OPEN: brownout_response is missed and the planted fault sense_feed_wrong_tap gives no value at fast, see `signoff/pending`). The chopper amplifier is simulated from its extracted layout
(Magic, capacitance only), and the other blocks from their schematics with estimated wire loads.
signoff labels such rows "on the schematic". The `transfer` bench runs a point alone again where the
sweep's operating point fails (design notes, integration 49): in this run one point, at tt, −5 °C. model_agreement compares the Python model with those
transistors. The slow and fast corners' figures are in the datasheet (section 4) and in
`build/signoff/*/spec/table.md` after a run, and every row not met stands in `signoff/pending`.

| row | figure | limit | at tt |
|---|---|---|---|
| slope | best-line slope, 25–45 °C | 15.2–16.8 mV/°C | 15.956 mV/°C (15.927 slow, 15.943 fast) |
| linearity | deviation from the best line, 25–45 °C | ≤ 0.1 °C | 0.020 °C |
| error_25c (stretch) | VOUT at 25 °C, as a temperature | ±3 °C | −0.34 °C (−0.76 slow) |
| linearity_full (stretch) | deviation from the best line, −20…85 °C | ≤ 1.2 °C | 0.58 °C (0.59 fast) |
| offset | chopped amplifier's input-referred residual, worse of CLK duty 49.95 % and 50.05 %, whole chain | ±50 µV | 3.9 µV (6.8 slow, 0.6 fast) |
| offset (chopamp.toml) | the same on the drawn amplifier alone | ±50 µV | 1.20 µV (3.93 slow, −4.06 fast) |
| chop_clk_duty, chop_clk_nonoverlap | the clock path's own duty error, shortest non-overlap gap | ±0.1 %, ≥ 20 ns | −0.022 %, 61.7 ns (49.9 ns fast) |
| noise | VOUT noise estimate, 0.1–10 Hz | ≤ 160 µV rms | 87.6 µV rms (a single reading, 10 Hz–100 kHz, 302.9 µV: 0.019 °C) |
| wake | PD falling to VOUT within 0.8 mV of final | ≤ 1000 µs | 110.0 µs at −20 °C, 91.0 µs at 85 °C (141.8 slow) |
| function | VOUT at READY against final | ≤ 0.8 mV | at most 0.00003 mV (0.00015 fast) |
| function_typ | whole macro read at READY at 25 and 45 °C: slope | 15.2–16.8 mV/°C | 15.956 mV/°C |
| active_current | AVDD current while reading | ≤ 40 µA | 18.2 µA; 10.5 nC and 31.6 nJ from PD to READY |
| pd_current | AVDD current in power-down, worst of four ways in | ≤ 50 nA | 3.9 nA (7.3 nA fast) |
| startup | bandgap start, worse of PD falling and a 100 µs AVDD ramp | ≤ 300 µs | 112.1 µs at −20 °C, 105.4 µs at 85 °C (133.1 slow) |
| startup_vr_peak | VR's peak at the start | ≤ 1.35 V | 1.033 V (1.095 fast) |
| node_min, node_max, hbt_junction_max | at every power-up, power-down and enable edge (`pd`, `startup`) | ≥ −0.3 V, ≤ 0.3 V, ≤ 1.5 V | −0.187 V, 0.194 V, 0.69 V (over the corners −0.244 V, 0.255 V, 0.70 V) |
| brownout_trip | AVDD above which VROK may be high (start-up cell alone), −20, 25 and 85 °C | 1.3–2.5 V | 2.26 V at 25 °C (2.14–2.40 V over the corners) |
| brownout_margin, brownout_hysteresis | chain swept 3.6 V → 0 → 3.6 V: VROK high only above the failure point | ≥ 50 mV, ≥ 30 mV | 70.0 mV at −20 °C, 83.0 mV at 85 °C; hysteresis 52.0 and 59.4 mV (over the corners at least 67.9 mV and 49.8 mV); mismatch rows, 10 samples at −20 and 85 °C: at least 57.1 and 44.9 mV |
| brownout_response | 3 µs dip to 1.4 V and 30 µs sag to 2.2 V at 85 °C: VROK's delay | ≤ 2 µs | 0.61 µs in the dip, 2.97 µs in the sag (1.41–3.10 µs over the corners): missed in the sag, open |
| bandgap_stability | core loop phase margin | ≥ 60° | 69.1° at −20 °C, 69.6° at 85 °C (65.8° fast) |
| amplifier_stability | chopper amplifier loop phase margin, loaded | ≥ 60° | 89.5° at −20 °C and at 85 °C |
| adc_track | track time after a 2 pF sampling kick from 0 V or AVDD, at 2.7 and 3.6 V | ≤ 450 µs | 263 µs (417 slow, 157 fast; 416.9–419.6 µs over 10 samples at slow, 3.6 V) |
| supply_rejection (stretch) | AVDD to VOUT at 1 kHz | ≥ 40 dB | 63.5 dB (61.1 slow, 66.3 fast) |
| pd_digital (stretch) | DVDD pin current in power-down | ≤ 50 nA | 0.68 nA (45.7 fast) |
| offset_mismatch | the same offset, 20 fixed-seed mismatch samples at each corner | ±50 µV | −12.4 to +16.2 µV (slow −16.9 to +21.6, fast −9.8 to +10.3) |
| offset_3sigma | the tt samples, mean ± 3σ | ±50 µV | −23.8 to +30.7 µV |
| slope_mismatch, linearity_mismatch | slope and deviation, 20 samples | 15.2–16.8 mV/°C, ≤ 0.1 °C | 15.54–16.57 mV/°C; at most 0.022 °C |
| wake_mismatch, function_mismatch | wake and VOUT at READY, 10 mismatch samples | ≤ 1000 µs, ≤ 0.8 mV | 231.3–352.9 µs; at most 0.00879 mV |
| error_25c_mismatch (stretch) | VOUT at 25 °C as a temperature, mean ± 3σ of 20 samples | ±3 °C | −13.0…+15.5 °C: untrimmed, missed |
| sequencer_bench, sequencer_reset | Icarus bench failures, unknown outputs from an all-X start | 0, 0 | 0, 0 (READY at cycle 70.25 at the latest VROK, limit 90) |
| model_agreement | largest \|model − transistors\| of VOUT over −20…85 °C | ≤ 2 mV | 0.040, 0.060, 0.080 |
| flow_slack_slow, flow_slack_fast, flow_violations | the sequencer routed by the stock flow, 5 % derate | ≥ 0 ns, ≥ 0 ns, 0 | 0.313 ns, 0.102 ns, 0 |
| chopamp drc, lvs | the drawn amplifier | 0 errors, match | 0, match (56 727 µm²) |

## Build and test

    make        # netlists of the cells, the sequencer's simulation object and the chopamp layout, into build/
    make test   # what CI runs: build, signoff on each configuration, the project's own tests

`.ci/run` installs what the project uses and runs `make test`. `make run` simulates the whole
macro at typical and prints the transfer table, wake-up and current. `make sim BENCH=offset
CORNER=slow` runs one bench at one corner, `make seq` the sequencer's bench alone, and `make flow`
the sequencer through the kit's stock OpenROAD flow. `make layout-png` and `make plots` draw the
documents' pictures.

Longer records run outside CI and are kept in the design notes. `make crossings` runs each
block's shortest bench at the corners in between, and `make ready-bound` the whole macro's
mismatch samples at slow, −20 °C. `make model-records` gives the linearity in 0.1 °C steps, the
one-point trim and a longer mismatch run from the model. `make review-runs` runs the whole macro
with CLK stopped after READY, through an AVDD dip, and with the core held off.

## Tools the project needs

The project needs ngspice 45 (with d_cosim and its Icarus bridge), xschem, Magic, Icarus
Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with
numpy, scipy, matplotlib, pytest and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command (`signoff help`). `signoff run` prints the verdict
on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

## Documents

- [Datasheet](doc/datasheet.md), with the transfer, wake-up and noise curves drawn by
  `doc/plots.py` and the layout picture drawn by `layout/plot.py`.
- [Design review table](doc/design_review.rst), the review findings and cases with the test or
  run that shows each handled.
- [Design notes](doc/design-notes.md), each design failure met with its cause and fix.
