# dapple-therm: temperature-to-voltage macro, IHP SG13G2

## 1. Description

dapple-therm is a hard macro that turns the die temperature into a voltage for the ADC of a
wearable health patch. Its output is 1.20 V at 25 °C and rises 16 mV/°C, linear to ±0.1 °C over
25–45 °C. A bandgap core and a sense junction that carries the core's PTAT current feed a chopped
scaling amplifier, whose output passes a two-section RC ripple filter to VOUT. The macro is
powered down between readings and woken once a second. A sequencer on the patch's 1.2 V domain
runs the wake-up from CLK and raises READY once VOUT has settled, 595–615 µs after PD falls.
READY high means that VOUT is valid: a fall of AVDD below what the output stages need drops it
at once, and it returns only after a fresh count.

Every figure below names its run and its source. The chopper amplifier is drawn and simulated
from its extracted layout (Magic, capacitance only). The other blocks are simulated from their
schematics with estimated wire loads. The records in section 9 come from the Python model
(`model/dapple_model.py`), whose parameters come from block simulations at each corner and
which agrees with the whole chain within 0.040, 0.060, 0.080 mV at tt, slow and fast over −20…85 °C
(`model` bench, the CI run of 2026-12-27 13:41). The block diagram shows the two supply domains and the signal path.

```
  DVDD (1.2 V)                            |  AVDD (2.7-3.6 V), sg13_hv devices
  PD ---->+------------+ bias_en -[ls_up]-+-EN/ENB--> startup <--SU/VR--> bgr_core --VR VP VS IB--+
  CLK --->| dapple_seq | chop_ck -[ls_up]-|--> chop_clk --PH1/PH2(B)--> chopamp <----------------+
  READY <-|            | filt_en -[ls_up]-|--> rcfilt EN                    | VAMP
          |            | pre     -[ls_up]-|--> rcfilt PRE                   v
          +------------+ <- vrok -[ls_dn]-+<-- startup VROK          rcfilt ---> VOUT (2 pF ADC)
```

## 2. Pins

The macro has seven pins in two supply domains.

| pin | domain | direction | level |
|---|---|---|---|
| AVDD | analog supply | power | 2.7–3.6 V |
| DVDD | logic supply | power | 1.2 V (1.08–1.32 V) |
| VSS | ground of both domains | power | 0 V |
| PD | DVDD | input | CMOS, high powers the macro down and clears the sequencer |
| CLK | DVDD | input | CMOS, 100 kHz, duty 50 % ± 0.05 % |
| READY | DVDD | output | CMOS, high while VOUT is valid |
| VOUT | AVDD | analog output | 0.48–2.16 V over −20…85 °C, VSS in power-down |

## 3. Transfer function

The amplifier scales the difference between a fraction β of the bandgap voltage VR and the sense
junction's base-emitter voltage VS.

    VOUT = β·VR·(1 + G) − G·VS,   G = Rc/Rd = 75/6,   β = 29/44

VS falls 1.27 mV/K, and the slope is about G times that. G and β were set from simulated values,
not from textbook junction figures. The kit's junction at the core's current density gives
VS = 0.6326 V at 25 °C and the core gives VR = 1.0231 V. G = 12.5 then sets the slope, and the
divider tap 29 of 44 units puts VOUT at 1.20 V at 25 °C. Q1, Q2 and QS are built of 8, 64 and 8
unit devices, so that their emitter-area spread averages out. Rc and Rd are matched rhigh units
of 1 × 14 µm, interdigitated in the layout.

The transfer and its deviation from the best straight line over 25–45 °C are shown below for the
three corners (`transfer` bench, CI run of 2026-12-27 13:41, chopamp extracted, other blocks
from their schematics).
The deviation rises outside the band to about 1 °C at −20 °C, and at fast, 85 °C, where the
core's amplifier nears the edge of its headroom.

![transfer and deviation](transfer.png)

## 4. Electrical characteristics

The table gives each figure at the three corners of the sign-off: tt (3.0 V, 25 °C), slow (ss,
2.7 V, −20 °C, slow passives) and fast (ff, 3.6 V, 85 °C, fast passives). Rows marked "both
ends" were run at −20 °C and at 85 °C at each corner, and the worse is given. All figures come
from the CI run of 2026-12-27 13:41 (`.ci/run` on a clean clone of commit 1064689, `signoff run`
of the macro's configuration), with the chopper amplifier extracted and the other blocks from
their schematics.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| slope | least squares, 25–45 °C | 15.956 | 15.927 | 15.943 | 15.2–16.8 mV/°C |
| linearity | deviation from the line, 25–45 °C | 0.020 | 0.020 | 0.019 | ≤ 0.1 °C |
| linearity, full range | deviation from the line, −20…85 °C | 0.58 | 0.58 | 0.59 | ≤ 1.2 °C (goal) |
| error at 25 °C | untrimmed, as a temperature | −0.34 | −0.76 | −0.60 | ±3 °C (goal) |
| residual offset | input-referred, worse CLK duty limit | 3.9 | 6.8 | 0.6 | ±50 µV |
| noise | VOUT, 0.1–10 Hz, estimate (section 8) | 87.6 | 80.8 | 94.8 | ≤ 160 µV rms |
| wake-up time | PD falling to VOUT within 0.8 mV of final, both ends | 110.0 | 141.8 | 96.1 | ≤ 1000 µs |
| VOUT at READY | against its final value, both ends | 0.00003 | 0.00010 | 0.00015 | ≤ 0.8 mV |
| start-up | VR within 1 % of its value, both ends | 112.1 | 133.1 | 92.3 | ≤ 300 µs |
| VR peak at the start | after EN and over an AVDD ramp, both ends | 1.033 | 1.031 | 1.095 | ≤ 1.35 V |
| core loop phase margin | both ends | 69.1 | 71.7 | 65.8 | ≥ 60° |
| amplifier loop phase margin | loaded by the filter and ADC, both ends | 89.5 | 89.7 | 89.2 | ≥ 60° |
| ADC track time | section 7, worse of 2.7 and 3.6 V | 263 | 417 | 157 | ≤ 450 µs |
| supply rejection | AVDD to VOUT, 1 kHz | 63.5 | 61.1 | 66.3 | ≥ 40 dB (goal) |
| power-down current | AVDD, worst of four ways in | 3.92 | 3.06 | 7.27 | ≤ 50 nA |
| DVDD power-down current | DVDD pin, worse of DVDD up and back | 0.68 | 0.03 | 45.66 | ≤ 50 nA (goal) |
| brown-out trip, rising | start-up cell alone, −20, 25 and 85 °C | 2.32 | 2.40 | 2.28 | 1.3–2.5 V |
| brown-out margin | AVDD above the chain's failure point while VROK is high, both ends | 70.0 | 67.9 | 73.7 | ≥ 50 mV |
| brown-out hysteresis | rising minus falling trip, both ends | 52.0 | 49.8 | 55.4 | ≥ 30 mV |
| brown-out response | AVDD crossing the falling trip to VROK low, 85 °C | 2.97 | 1.41 | 3.10 | ≤ 2 µs (missed) |
| lowest n-type node | at every mode change, pd and startup | −0.187 | −0.153 | −0.244 | ≥ −0.3 V |
| highest p+ above its well | at every mode change, pd and startup | 0.194 | 0.255 | 0.224 | ≤ 0.3 V |
| largest HBT junction voltage | at every mode change, pd and startup | 0.69 | 0.69 | 0.70 | ≤ 1.5 V |
| active current | AVDD, reading, 25 °C | 18.2 | | | ≤ 40 µA |
| model agreement | model against the chain, −20…85 °C | 0.040 | 0.060 | 0.080 | ≤ 2 mV |

The fixed-seed mismatch runs give the following spread (tt unless the row says).

| parameter | samples | range | limit |
|---|---|---|---|
| slope | 20 | 15.54–16.57 mV/°C | 15.2–16.8 mV/°C |
| linearity | 20 | at most 0.022 °C | ≤ 0.1 °C |
| residual offset, tt | 20 | −12.4…+16.2 µV (mean ± 3σ −23.8…+30.7 µV) | ±50 µV |
| residual offset, slow | 20 | −16.9…+21.6 µV (mean ± 3σ −29.4…+39.1 µV) | ±50 µV |
| residual offset, fast | 20 | −9.8…+10.3 µV (mean ± 3σ −20.9…+22.0 µV) | ±50 µV |
| wake-up time | 10 | 231.3–352.9 µs | ≤ 1000 µs |
| VOUT at READY | 10 | at most 0.00879 mV | ≤ 0.8 mV |
| brown-out margin, −20 and 85 °C | 10 (20 runs) | at least 57.1 mV | ≥ 50 mV |
| brown-out hysteresis, −20 and 85 °C | 10 (20 runs) | at least 44.9 mV | ≥ 30 mV |
| ADC track time, slow, 3.6 V | 10 | 416.9–419.6 µs | ≤ 450 µs |
| error at 25 °C | 20 | mean ± 3σ −13.0…+15.5 °C | ±3 °C (goal, missed) |

## 5. Operating sequence

PD must be held high while DVDD ramps, because the sequencer has no power-on reset of its own. A
reading starts when PD falls. The sequencer releases the analog bias at the second CLK edge and
precharges the ripple filter while the bandgap starts. It counts CLK cycles once VROK reports the
core started, starts the chopper at count 10 and raises READY at count 52, 42 cycles later. READY
then rises 595 to 615 µs after PD falls, the later at slow where the core starts later. The wake-up below is the tt run at 25 °C (`macro` bench,
the CI run of 2026-12-27 13:41).

![wake-up](wake.png)

VOUT is not valid before READY. While the core starts and the filter is precharged it swings
from VSS up to its final value and overshoots it by at most 25.5 mV (fast, −20 °C; 16.6 mV at fast, 85 °C, 13.3 mV at tt, −20 °C, none at slow) (`macro` runs of the CI run of 2026-12-27 13:41 at the three corners, −20 and 85 °C, read from their waveforms up to READY), and it stays below AVDD.
An ADC must sample only while READY is high.

CLK must run from PD falling until the ADC has sampled VOUT. Without CLK the macro stays powered
down. If CLK stops after READY, the chopper stops in one phase and VOUT moves by up to (1 + G)
times the amplifier's held-phase offset. For the same reason CLK's duty must stay within
50 % ± 0.05 %, because the chopper passes (2D − 1) times the offset to the output.

READY high means that VOUT is right, whatever AVDD does. READY falls at once when PD rises or
VROK falls, and a fall of VROK, however short, clears the sequencer's synchroniser, count and
done flag, so that READY returns only after 42 new cycles of chopping (the `seq` bench's cases
with 1 µs VROK pulses between CLK edges and during the count). The start-up cell holds VROK low
when either output stage runs out of headroom: the amplifier's output stage (AVDD − VAMP) or the
core's follower (a replica of M7 and M8), each against a PTAT reference below AVDD, with
hysteresis, and below about 1.5 V by a low-supply guard. In a quasi-static sweep of the chain
from 3.6 V to 0 V and back (`supply_sweep`, the CI run of 2026-12-27 13:41), VROK falls at 2.12–2.32 V and rises at
2.18–2.38 V over the three corners at −20 and 85 °C, at least 67.9 mV above the AVDD at
which VOUT departs 0.8 mV from its value at 2.7 V, with 49.8 mV of hysteresis at least; over
10 mismatch samples at tt, at −20 and 85 °C, every run gives a margin of at least 57.1 mV and
a hysteresis of at least 44.9 mV. The core starts again on every sample when AVDD comes back
from 0 V at 0.1 V/ms: a lift of VR while the start-up pull is on cures a second operating point
that a cold, slow ramp found (design notes, startup 10 to 13). VOUT moves at most 0.09 mV/V with
AVDD from 3.4 to 2.7 V. After a 3 µs dip to 1.4 V VROK falls within 0.23–1.03 µs of AVDD
crossing its falling trip; after a sag to 2.2 V for 30 µs, only 0.1 V below the trip, it falls
within 1.41–3.10 µs, which misses the project's 2 µs at tt and fast (`supply_dip` at 85 °C, the CI run of 2026-12-27 13:41; design notes,
startup 9). Through that sag the whole macro (`make review-runs`, avdd_dip) holds READY high for
0.24 µs in all while VOUT is more than 0.8 mV from its final value, before VROK falls; the 3 µs
dip is clean (design notes, integration 47). A dip that stays above the trip point is not
reported; in the quasi-static sweep VOUT holds within 0.8 mV there, and a fast dip above the
trip was not simulated.

The records outside CI were made again on this design: `make ready-bound` (slow, −20 °C, 10
samples: wake 331.8–453.1 µs, VOUT at READY within 0.0102 mV) and `make crossings` (every row
met at the corners in between) with the start-up cell's MR8 one step shorter than now (design
notes, integration 47 and 50, startup 13); `make review-runs` on this design (VOUT drifts
0.07 mV with CLK stopped after READY; design notes, integration 53), its planted core-off case
with MR8 one step shorter (neither VROK nor READY rises). `make duty-record` (tt, nominal and 20 samples, 2026-12-27 14:51 to 15:09, on this
design) gives the offset at CLK duty 49.95 % and 50.05 % from the run at 50 % and the held
phase within ±0.132 µV of the offset simulated at those duties.

## 6. Power

The macro draws 18.2 µA from AVDD while reading at tt, of which the start-up cell takes
0.68 µA (`brownout` bench, the CI run of 2026-12-27 13:41; 0.57–0.83 µA over the corners). From PD falling to READY a
reading takes 10.5 nC and 31.6 nJ from AVDD at tt. In power-down the AVDD current is at most
3.9 nA at tt and 7.3 nA at fast, 85 °C, worst of the four ways power-down is entered
(supply ramp with DVDD absent, PD high with DVDD up, DVDD lost during a reading, and DVDD
returning with PD high). The DVDD pin draws 0.68 nA in power-down at tt (45.7 nA
at fast). The sequencer's own flip-flops are not in that figure. No junction is forward-biased
at these mode changes: the lowest n-type node stays at −0.244 V or above, no PMOS drain or
source rises more than 0.255 V above its well, and no HBT junction sees more than 0.70 V
(`pd` and `startup` benches, the CI run of 2026-12-27 13:41).

## 7. ADC interface

VOUT drives a sampling ADC with a 2 pF capacitor. When the capacitor is connected, its charge
returns through the filter's first resistor. VOUT is back within 0.8 mV after 263 µs at
tt and 417 µs at slow, worst of a capacitor reset to 0 V and to AVDD at 2.7 and 3.6 V
(`adc_sample` bench, the CI run of 2026-12-27 13:41; 10 mismatch samples at slow, 3.6 V: 416.9–419.6 µs), so an ADC that
connects at READY must track for 450 µs. An ADC that keeps its capacitor on VOUT from PD falling
needs no track time of its own: the `macro` bench wakes the macro with the 2 pF attached, and
VOUT is settled at READY. A leakage of 100 pA at the ADC input moves VOUT by up to 1.05 mV at
slow.

## 8. Noise

ngspice has no periodic noise analysis, so the noise is an estimate from .noise with the chopper
held in one phase. The devices inside the choppers count with their white density times π²/8,
and every other device counts as .noise gives it. The estimate is 87.6 µV rms from 0.1 to 10 Hz
at tt, of which 87.3 µV comes from the bandgap core. The held-phase total is 135.2 µV
rms, and a single reading (10 Hz–100 kHz) sees 302.9 µV rms (`noise` bench, the CI run of 2026-12-27 13:41). At the
slope of 16 mV/°C a single reading's noise is 0.019 °C rms at tt (0.016 and 0.022 °C at slow and
fast), about 0.057 (0.067 at fast) °C at 3σ. Averaging N readings lowers the white part by √N, and the
0.1–10 Hz part, set by the core's flicker noise, by less.

![noise](noise.png)

## 9. Accuracy before and after calibration

The untrimmed error at 25 °C lies within ±0.76 °C at the three corners, but the mismatch
run spreads it to −13.0…+15.5 °C at 3σ, mostly from the core's VR. A one-point calibration removes
it by trimming the PTAT term at one temperature. The table gives the error that the trim leaves
and the linearity in 0.1 °C steps, from the model (`benches/model_records.py`, the script that
`make model-records` runs, run on the model runs of 2026-12-26 04:33–04:39 with 40 mismatch
draws of the blocks at tt). The make target itself was not run, and the records were not made
again for this design: they come before the start-up cell's redraw, the core's bias change
(design notes, bgr_core 18), the filter's new first section and the model's core by its
equations (design notes, Model 5). The chain's transfer at the three corners moved by at most
0.010 mV/°C in slope and 0.002 °C in linearity over 25–45 °C since then (CI runs of 2026-12-26
10:09 and 2026-12-27 13:41).

| record | tt | slow | fast |
|---|---|---|---|
| linearity in 0.1 °C steps, 25–45 °C | 0.0197 °C | 0.0194 °C | 0.0204 °C |
| linearity in 0.1 °C steps, −20…85 °C | 0.62 °C | 0.62 °C | 1.12 °C |
| trim factor of the PTAT term at 25 °C | 1.00155 | 1.0037 | 1.0028 |
| error left after the trim, 25–45 °C | 0.041 °C | 0.040 °C | 0.037 °C |
| error left after the trim, −20…85 °C | 1.04 °C | 1.04 °C | 1.30 °C |

Over the 40 mismatch draws the trim spans σ 2.0 % and leaves up to 0.48 °C over 25–45 °C on the
worst draw, so a part with mismatch needs more than the one-point PTAT trim to reach ±0.1 °C
absolute. The slope itself varies by σ 1.8 %. The trim circuit is not built in the macro.

## 10. Layout

The chopper amplifier is drawn in Magic by `layout/chopamp.tcl` in an area of 56 727 µm² (LVS
clean against its schematic, zero DRC errors in the kit's deck; `signoff run` of chopamp.toml in
the CI run of 2026-12-27 13:41). Its residual offset on the extracted layout alone, with the core's equivalents taken at
each corner's own temperature and supply, is 1.20, 3.93 and −4.06 µV at tt, slow and fast. The input pair is common
centroid over two rows, Rc and Rd are interdigitated rhigh units with dummies, and every routing
track has a VSS shield beside it. The chopped nodes take the tracks nearest their row, so that
the switches' gate stubs run beside their inputs' stubs for a few µm only. The compensation
capacitor's route to S2 is matched by a 5 × 5 µm capacitor from S1 to VAMP (about 0.6 % of the
compensation capacitor) on the same route, so that the output chopper sees equal wiring loads on
both sides. The clamps MNCL1 and MNCL2 (S1, S2 to VSS on ENB) and MPCL1 and MPCL2 (T1, T2 to
AVDD on EN) are drawn as mirrored twins beside the devices they hold. The other blocks are not
drawn yet.

![chopamp layout](chopamp_layout.png)

## 11. Sequencer implementation

The sequencer (`rtl/dapple_seq.sv`) is synthesised, placed and routed by the kit's stock
OpenROAD flow (`flow/`), with 0.313 ns of slack at the slow corner and 0.102 ns at
the fast one under a 5 % derate, and 0 routing, antenna or placement violations (`flow`
bench, the CI run of 2026-12-27 13:41). A fall of VROK clears its synchroniser, count and done
flag asynchronously, so that READY returns only after a fresh count.
