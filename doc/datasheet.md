# dapple-therm: temperature-to-voltage macro, IHP SG13G2

## 1. Description

dapple-therm is a hard macro that turns the die temperature into a voltage for the ADC of a
wearable health patch. Its output is 1.20 V at 25 °C and rises 16 mV/°C, linear to ±0.1 °C over
25–45 °C. A bandgap core and a sense junction that carries the core's PTAT current feed a chopped
scaling amplifier, whose output passes a two-section RC ripple filter to VOUT. The macro is
powered down between readings and woken once a second. A sequencer on the patch's 1.2 V domain
runs the wake-up from CLK and raises READY once VOUT has settled, 565–575 µs after PD falls.

Every figure below names its run and its source. The chopper amplifier is drawn and simulated
from its extracted layout (Magic, capacitance only). The other blocks are simulated from their
schematics with estimated wire loads. The records in section 9 come from the Python model
(`model/dapple_model.py`), whose parameters come from block simulations at each corner and
which agrees with the whole chain within 0.042, 0.036 and 0.099 mV at tt, slow and
fast over −20…85 °C (`model` bench, CI run of 2026-12-26 10:09). The block diagram shows the
two supply domains and the signal path.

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
three corners (`transfer` bench, CI run of 2026-12-26 10:09, chopamp extracted, other blocks
from their schematics).
The deviation rises outside the band to about 1 °C at −20 °C, and at fast, 85 °C, where the
core's amplifier nears the edge of its headroom.

![transfer and deviation](transfer.png)

## 4. Electrical characteristics

The table gives each figure at the three corners of the sign-off: tt (3.0 V, 25 °C), slow (ss,
2.7 V, −20 °C, slow passives) and fast (ff, 3.6 V, 85 °C, fast passives). Rows marked "both
ends" were run at −20 °C and at 85 °C at each corner, and the worse is given. All figures come
from the CI run of 2026-12-26 10:09 (`signoff run` of the macro's configuration on a clean clone), with
the chopper amplifier extracted and the other blocks from their schematics.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| slope | least squares, 25–45 °C | 15.963 | 15.933 | 15.953 | 15.2–16.8 mV/°C |
| linearity | deviation from the line, 25–45 °C | 0.020 | 0.019 | 0.021 | ≤ 0.1 °C |
| linearity, full range | deviation from the line, −20…85 °C | 0.59 | 0.58 | 1.04 | ≤ 1.2 °C (goal) |
| error at 25 °C | untrimmed, as a temperature | −0.31 | −0.74 | −0.57 | ±3 °C (goal) |
| residual offset | input-referred, worse CLK duty limit | 4.4 | 7.6 | 0.8 | ±50 µV |
| noise | VOUT, 0.1–10 Hz, estimate (section 8) | 87.3 | 80.6 | 97.0 | ≤ 160 µV rms |
| wake-up time | PD falling to VOUT within 0.8 mV of final, both ends | 107.5 | 104.5 | 88.5 | ≤ 1000 µs |
| VOUT at READY | against its final value, both ends | 0.00004 | 0.00041 | 0.00026 | ≤ 0.8 mV |
| start-up | VR within 1 % of its value, both ends | 86.7 | 89.8 | 70.7 | ≤ 300 µs |
| core loop phase margin | both ends | 68.7 | 71.4 | 65.5 | ≥ 60° |
| amplifier loop phase margin | loaded by the filter and ADC, both ends | 89.5 | 89.7 | 89.2 | ≥ 60° |
| ADC track time | section 7 | 271 | 427 | 169 | ≤ 450 µs |
| supply rejection | AVDD to VOUT, 1 kHz | 64.0 | 60.3 | 46.4 | ≥ 40 dB (goal) |
| active current | AVDD, reading | 18.7 | | | ≤ 40 µA |
| power-down current | AVDD, worst of four ways in | 0.61 | 0.20 | 2.6 | ≤ 50 nA |
| brown-out trip | AVDD above which VROK may be high, both ends and 25 °C | 1.68–2.10 | 1.82–2.24 | 1.53–1.95 | 1.3–2.5 V |

The fixed-seed mismatch runs at tt give the following spread.

| parameter | samples | range | limit |
|---|---|---|---|
| slope | 20 | 15.44–16.39 mV/°C | 15.2–16.8 mV/°C |
| linearity | 20 | at most 0.021 °C | ≤ 0.1 °C |
| residual offset | 20 | −11.3…+19.8 µV (mean ± 3σ −26.3…+32.4 µV) | ±50 µV |
| wake-up time | 10 | 100.4–323.9 µs | ≤ 1000 µs |
| VOUT at READY | 10 | at most 0.0074 mV | ≤ 0.8 mV |
| error at 25 °C | 20 | mean ± 3σ −10.7…+12.5 °C | ±3 °C (goal, missed) |

## 5. Operating sequence

PD must be held high while DVDD ramps, because the sequencer has no power-on reset of its own. A
reading starts when PD falls. The sequencer releases the analog bias at the second CLK edge and
precharges the ripple filter while the bandgap starts. It counts CLK cycles once VROK reports the
core started, starts the chopper at count 10 and raises READY at count 52, 42 cycles later. READY
then rises 575 µs after PD falls, or 565 µs at fast, 85 °C, where the core starts a cycle sooner. READY falls at once when
PD rises or the bandgap leaves its started window, and a new count starts when it returns. The wake-up
below is the tt run at 25 °C (`macro` bench, CI run of 2026-12-26 10:09).

![wake-up](wake.png)

CLK must run from PD falling until the ADC has sampled VOUT. Without CLK the macro stays powered
down. If CLK stops after READY, the chopper stops in one phase and VOUT moves by up to (1 + G)
times the amplifier's held-phase offset. For the same reason CLK's duty must stay within
50 % ± 0.05 %, because the chopper passes (2D − 1) times the offset to the output.

READY also falls when AVDD dips. The start-up cell holds VROK low while AVDD is below its
brown-out trip, 1.93 V at tt and 25 °C and 1.53 to 2.24 V over the three corners from −20 to
85 °C (`brownout` bench, CI run of 2026-12-26 10:09, schematic). In a run at tt with
AVDD dipping to 1.2 V for 30 µs after READY (`make review-runs` of 2026-12-26 11:17, chopamp
extracted, other blocks from their schematics), READY fell 3.5 µs after AVDD left its level and
rose again 574.7 µs after the dip, with VOUT 0.011 µV from its final value. In the same runs, CLK
stopped after READY moved VOUT by 0.08 mV, and with the core held off READY never rose. A dip that stays above
the trip point is not reported.

The worst part at the slowest filter was checked outside CI (`make ready-bound` of 2026-12-26
11:17, 10 mismatch samples at slow and −20 °C). Nine samples settled within 110.7–413.5 µs, so
READY at 575 µs leaves a margin of 1.39 over the slowest. The tenth stopped on a simulator
time-step failure during the supply ramp and gave no figure.

## 6. Power

The macro draws 18.7 µA from AVDD while reading at tt, of which the start-up cell's brown-out
sense takes about 0.7 µA. From PD falling to READY a reading takes 10.7 nC and 32.2 nJ from AVDD
at tt (17.7 nJ at slow, −20 °C). In power-down the AVDD current is at most 0.61 nA at tt and
2.6 nA at fast, 85 °C, worst of the four ways power-down
is entered (supply ramp with DVDD absent, PD high with DVDD up, DVDD lost during a reading, and
DVDD returning with PD high). The DVDD pin draws 0.68 nA in power-down at tt (45.7 nA at
fast). The sequencer's own flip-flops are not in that figure.

## 7. ADC interface

VOUT drives a sampling ADC with a 2 pF capacitor. When the capacitor is connected, its charge
returns through the filter's first resistor. VOUT is back within 0.8 mV after 271 µs at tt and
427 µs at slow, worst of a capacitor reset to 0 V and to AVDD (`adc_sample` bench), so the ADC
must track for 450 µs. A leakage of 100 pA at the ADC input moves VOUT by up to 1.05 mV at slow.

## 8. Noise

ngspice has no periodic noise analysis, so the noise is an estimate from .noise with the chopper
held in one phase. The devices inside the choppers count with their white density times π²/8,
and every other device counts as .noise gives it. The estimate is 87.3 µV rms from 0.1 to 10 Hz at
tt, of which 87.1 µV comes from the bandgap core. The held-phase total
is 135.0 µV rms, and a single reading (10 Hz–100 kHz) sees 298.4 µV rms (`noise` bench, CI run of
2026-12-26 10:09).

![noise](noise.png)

## 9. Accuracy before and after calibration

The untrimmed error at 25 °C lies within ±0.74 °C at the three corners, but the mismatch run
spreads it to −10.7…+12.5 °C at 3σ, mostly from the core's VR. A one-point calibration removes it by
trimming the PTAT term at one temperature. The table gives the error that the trim leaves and
the linearity in 0.1 °C steps, from the model (`benches/model_records.py`, the script that
`make model-records` runs, run on the model runs of 2026-12-26 04:33–04:39 with 40 mismatch draws
of the blocks at tt). The make target itself was not run. These records were made before the
start-up cell's brown-out sense and the amplifier's compensation change, so the model's amplifier
part is the older one. Neither change moves the transfer by more than 0.01 °C at the three corners
(CI runs of 2026-12-26 05:52 and 10:09).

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

The chopper amplifier is drawn in Magic by `layout/chopamp.tcl` in an area of 56466 µm² (LVS
clean against its schematic, zero DRC errors in the kit's deck). The input pair is common
centroid over two rows, Rc and Rd are interdigitated rhigh units with dummies, and every routing
track has a VSS shield beside it. The chopped nodes take the tracks nearest their row, so that
the switches' gate stubs run beside their inputs' stubs for a few µm only. The compensation
capacitor's route to S2 is matched by a 5 × 5 µm capacitor from S1 to VAMP (about 0.6 % of the
compensation capacitor) on the same route, so that the output chopper sees equal wiring loads on
both sides. The other blocks are not drawn yet.

![chopamp layout](chopamp_layout.png)

## 11. Sequencer implementation

The sequencer (`rtl/dapple_seq.sv`) is synthesised, placed and routed by the kit's stock
OpenROAD flow (`flow/`): 62 logic cells on a 60 µm core, with 0.310 ns of slack at the slow
corner and 0.100 ns at the fast one under a 5 % derate, and 0 routing, antenna or
placement violations (`flow` bench, CI run of 2026-12-26 10:09).
