v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bgr_core.sch: bandgap core, sense junction, beta divider, bias
============================================================} 0 -1800 0 0 0.3 0.3 {}
T {Kuijk bandgap core with VR = 1.023 V at tt, sense junction VS, divider VP = 29/44 VR and bias output IB. SU is the bias line pulled by startup.} 0 -1640 0 0 0.3 0.3 {}
T {VRA: amplifier output at follower M8 and Miller cap CC. The level above joins it to VR, and the loop bench breaks the loop between the two.} 0 -1600 0 0 0.3 0.3 {}
T {How G and beta were set: R1 was chosen for the flattest VR at tt. G = Rc/Rd in chopamp then follows from the simulated VS slope (-1.28 mV/K at the 8-unit QS with Rd = 6 units) for 16 mV/C. Last, beta = (1.20 V + G VS) / ((1 + G) VR) at 25 C, with VS taken at the new tap because the Rd current moves VS.} 0 -1560 0 0 0.3 0.3 {}
T {Tap move: RD1 sits at VSS, and VP is the junction above unit K = 29 of N = 44 (beta = K/N). To move it k units, move the foot of the VP wire k junctions up or down the chain, delete the DV label found there and label the junction it left DV_K with the old K.} 0 -1520 0 0 0.3 0.3 {}
T {Core} 300 -1160 0 0 0.25 0.25 {}
T {RA1..RA5: R of the Q1 branch, 218k in 5 equal rhigh units of 2u x 62.9u (43.7k), about 1.8 uA at 25 C} 300 -1090 0 0 0.15 0.15 {}
T {RB1..RB5: R of the Q2 branch, same units as RA for matching} 1600 -1090 0 0 0.15 0.15 {}
T {R1: dVbe over the core current, 30.6k, 4u wide for flicker.
R/R1 = 7.15 was set by the tt sweep for the flattest VR
over -20..85 C (0.34 mV).} 1160 -450 0 0 0.15 0.15 {}
T {Q1: eight unit npn13G2 at NA, each at I/8. They are separate instances because the kit draws its 10 % emitter-area spread per instance,
and the units then average it. Every npn here has selft=0 because self-heating at 2 uA is far below a millikelvin and the model's thermal node
stalled transients at -20 C.} 60 -100 0 0 0.15 0.15 {}
T {Q2: eight npn13G2 of eight emitters each at NC, 8 times Q1 for dVbe = VT ln8 at equal branch currents.
The kit draws one area factor per instance whatever Nx, so Q2's simulated spread is that of eight units} 1320 40 0 0 0.15 0.15 {}
T {Amplifier and follower} 2600 -1300 0 0 0.25 0.25 {}
T {M5: tail, 4 bias units (W=8u vs MB3 2u), about 0.9 uA at 25 C. L is 10u for mirror accuracy.} 2600 -1240 0 0 0.15 0.15 {}
T {M1: input, gate at NB. The 3840 um2 area is set by 1/f noise (1.4 uV at 85 C) and offset, and W/L=60 puts it in weak inversion for gm and low flicker. The well is at the source TL to avoid supply coupling into NA and NB.} 2600 -1215 0 0 0.15 0.15 {}
T {M2: input, gate at NA, matched to M1} 2600 -1190 0 0 0.15 0.15 {}
T {M3A: mirror diode, upper half of a 2 x 40u stack. The total L=80u gives a low gm3/gm1 for 1/f noise and offset. W=16u keeps Vgs low enough at that length for the pair drain headroom at fast 85 C.} 2600 -1165 0 0 0.15 0.15 {}
T {M3B: mirror diode, lower half of the stack} 2600 -1140 0 0 0.15 0.15 {}
T {M4A: mirror output, matched to M3A} 2600 -1115 0 0 0.15 0.15 {}
T {M4B: mirror output, matched to M3B} 2600 -1090 0 0 0.15 0.15 {}
T {MCL: start-up clamp, holding X at most one Vgs above D1. CC kicks X up as VR rises, and MCL dumps that charge into the slow mirror node D1. It is off in operation.} 2600 -1065 0 0 0.15 0.15 {}
T {M6: second stage. At X = D1 (equal inputs) it sinks 1/1.36 of M7's current, since M7 wins up to M6 = 12.2u at every corner. At 8u X sat 82 mV above D1 and left M2 only 0.135 V at fast 85 C, and the low first-stage gain there let the bias move VR. The shorter L keeps X light.} 2600 -1040 0 0 0.15 0.15 {}
T {M7: second stage load, 6 units (1.5 x tail). With equal inputs (dead core, or a start at low input common mode) VR is driven up, at a cost of 42-58 mV on X and 14-55 uV systematic input offset.} 2600 -1015 0 0 0.15 0.15 {}
T {M8: output follower, wide for low Vgs and low output impedance, supplies the whole VR load} 2600 -990 0 0 0.15 0.15 {}
T {CC: Miller capacitor X to VRA (VR in the macro), 4.7 pF, bottom plate on VRA. It gives a main-loop UGF of 26-64 kHz and PM above 65 deg with the slow load-mirror doublet.} 2600 -965 0 0 0.15 0.15 {}
T {CG: 2.4 pF at the follower gate. It keeps the local CC-M6-M8 loop crossover well below the follower pole and slows the first rise of G8 at start-up to limit VR overshoot.} 2600 -940 0 0 0.15 0.15 {}
T {MS2: EN low holds the follower gate at VSS} 2600 -915 0 0 0.15 0.15 {}
T {Sense junction} 4100 -1060 0 0 0.25 0.25 {}
T {MS3: EN low pulls VR and through the strings VP and VS to VSS} 4100 -1000 0 0 0.15 0.15 {}
T {RS1..RS5: equal to R, so QS runs at the core current} 4100 -975 0 0 0.15 0.15 {}
T {QS: sense junction, eight units like Q1, fed the core current through RS = R} 4100 -950 0 0 0.15 0.15 {}
T {Beta divider} 5700 1240 0 0 0.25 0.25 {}
T {RD1..RD44: beta divider, 1.1 Mohm in 44 equal rhigh units of about 25 kohm (2u wide for flicker).
VP is the top of unit 29. Beta = 29/44 = 0.659 with G = 12.5 puts VOUT at 1.20 V at 25 C (transfer bench).
Moving the VP tap one unit steps beta by about 0.023.} 5700 1300 0 0 0.15 0.15 {}
T {Bias generator} 3700 420 0 0 0.25 0.25 {}
T {MS1: EN low pulls SU to AVDD, which turns off the bias generator, the mirrors and IB} 3700 480 0 0 0.15 0.15 {}
T {MB3: bias diode, one unit. SU is the bias line the start-up pulls.} 3700 505 0 0 0.15 0.15 {}
T {MB4: mirror of MB3 into MB1} 3700 530 0 0 0.15 0.15 {}
T {MB1: unit NMOS, weak inversion at W/L = 5} 3700 555 0 0 0.15 0.15 {}
T {MB2: eight units for n VT ln8 across RG. Its drain follows AVDD, so L is 10u: at 2u its output conductance moved the bias by 2.8 %/V, and through M7 and X moved VR by 0.36 mV/V at fast 85 C.} 3700 580 0 0 0.15 0.15 {}
T {MIB: IB output, 4 bias units, about 0.9 uA at 25 C. L is 10u for output resistance, and it stays in saturation down to 0.6 V across it.} 3700 605 0 0 0.15 0.15 {}
T {RG1..RG6: bias resistor, 262k in 6 units like those of R, setting about 0.22 uA at 25 C} 3700 630 0 0 0.15 0.15 {}
C {iopin.sym} 2600 -860 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 2600 -90 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -1420 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -1390 0 0 {name=p4 lab=ENB}
C {iopin.sym} 2640 300 0 1 {name=p5 lab=SU}
C {opin.sym} 4020 -400 0 0 {name=p10 lab=VRA}
C {iopin.sym} 4100 -700 0 1 {name=p6 lab=VR}
C {opin.sym} 7160 560 0 0 {name=p7 lab=VP}
C {opin.sym} 5600 -60 0 0 {name=p8 lab=VS}
C {opin.sym} 3700 300 0 0 {name=p9 lab=IB}
C {sg13g2_pr/rhigh.sym} 400 -940 0 0 {name=RA1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 -860 0 0 {name=RA2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 -780 0 0 {name=RA3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 -700 0 0 {name=RA4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -940 0 0 {name=RB1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -860 0 0 {name=RB2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -780 0 0 {name=RB3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -700 0 0 {name=RB4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -380 0 0 {name=R1 w=4.000e-6 l=89.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4600 -640 0 0 {name=RS1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4600 -560 0 0 {name=RS2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4600 -480 0 0 {name=RS3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4600 -400 0 0 {name=RS4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 1080 0 0 {name=RD1 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 1000 0 0 {name=RD2 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 920 0 0 {name=RD3 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 840 0 0 {name=RD4 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 760 0 0 {name=RD5 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 680 0 0 {name=RD6 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 600 0 0 {name=RD7 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 520 0 0 {name=RD8 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 440 0 0 {name=RD9 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 360 0 0 {name=RD10 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 280 0 0 {name=RD11 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 200 0 0 {name=RD12 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 120 0 0 {name=RD13 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 40 0 0 {name=RD14 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -40 0 0 {name=RD15 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -120 0 0 {name=RD16 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -200 0 0 {name=RD17 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -280 0 0 {name=RD18 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -360 0 0 {name=RD19 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -440 0 0 {name=RD20 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -520 0 0 {name=RD21 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5800 -600 0 0 {name=RD22 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 1080 0 0 {name=RD23 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 1000 0 0 {name=RD24 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 920 0 0 {name=RD25 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 840 0 0 {name=RD26 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 760 0 0 {name=RD27 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 680 0 0 {name=RD28 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 600 0 0 {name=RD29 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 520 0 0 {name=RD30 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 440 0 0 {name=RD31 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 360 0 0 {name=RD32 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 280 0 0 {name=RD33 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 200 0 0 {name=RD34 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 120 0 0 {name=RD35 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 40 0 0 {name=RD36 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -40 0 0 {name=RD37 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -120 0 0 {name=RD38 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -200 0 0 {name=RD39 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -280 0 0 {name=RD40 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -360 0 0 {name=RD41 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -440 0 0 {name=RD42 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -520 0 0 {name=RD43 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6480 -600 0 0 {name=RD44 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -550 0 0 {name=M1 l=8u w=480u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -550 0 0 {name=M2 l=8u w=480u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -280 0 1 {name=M3A l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -180 0 1 {name=M3B l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -280 0 0 {name=M4A l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -180 0 0 {name=M4B l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -330 0 0 {name=MCL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -230 0 0 {name=M6 l=20u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -770 0 0 {name=M5 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -770 0 0 {name=M7 l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 190 0 0 {name=MIB l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -520 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3680 -400 3 0 {name=CC model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3640 -250 0 0 {name=CG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 190 0 1 {name=MB3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 190 0 0 {name=MB4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=MB1 l=10u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 400 0 1 {name=MB2 l=10u w=50u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3020 490 0 0 {name=RG1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3020 570 0 0 {name=RG2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3020 650 0 0 {name=RG3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3020 730 0 0 {name=RG4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3020 810 0 0 {name=RG5 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3020 890 0 0 {name=RG6 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 190 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -250 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -600 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 240 -200 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 380 -200 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 -200 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 940 -200 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1540 -200 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1680 -200 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1820 -200 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1960 -200 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 2100 -200 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 2240 -200 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 2380 -200 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=QS_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 4640 0 0 0 {name=QS_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 4780 0 0 0 {name=QS_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 4920 0 0 0 {name=QS_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 5060 0 0 0 {name=QS_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 5200 0 0 0 {name=QS_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 5340 0 0 0 {name=QS_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 5480 0 0 0 {name=QS_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rhigh.sym} 400 -620 0 0 {name=RA5 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 -620 0 0 {name=RB5 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4600 -320 0 0 {name=RS5 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 400 -900 0 0 {name=l1 sig_type=std_logic lab=RA_1}
C {lab_wire.sym} 400 -820 0 0 {name=l2 sig_type=std_logic lab=RA_2}
C {lab_wire.sym} 400 -740 0 0 {name=l3 sig_type=std_logic lab=RA_3}
C {lab_wire.sym} 400 -660 0 0 {name=l4 sig_type=std_logic lab=RA_4}
C {lab_wire.sym} 1700 -900 0 0 {name=l5 sig_type=std_logic lab=RB_1}
C {lab_wire.sym} 1700 -820 0 0 {name=l6 sig_type=std_logic lab=RB_2}
C {lab_wire.sym} 1700 -740 0 0 {name=l7 sig_type=std_logic lab=RB_3}
C {lab_wire.sym} 1700 -660 0 0 {name=l8 sig_type=std_logic lab=RB_4}
C {lab_pin.sym} 300 -1000 0 0 {name=l9 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1140 -140 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 -360 3 0 {name=l11 sig_type=std_logic lab=NA}
C {lab_wire.sym} 1700 -430 3 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2480 1160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1700 -300 3 0 {name=l14 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2880 -770 0 0 {name=l15 sig_type=std_logic lab=SU}
C {lab_wire.sym} 2820 -680 0 0 {name=l16 sig_type=std_logic lab=TL}
C {lab_wire.sym} 2720 -360 3 0 {name=l17 sig_type=std_logic lab=D1}
C {lab_wire.sym} 2720 -230 3 0 {name=l18 sig_type=std_logic lab=D1M}
C {lab_wire.sym} 3120 -230 3 0 {name=l19 sig_type=std_logic lab=XM}
C {lab_pin.sym} 2880 -330 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3300 -400 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 3480 -770 0 0 {name=l22 sig_type=std_logic lab=SU}
C {lab_wire.sym} 3520 -600 3 0 {name=l23 sig_type=std_logic lab=G8}
C {lab_pin.sym} 3760 -250 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3820 -520 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 -600 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4300 -520 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4600 -600 0 0 {name=l28 sig_type=std_logic lab=RS_1}
C {lab_wire.sym} 4600 -520 0 0 {name=l29 sig_type=std_logic lab=RS_2}
C {lab_wire.sym} 4600 -440 0 0 {name=l30 sig_type=std_logic lab=RS_3}
C {lab_wire.sym} 4600 -360 0 0 {name=l31 sig_type=std_logic lab=RS_4}
C {lab_wire.sym} 4600 -180 3 0 {name=l32 sig_type=std_logic lab=VS}
C {lab_pin.sym} 5540 60 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5800 1140 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5800 1040 0 0 {name=l35 sig_type=std_logic lab=DV_1}
C {lab_wire.sym} 5800 960 0 0 {name=l36 sig_type=std_logic lab=DV_2}
C {lab_wire.sym} 5800 880 0 0 {name=l37 sig_type=std_logic lab=DV_3}
C {lab_wire.sym} 5800 800 0 0 {name=l38 sig_type=std_logic lab=DV_4}
C {lab_wire.sym} 5800 720 0 0 {name=l39 sig_type=std_logic lab=DV_5}
C {lab_wire.sym} 5800 640 0 0 {name=l40 sig_type=std_logic lab=DV_6}
C {lab_wire.sym} 5800 560 0 0 {name=l41 sig_type=std_logic lab=DV_7}
C {lab_wire.sym} 5800 480 0 0 {name=l42 sig_type=std_logic lab=DV_8}
C {lab_wire.sym} 5800 400 0 0 {name=l43 sig_type=std_logic lab=DV_9}
C {lab_wire.sym} 5800 320 0 0 {name=l44 sig_type=std_logic lab=DV_10}
C {lab_wire.sym} 5800 240 0 0 {name=l45 sig_type=std_logic lab=DV_11}
C {lab_wire.sym} 5800 160 0 0 {name=l46 sig_type=std_logic lab=DV_12}
C {lab_wire.sym} 5800 80 0 0 {name=l47 sig_type=std_logic lab=DV_13}
C {lab_wire.sym} 5800 0 0 0 {name=l48 sig_type=std_logic lab=DV_14}
C {lab_wire.sym} 5800 -80 0 0 {name=l49 sig_type=std_logic lab=DV_15}
C {lab_wire.sym} 5800 -160 0 0 {name=l50 sig_type=std_logic lab=DV_16}
C {lab_wire.sym} 5800 -240 0 0 {name=l51 sig_type=std_logic lab=DV_17}
C {lab_wire.sym} 5800 -320 0 0 {name=l52 sig_type=std_logic lab=DV_18}
C {lab_wire.sym} 5800 -400 0 0 {name=l53 sig_type=std_logic lab=DV_19}
C {lab_wire.sym} 5800 -480 0 0 {name=l54 sig_type=std_logic lab=DV_20}
C {lab_wire.sym} 5800 -560 0 0 {name=l55 sig_type=std_logic lab=DV_21}
C {lab_wire.sym} 6400 240 3 0 {name=l56 sig_type=std_logic lab=DV_22}
C {lab_wire.sym} 6480 1040 0 0 {name=l57 sig_type=std_logic lab=DV_23}
C {lab_wire.sym} 6480 960 0 0 {name=l58 sig_type=std_logic lab=DV_24}
C {lab_wire.sym} 6480 880 0 0 {name=l59 sig_type=std_logic lab=DV_25}
C {lab_wire.sym} 6480 800 0 0 {name=l60 sig_type=std_logic lab=DV_26}
C {lab_wire.sym} 6480 720 0 0 {name=l61 sig_type=std_logic lab=DV_27}
C {lab_wire.sym} 6480 640 0 0 {name=l62 sig_type=std_logic lab=DV_28}
C {lab_wire.sym} 6480 480 0 0 {name=l63 sig_type=std_logic lab=DV_30}
C {lab_wire.sym} 6480 400 0 0 {name=l64 sig_type=std_logic lab=DV_31}
C {lab_wire.sym} 6480 320 0 0 {name=l65 sig_type=std_logic lab=DV_32}
C {lab_wire.sym} 6480 240 0 0 {name=l66 sig_type=std_logic lab=DV_33}
C {lab_wire.sym} 6480 160 0 0 {name=l67 sig_type=std_logic lab=DV_34}
C {lab_wire.sym} 6480 80 0 0 {name=l68 sig_type=std_logic lab=DV_35}
C {lab_wire.sym} 6480 0 0 0 {name=l69 sig_type=std_logic lab=DV_36}
C {lab_wire.sym} 6480 -80 0 0 {name=l70 sig_type=std_logic lab=DV_37}
C {lab_wire.sym} 6480 -160 0 0 {name=l71 sig_type=std_logic lab=DV_38}
C {lab_wire.sym} 6480 -240 0 0 {name=l72 sig_type=std_logic lab=DV_39}
C {lab_wire.sym} 6480 -320 0 0 {name=l73 sig_type=std_logic lab=DV_40}
C {lab_wire.sym} 6480 -400 0 0 {name=l74 sig_type=std_logic lab=DV_41}
C {lab_wire.sym} 6480 -480 0 0 {name=l75 sig_type=std_logic lab=DV_42}
C {lab_wire.sym} 6480 -560 0 0 {name=l76 sig_type=std_logic lab=DV_43}
C {lab_pin.sym} 2700 100 0 0 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2780 190 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3540 190 0 0 {name=l79 sig_type=std_logic lab=SU}
C {lab_wire.sym} 3320 260 3 0 {name=l80 sig_type=std_logic lab=NBG}
C {lab_pin.sym} 3020 400 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3020 445 3 0 {name=l82 sig_type=std_logic lab=RGS_0}
C {lab_wire.sym} 3020 530 3 0 {name=l83 sig_type=std_logic lab=RGS_1}
C {lab_wire.sym} 3020 610 3 0 {name=l84 sig_type=std_logic lab=RGS_2}
C {lab_wire.sym} 3020 690 3 0 {name=l85 sig_type=std_logic lab=RGS_3}
C {lab_wire.sym} 3020 770 3 0 {name=l86 sig_type=std_logic lab=RGS_4}
C {lab_wire.sym} 3020 850 3 0 {name=l87 sig_type=std_logic lab=RGS_5}
C {lab_pin.sym} 2700 980 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 400 -1000 400 -970 {}
N 400 -910 400 -890 {}
N 400 -830 400 -810 {}
N 400 -750 400 -730 {}
N 400 -670 400 -650 {}
N 1700 -1000 1700 -970 {}
N 1700 -910 1700 -890 {}
N 1700 -830 1700 -810 {}
N 1700 -750 1700 -730 {}
N 1700 -670 1700 -650 {}
N 300 -1000 400 -1000 {}
N 400 -1000 1700 -1000 {}
N 80 -200 60 -200 {}
N 60 -200 60 -260 {}
N 120 -230 120 -260 {}
N 120 -170 120 -140 {}
N 120 -200 160 -200 {}
N 160 -200 160 -140 {}
N 220 -200 200 -200 {}
N 200 -200 200 -260 {}
N 260 -230 260 -260 {}
N 260 -170 260 -140 {}
N 260 -200 300 -200 {}
N 300 -200 300 -140 {}
N 360 -200 340 -200 {}
N 340 -200 340 -260 {}
N 400 -230 400 -260 {}
N 400 -170 400 -140 {}
N 400 -200 440 -200 {}
N 440 -200 440 -140 {}
N 500 -200 480 -200 {}
N 480 -200 480 -260 {}
N 540 -230 540 -260 {}
N 540 -170 540 -140 {}
N 540 -200 580 -200 {}
N 580 -200 580 -140 {}
N 640 -200 620 -200 {}
N 620 -200 620 -260 {}
N 680 -230 680 -260 {}
N 680 -170 680 -140 {}
N 680 -200 720 -200 {}
N 720 -200 720 -140 {}
N 780 -200 760 -200 {}
N 760 -200 760 -260 {}
N 820 -230 820 -260 {}
N 820 -170 820 -140 {}
N 820 -200 860 -200 {}
N 860 -200 860 -140 {}
N 920 -200 900 -200 {}
N 900 -200 900 -260 {}
N 960 -230 960 -260 {}
N 960 -170 960 -140 {}
N 960 -200 1000 -200 {}
N 1000 -200 1000 -140 {}
N 1060 -200 1040 -200 {}
N 1040 -200 1040 -260 {}
N 1100 -230 1100 -260 {}
N 1100 -170 1100 -140 {}
N 1100 -200 1140 -200 {}
N 1140 -200 1140 -140 {}
N 60 -260 120 -260 {}
N 120 -260 200 -260 {}
N 200 -260 260 -260 {}
N 260 -260 340 -260 {}
N 340 -260 400 -260 {}
N 400 -260 480 -260 {}
N 480 -260 540 -260 {}
N 540 -260 620 -260 {}
N 620 -260 680 -260 {}
N 680 -260 760 -260 {}
N 760 -260 820 -260 {}
N 820 -260 900 -260 {}
N 900 -260 960 -260 {}
N 960 -260 1040 -260 {}
N 1040 -260 1100 -260 {}
N 120 -140 160 -140 {}
N 160 -140 260 -140 {}
N 260 -140 300 -140 {}
N 300 -140 400 -140 {}
N 400 -140 440 -140 {}
N 440 -140 540 -140 {}
N 540 -140 580 -140 {}
N 580 -140 680 -140 {}
N 680 -140 720 -140 {}
N 720 -140 820 -140 {}
N 820 -140 860 -140 {}
N 860 -140 960 -140 {}
N 960 -140 1000 -140 {}
N 1000 -140 1100 -140 {}
N 1100 -140 1140 -140 {}
N 400 -590 400 -480 {}
N 400 -480 400 -260 {}
N 1700 -590 1700 -550 {}
N 1700 -550 1700 -410 {}
N 1380 -200 1360 -200 {}
N 1360 -200 1360 -260 {}
N 1420 -230 1420 -260 {}
N 1420 -170 1420 -140 {}
N 1420 -200 1460 -200 {}
N 1460 -200 1460 -140 {}
N 1520 -200 1500 -200 {}
N 1500 -200 1500 -260 {}
N 1560 -230 1560 -260 {}
N 1560 -170 1560 -140 {}
N 1560 -200 1600 -200 {}
N 1600 -200 1600 -140 {}
N 1660 -200 1640 -200 {}
N 1640 -200 1640 -260 {}
N 1700 -230 1700 -260 {}
N 1700 -170 1700 -140 {}
N 1700 -200 1740 -200 {}
N 1740 -200 1740 -140 {}
N 1800 -200 1780 -200 {}
N 1780 -200 1780 -260 {}
N 1840 -230 1840 -260 {}
N 1840 -170 1840 -140 {}
N 1840 -200 1880 -200 {}
N 1880 -200 1880 -140 {}
N 1940 -200 1920 -200 {}
N 1920 -200 1920 -260 {}
N 1980 -230 1980 -260 {}
N 1980 -170 1980 -140 {}
N 1980 -200 2020 -200 {}
N 2020 -200 2020 -140 {}
N 2080 -200 2060 -200 {}
N 2060 -200 2060 -260 {}
N 2120 -230 2120 -260 {}
N 2120 -170 2120 -140 {}
N 2120 -200 2160 -200 {}
N 2160 -200 2160 -140 {}
N 2220 -200 2200 -200 {}
N 2200 -200 2200 -260 {}
N 2260 -230 2260 -260 {}
N 2260 -170 2260 -140 {}
N 2260 -200 2300 -200 {}
N 2300 -200 2300 -140 {}
N 2360 -200 2340 -200 {}
N 2340 -200 2340 -260 {}
N 2400 -230 2400 -260 {}
N 2400 -170 2400 -140 {}
N 2400 -200 2440 -200 {}
N 2440 -200 2440 -140 {}
N 1320 -260 1360 -260 {}
N 1360 -260 1420 -260 {}
N 1420 -260 1500 -260 {}
N 1500 -260 1560 -260 {}
N 1560 -260 1640 -260 {}
N 1640 -260 1700 -260 {}
N 1700 -260 1780 -260 {}
N 1780 -260 1840 -260 {}
N 1840 -260 1920 -260 {}
N 1920 -260 1980 -260 {}
N 1980 -260 2060 -260 {}
N 2060 -260 2120 -260 {}
N 2120 -260 2200 -260 {}
N 2200 -260 2260 -260 {}
N 2260 -260 2340 -260 {}
N 2340 -260 2400 -260 {}
N 1420 -140 1460 -140 {}
N 1460 -140 1560 -140 {}
N 1560 -140 1600 -140 {}
N 1600 -140 1700 -140 {}
N 1700 -140 1740 -140 {}
N 1740 -140 1840 -140 {}
N 1840 -140 1880 -140 {}
N 1880 -140 1980 -140 {}
N 1980 -140 2020 -140 {}
N 2020 -140 2120 -140 {}
N 2120 -140 2160 -140 {}
N 2160 -140 2260 -140 {}
N 2260 -140 2300 -140 {}
N 2300 -140 2400 -140 {}
N 2400 -140 2440 -140 {}
N 2440 -140 2480 -140 {}
N 1320 -80 1360 -80 {}
N 2440 40 2480 40 {}
N 1320 100 1360 100 {}
N 2440 220 2480 220 {}
N 1320 280 1360 280 {}
N 2440 400 2480 400 {}
N 1320 460 1360 460 {}
N 2440 580 2480 580 {}
N 1320 640 1360 640 {}
N 2440 760 2480 760 {}
N 1320 820 1360 820 {}
N 2440 940 2480 940 {}
N 1320 1000 1360 1000 {}
N 2440 1120 2480 1120 {}
N 1320 -260 1320 -80 {}
N 2480 -140 2480 40 {}
N 1320 -80 1320 100 {}
N 2480 40 2480 220 {}
N 1320 100 1320 280 {}
N 2480 220 2480 400 {}
N 1320 280 1320 460 {}
N 2480 400 2480 580 {}
N 1320 460 1320 640 {}
N 2480 580 2480 760 {}
N 1320 640 1320 820 {}
N 2480 760 2480 940 {}
N 1320 820 1320 1000 {}
N 2480 940 2480 1120 {}
N 2480 1120 2480 1160 {}
N 1700 -350 1700 -260 {}
N 2600 -860 2920 -860 {}
N 2920 -860 2950 -860 {}
N 2950 -860 3520 -860 {}
N 3520 -860 3550 -860 {}
N 3550 -860 3820 -860 {}
N 2600 -90 2690 -90 {}
N 2690 -90 2720 -90 {}
N 2720 -90 3120 -90 {}
N 3120 -90 3150 -90 {}
N 3150 -90 3520 -90 {}
N 3520 -90 3550 -90 {}
N 3550 -90 3640 -90 {}
N 3640 -90 3800 -90 {}
N 3800 -90 3830 -90 {}
N 2920 -800 2920 -860 {}
N 2920 -770 2950 -770 {}
N 2950 -770 2950 -860 {}
N 2920 -740 2920 -680 {}
N 2720 -680 2750 -680 {}
N 2750 -680 2920 -680 {}
N 2920 -680 3120 -680 {}
N 3120 -680 3150 -680 {}
N 2720 -580 2720 -680 {}
N 2720 -550 2750 -550 {}
N 2750 -550 2750 -680 {}
N 3120 -580 3120 -680 {}
N 3120 -550 3150 -550 {}
N 3150 -550 3150 -680 {}
N 1700 -550 2680 -550 {}
N 400 -480 3040 -480 {}
N 3040 -480 3040 -550 {}
N 3040 -550 3080 -550 {}
N 2720 -520 2720 -440 {}
N 2720 -440 2720 -310 {}
N 2720 -440 2780 -440 {}
N 2780 -440 2780 -280 {}
N 2780 -280 2780 -180 {}
N 2760 -280 2780 -280 {}
N 2780 -280 2880 -280 {}
N 2880 -280 3080 -280 {}
N 2760 -180 2780 -180 {}
N 2780 -180 3080 -180 {}
N 2720 -250 2720 -210 {}
N 2720 -150 2720 -90 {}
N 2720 -280 2690 -280 {}
N 2690 -280 2690 -180 {}
N 2690 -180 2690 -90 {}
N 2720 -180 2690 -180 {}
N 3120 -520 3120 -400 {}
N 3120 -400 3120 -310 {}
N 3120 -250 3120 -210 {}
N 3120 -150 3120 -90 {}
N 3120 -280 3150 -280 {}
N 3150 -280 3150 -180 {}
N 3150 -180 3150 -90 {}
N 3120 -180 3150 -180 {}
N 2840 -330 2820 -330 {}
N 2820 -330 2820 -400 {}
N 2820 -400 2880 -400 {}
N 2880 -400 3120 -400 {}
N 2880 -360 2880 -400 {}
N 2880 -300 2880 -280 {}
N 3120 -400 3460 -400 {}
N 3460 -400 3650 -400 {}
N 3460 -400 3460 -230 {}
N 3460 -230 3480 -230 {}
N 3520 -200 3520 -90 {}
N 3520 -230 3550 -230 {}
N 3550 -230 3550 -90 {}
N 3520 -800 3520 -860 {}
N 3520 -770 3550 -770 {}
N 3550 -770 3550 -860 {}
N 3520 -740 3520 -520 {}
N 3520 -520 3520 -330 {}
N 3520 -330 3520 -260 {}
N 3520 -520 3780 -520 {}
N 3520 -330 3640 -330 {}
N 3640 -330 3640 -280 {}
N 3640 -330 3800 -330 {}
N 3800 -330 3800 -280 {}
N 3640 -220 3640 -90 {}
N 3800 -220 3800 -90 {}
N 3800 -250 3830 -250 {}
N 3830 -250 3830 -90 {}
N 3820 -550 3820 -860 {}
N 3820 -490 3820 -400 {}
N 3710 -400 3820 -400 {}
N 3820 -400 4020 -400 {}
N 4300 -630 4300 -700 {}
N 4300 -570 4300 -520 {}
N 4300 -600 4330 -600 {}
N 4330 -600 4330 -520 {}
N 4330 -520 4300 -520 {}
N 4600 -670 4600 -700 {}
N 4600 -610 4600 -590 {}
N 4600 -530 4600 -510 {}
N 4600 -450 4600 -430 {}
N 4600 -370 4600 -350 {}
N 4480 0 4460 0 {}
N 4460 0 4460 -60 {}
N 4520 -30 4520 -60 {}
N 4520 30 4520 60 {}
N 4520 0 4560 0 {}
N 4560 0 4560 60 {}
N 4620 0 4600 0 {}
N 4600 0 4600 -60 {}
N 4660 -30 4660 -60 {}
N 4660 30 4660 60 {}
N 4660 0 4700 0 {}
N 4700 0 4700 60 {}
N 4760 0 4740 0 {}
N 4740 0 4740 -60 {}
N 4800 -30 4800 -60 {}
N 4800 30 4800 60 {}
N 4800 0 4840 0 {}
N 4840 0 4840 60 {}
N 4900 0 4880 0 {}
N 4880 0 4880 -60 {}
N 4940 -30 4940 -60 {}
N 4940 30 4940 60 {}
N 4940 0 4980 0 {}
N 4980 0 4980 60 {}
N 5040 0 5020 0 {}
N 5020 0 5020 -60 {}
N 5080 -30 5080 -60 {}
N 5080 30 5080 60 {}
N 5080 0 5120 0 {}
N 5120 0 5120 60 {}
N 5180 0 5160 0 {}
N 5160 0 5160 -60 {}
N 5220 -30 5220 -60 {}
N 5220 30 5220 60 {}
N 5220 0 5260 0 {}
N 5260 0 5260 60 {}
N 5320 0 5300 0 {}
N 5300 0 5300 -60 {}
N 5360 -30 5360 -60 {}
N 5360 30 5360 60 {}
N 5360 0 5400 0 {}
N 5400 0 5400 60 {}
N 5460 0 5440 0 {}
N 5440 0 5440 -60 {}
N 5500 -30 5500 -60 {}
N 5500 30 5500 60 {}
N 5500 0 5540 0 {}
N 5540 0 5540 60 {}
N 4600 -290 4600 -60 {}
N 4460 -60 4520 -60 {}
N 4520 -60 4600 -60 {}
N 4600 -60 4660 -60 {}
N 4660 -60 4740 -60 {}
N 4740 -60 4800 -60 {}
N 4800 -60 4880 -60 {}
N 4880 -60 4940 -60 {}
N 4940 -60 5020 -60 {}
N 5020 -60 5080 -60 {}
N 5080 -60 5160 -60 {}
N 5160 -60 5220 -60 {}
N 5220 -60 5300 -60 {}
N 5300 -60 5360 -60 {}
N 5360 -60 5440 -60 {}
N 5440 -60 5500 -60 {}
N 5500 -60 5600 -60 {}
N 4520 60 4560 60 {}
N 4560 60 4660 60 {}
N 4660 60 4700 60 {}
N 4700 60 4800 60 {}
N 4800 60 4840 60 {}
N 4840 60 4940 60 {}
N 4940 60 4980 60 {}
N 4980 60 5080 60 {}
N 5080 60 5120 60 {}
N 5120 60 5220 60 {}
N 5220 60 5260 60 {}
N 5260 60 5360 60 {}
N 5360 60 5400 60 {}
N 5400 60 5500 60 {}
N 5500 60 5540 60 {}
N 5800 1110 5800 1140 {}
N 5800 1050 5800 1030 {}
N 5800 970 5800 950 {}
N 5800 890 5800 870 {}
N 5800 810 5800 790 {}
N 5800 730 5800 710 {}
N 5800 650 5800 630 {}
N 5800 570 5800 550 {}
N 5800 490 5800 470 {}
N 5800 410 5800 390 {}
N 5800 330 5800 310 {}
N 5800 250 5800 230 {}
N 5800 170 5800 150 {}
N 5800 90 5800 70 {}
N 5800 10 5800 -10 {}
N 5800 -70 5800 -90 {}
N 5800 -150 5800 -170 {}
N 5800 -230 5800 -250 {}
N 5800 -310 5800 -330 {}
N 5800 -390 5800 -410 {}
N 5800 -470 5800 -490 {}
N 5800 -550 5800 -570 {}
N 5800 -630 5800 -660 {}
N 5800 -660 6400 -660 {}
N 6400 -660 6400 1140 {}
N 6400 1140 6480 1140 {}
N 6480 1140 6480 1110 {}
N 6480 1050 6480 1030 {}
N 6480 970 6480 950 {}
N 6480 890 6480 870 {}
N 6480 810 6480 790 {}
N 6480 730 6480 710 {}
N 6480 650 6480 630 {}
N 6480 570 6480 560 {}
N 6480 560 6480 550 {}
N 6480 560 7160 560 {}
N 6480 490 6480 470 {}
N 6480 410 6480 390 {}
N 6480 330 6480 310 {}
N 6480 250 6480 230 {}
N 6480 170 6480 150 {}
N 6480 90 6480 70 {}
N 6480 10 6480 -10 {}
N 6480 -70 6480 -90 {}
N 6480 -150 6480 -170 {}
N 6480 -230 6480 -250 {}
N 6480 -310 6480 -330 {}
N 6480 -390 6480 -410 {}
N 6480 -470 6480 -490 {}
N 6480 -550 6480 -570 {}
N 6480 -630 6480 -700 {}
N 4100 -700 4300 -700 {}
N 4300 -700 4600 -700 {}
N 4600 -700 6480 -700 {}
N 2700 100 2820 100 {}
N 2820 100 2850 100 {}
N 2850 100 2990 100 {}
N 2990 100 3020 100 {}
N 3020 100 3320 100 {}
N 3320 100 3350 100 {}
N 3350 100 3580 100 {}
N 3580 100 3610 100 {}
N 2820 160 2820 100 {}
N 2820 190 2850 190 {}
N 2850 190 2850 100 {}
N 3020 160 3020 100 {}
N 3020 190 2990 190 {}
N 2990 190 2990 100 {}
N 3320 160 3320 100 {}
N 3320 190 3350 190 {}
N 3350 190 3350 100 {}
N 3580 160 3580 100 {}
N 3580 190 3610 190 {}
N 3610 190 3610 100 {}
N 3580 220 3580 300 {}
N 3580 300 3700 300 {}
N 3060 190 3100 190 {}
N 3100 190 3280 190 {}
N 3100 190 3100 300 {}
N 2640 300 2820 300 {}
N 2820 300 3020 300 {}
N 3020 300 3100 300 {}
N 2820 220 2820 300 {}
N 3020 220 3020 300 {}
N 3020 300 3020 370 {}
N 3320 220 3320 320 {}
N 3320 320 3320 370 {}
N 3280 400 3240 400 {}
N 3240 400 3060 400 {}
N 3240 400 3240 320 {}
N 3240 320 3320 320 {}
N 3320 430 3320 980 {}
N 3320 400 3350 400 {}
N 3350 400 3350 980 {}
N 3020 430 3020 460 {}
N 3020 520 3020 540 {}
N 3020 600 3020 620 {}
N 3020 680 3020 700 {}
N 3020 760 3020 780 {}
N 3020 840 3020 860 {}
N 3020 920 3020 980 {}
N 2700 980 3020 980 {}
N 3020 980 3320 980 {}
N 3320 980 3350 980 {}
