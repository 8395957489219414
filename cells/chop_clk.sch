v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
chop_clk.sch: two-phase non-overlapping chopper clock
============================================================} -100 -640 0 0 0.3 0.3 {}
T {PH1 = NOR(CK, D2) and PH2 = NOR(CKB, D1). D1 and D2 are PH1 and PH2 taken from the loaded outputs} -100 -520 0 0 0.25 0.25 {}
T {and delayed on their falling edge, so a phase starts only after the other has fully ended.} -100 -495 0 0 0.25 0.25 {}
T {The two halves are copies. CK stopped low holds phase A (PH1 high, PO high). No static current flows.} -100 -470 0 0 0.25 0.25 {}
C {iopin.sym} -100 -420 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -100 -390 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=CK}
C {opin.sym} 1700 -260 0 0 {name=p4 lab=PH1}
C {opin.sym} 1100 -260 0 0 {name=p5 lab=PH1B}
C {opin.sym} 1700 1260 0 0 {name=p6 lab=PH2}
C {opin.sym} 1100 1260 0 0 {name=p7 lab=PH2B}
T {MI2: CK inverter, fast (<0.3 ns into one NOR input) because its delay is the only A/B asymmetry} -60 -300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -170 0 0 {name=MA1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -70 0 0 {name=MA2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MA5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MA6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MA7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MA8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MA9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MA10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MA11 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MA12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 60 0 0 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -100 0 0 {name=MA13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MA14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 830 0 0 {name=MB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 930 0 0 {name=MB2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1100 0 0 {name=MB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MB5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MB6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MB7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MB8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MB9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=MB10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 900 0 0 {name=MB11 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1100 0 0 {name=MB12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 1060 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 900 0 0 {name=MB13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1100 0 0 {name=MB14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MC1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=MC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1700 0 0 {name=MC3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1900 0 0 {name=MC4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1700 0 0 {name=MD1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1900 0 0 {name=MD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1700 0 0 {name=MD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1900 0 0 {name=MD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI1: CK inverter pull-down} -60 300 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 -150 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=CKB}
T {MA1: NOR pull-up on the delayed other phase, 2/0.4 because it sits in series} 460 -322 0 0 0.12 0.12 {}
T {MA2: NOR pull-up on CK, copy of MA1} 620 -345 0 0 0.12 0.12 {}
T {MA4: NOR pull-down by the delayed other phase} 460 322 0 0 0.12 0.12 {}
T {MA3: NOR pull-down by CK, ending the phase within ~1 ns of the CK edge} 620 345 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 -220 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 560 -70 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -150 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 150 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -150 0 0 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 150 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -150 0 0 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 150 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -150 0 0 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1920 150 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -150 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 150 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {CA: delay capacitor, ~54 fF} 2100 60 0 0 0.12 0.12 {}
C {lab_pin.sym} 2060 90 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 540 -120 0 0 {name=l19 sig_type=std_logic lab=Q1}
C {lab_wire.sym} 760 0 0 0 {name=l20 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1400 0 0 0 {name=l21 sig_type=std_logic lab=M1}
C {lab_wire.sym} 2000 0 0 0 {name=l22 sig_type=std_logic lab=E1}
T {MA5: PH1B driver, one stage from the NOR, 100 fF in ~2 ns} 940 -344 0 0 0.12 0.12 {}
T {MA6: PH1B driver pull-down} 940 344 0 0 0.12 0.12 {}
T {MA7: small inverter ahead of the PH1 driver (skew PH1/PH1B ~0.5 ns)} 1240 -300 0 0 0.12 0.12 {}
T {MA8: small inverter pull-down} 1240 300 0 0 0.12 0.12 {}
T {MA9: PH1 driver, copy of MA5} 1540 -322 0 0 0.12 0.12 {}
T {MA10: PH1 driver pull-down} 1540 322 0 0 0.12 0.12 {}
T {MA11: weak delay pull-up (0.3/16u). It charges CA when PH1 falls and sets the non-overlap gap.} 1840 -344 0 0 0.12 0.12 {}
T {MA12: delay pull-down, fast so that the other phase is blocked at once} 1840 344 0 0 0.12 0.12 {}
T {MA13: delay restore inverter. The long L limits crowbar current on the slow ramp.} 2240 -300 0 0 0.12 0.12 {}
T {MA14: delay restore pull-down. D1 is PH1 delayed on its falling edge.} 2240 300 0 0 0.12 0.12 {}
T {MB1: NOR pull-up on the delayed other phase, 2/0.4 because it sits in series} 460 678 0 0 0.12 0.12 {}
T {MB2: NOR pull-up on CKB, copy of MB1} 620 655 0 0 0.12 0.12 {}
T {MB4: NOR pull-down by the delayed other phase} 460 1322 0 0 0.12 0.12 {}
T {MB3: NOR pull-down by CKB, ending the phase within ~1 ns of the CK edge} 620 1345 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 780 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 560 930 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1150 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 1150 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 850 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 1150 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 850 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 1150 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 850 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1920 1150 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 850 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 1150 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {CB: delay capacitor, ~54 fF} 2100 1060 0 0 0.12 0.12 {}
C {lab_pin.sym} 2060 1090 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 540 880 0 0 {name=l38 sig_type=std_logic lab=Q2}
C {lab_wire.sym} 760 1000 0 0 {name=l39 sig_type=std_logic lab=N2}
C {lab_wire.sym} 1400 1000 0 0 {name=l40 sig_type=std_logic lab=M2}
C {lab_wire.sym} 2000 1000 0 0 {name=l41 sig_type=std_logic lab=E2}
T {MB5: PH2B driver, one stage from the NOR, 100 fF in ~2 ns} 940 656 0 0 0.12 0.12 {}
T {MB6: PH2B driver pull-down} 940 1344 0 0 0.12 0.12 {}
T {MB7: small inverter ahead of the PH2 driver (skew PH2/PH2B ~0.5 ns)} 1240 700 0 0 0.12 0.12 {}
T {MB8: small inverter pull-down} 1240 1300 0 0 0.12 0.12 {}
T {MB9: PH2 driver, copy of MB5} 1540 678 0 0 0.12 0.12 {}
T {MB10: PH2 driver pull-down} 1540 1322 0 0 0.12 0.12 {}
T {MB11: weak delay pull-up (0.3/16u). It charges CB when PH2 falls and sets the non-overlap gap.} 1840 656 0 0 0.12 0.12 {}
T {MB12: delay pull-down, fast so that the other phase is blocked at once} 1840 1344 0 0 0.12 0.12 {}
T {MB13: delay restore inverter. The long L limits crowbar current on the slow ramp.} 2240 700 0 0 0.12 0.12 {}
T {MB14: delay restore pull-down. D2 is PH2 delayed on its falling edge.} 2240 1300 0 0 0.12 0.12 {}
C {lab_wire.sym} 2440 300 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_wire.sym} 2400 800 0 0 {name=l43 sig_type=std_logic lab=D2}
T {PO and POB, the output and mirror chopper phases, are CKB and CK each through two inverters. They cross near the CK edge} -100 1440 0 0 0.25 0.25 {}
T {with both switch types half on (a short overlap of their own) and carry none of the input chopper's gap.} -100 1465 0 0 0.25 0.25 {}
C {opin.sym} 820 1800 0 0 {name=p8 lab=PO}
C {opin.sym} 1520 1800 0 0 {name=p9 lab=POB}
C {lab_pin.sym} 420 1650 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1950 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1650 0 0 {name=l46 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 720 1950 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 1800 0 0 {name=l48 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1120 1650 0 0 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 1950 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1650 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 1950 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1800 0 0 {name=l53 sig_type=std_logic lab=CK}
C {lab_wire.sym} 1260 1800 0 0 {name=l54 sig_type=std_logic lab=XOB}
T {MC1: PO pre-inverter, copy of MA7} 340 1580 0 0 0.12 0.12 {}
T {MC3: PO driver, 0.5-0.6 ns edges into 36 fF} 690 1558 0 0 0.12 0.12 {}
T {MD1: POB pre-inverter, copy of MC1} 1040 1580 0 0 0.12 0.12 {}
T {MD3: POB driver, copy of MC3} 1390 1558 0 0 0.12 0.12 {}
T {MC2: PO pre-inverter pull-down} 340 2000 0 0 0.12 0.12 {}
T {MC4: PO driver pull-down} 690 2022 0 0 0.12 0.12 {}
T {MD2: POB pre-inverter pull-down} 1040 2000 0 0 0.12 0.12 {}
T {MD4: POB driver pull-down} 1390 2022 0 0 0.12 0.12 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 160 -100 180 -100 {}
N 160 -100 160 0 {}
N 160 0 160 100 {}
N 160 100 180 100 {}
N 220 -150 220 -130 {}
N 220 -100 226 -100 {}
N 226 -150 226 -100 {}
N 220 -150 226 -150 {}
N 220 130 220 150 {}
N 220 100 226 100 {}
N 226 100 226 150 {}
N 220 150 226 150 {}
N 0 0 100 0 {}
N 100 0 160 0 {}
N 100 -260 100 0 {}
N 100 -260 420 -260 {}
N 540 -220 540 -200 {}
N 540 -170 546 -170 {}
N 546 -220 546 -170 {}
N 540 -220 546 -220 {}
N 540 -70 560 -70 {}
N 540 -140 540 -100 {}
N 540 -40 540 0 {}
N 540 0 540 40 {}
N 540 40 540 70 {}
N 700 40 700 70 {}
N 540 40 700 40 {}
N 540 130 540 150 {}
N 540 100 546 100 {}
N 546 100 546 150 {}
N 540 150 546 150 {}
N 700 130 700 150 {}
N 700 100 706 100 {}
N 706 100 706 150 {}
N 700 150 706 150 {}
N 460 -170 500 -170 {}
N 460 -170 460 100 {}
N 460 100 500 100 {}
N 420 -70 500 -70 {}
N 420 -260 420 -70 {}
N 420 -70 420 220 {}
N 420 220 640 220 {}
N 640 100 640 220 {}
N 640 100 660 100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 960 -100 980 -100 {}
N 960 -100 960 0 {}
N 960 0 960 100 {}
N 960 100 980 100 {}
N 1020 -150 1020 -130 {}
N 1020 -100 1026 -100 {}
N 1026 -150 1026 -100 {}
N 1020 -150 1026 -150 {}
N 1020 130 1020 150 {}
N 1020 100 1026 100 {}
N 1026 100 1026 150 {}
N 1020 150 1026 150 {}
N 1320 -70 1320 0 {}
N 1320 0 1320 70 {}
N 1260 -100 1280 -100 {}
N 1260 -100 1260 0 {}
N 1260 0 1260 100 {}
N 1260 100 1280 100 {}
N 1320 -150 1320 -130 {}
N 1320 -100 1326 -100 {}
N 1326 -150 1326 -100 {}
N 1320 -150 1326 -150 {}
N 1320 130 1320 150 {}
N 1320 100 1326 100 {}
N 1326 100 1326 150 {}
N 1320 150 1326 150 {}
N 1620 -70 1620 0 {}
N 1620 0 1620 70 {}
N 1560 -100 1580 -100 {}
N 1560 -100 1560 0 {}
N 1560 0 1560 100 {}
N 1560 100 1580 100 {}
N 1620 -150 1620 -130 {}
N 1620 -100 1626 -100 {}
N 1626 -150 1626 -100 {}
N 1620 -150 1626 -150 {}
N 1620 130 1620 150 {}
N 1620 100 1626 100 {}
N 1626 100 1626 150 {}
N 1620 150 1626 150 {}
N 1920 -70 1920 0 {}
N 1920 0 1920 70 {}
N 1860 -100 1880 -100 {}
N 1860 -100 1860 0 {}
N 1860 0 1860 100 {}
N 1860 100 1880 100 {}
N 1920 -150 1920 -130 {}
N 1920 -100 1926 -100 {}
N 1926 -150 1926 -100 {}
N 1920 -150 1926 -150 {}
N 1920 130 1920 150 {}
N 1920 100 1926 100 {}
N 1926 100 1926 150 {}
N 1920 150 1926 150 {}
N 2320 -70 2320 0 {}
N 2320 0 2320 70 {}
N 2260 -100 2280 -100 {}
N 2260 -100 2260 0 {}
N 2260 0 2260 100 {}
N 2260 100 2280 100 {}
N 2320 -150 2320 -130 {}
N 2320 -100 2326 -100 {}
N 2326 -150 2326 -100 {}
N 2320 -150 2326 -150 {}
N 2320 130 2320 150 {}
N 2320 100 2326 100 {}
N 2326 100 2326 150 {}
N 2320 150 2326 150 {}
N 540 0 960 0 {}
N 960 100 960 240 {}
N 960 240 1260 240 {}
N 1260 100 1260 240 {}
N 1020 0 1100 0 {}
N 1320 0 1560 0 {}
N 1620 0 1700 0 {}
N 1700 0 1860 0 {}
N 1920 0 2060 0 {}
N 2060 0 2260 0 {}
N 2060 0 2060 30 {}
N 1100 -260 1100 0 {}
N 1700 -260 1700 0 {}
N 540 780 540 800 {}
N 540 830 546 830 {}
N 546 780 546 830 {}
N 540 780 546 780 {}
N 540 930 560 930 {}
N 540 860 540 900 {}
N 540 960 540 1000 {}
N 540 1000 540 1040 {}
N 540 1040 540 1070 {}
N 700 1040 700 1070 {}
N 540 1040 700 1040 {}
N 540 1130 540 1150 {}
N 540 1100 546 1100 {}
N 546 1100 546 1150 {}
N 540 1150 546 1150 {}
N 700 1130 700 1150 {}
N 700 1100 706 1100 {}
N 706 1100 706 1150 {}
N 700 1150 706 1150 {}
N 460 830 500 830 {}
N 460 830 460 1100 {}
N 460 1100 500 1100 {}
N 420 930 500 930 {}
N 420 740 420 930 {}
N 420 930 420 1220 {}
N 420 1220 640 1220 {}
N 640 1100 640 1220 {}
N 640 1100 660 1100 {}
N 1020 930 1020 1000 {}
N 1020 1000 1020 1070 {}
N 960 900 980 900 {}
N 960 900 960 1000 {}
N 960 1000 960 1100 {}
N 960 1100 980 1100 {}
N 1020 850 1020 870 {}
N 1020 900 1026 900 {}
N 1026 850 1026 900 {}
N 1020 850 1026 850 {}
N 1020 1130 1020 1150 {}
N 1020 1100 1026 1100 {}
N 1026 1100 1026 1150 {}
N 1020 1150 1026 1150 {}
N 1320 930 1320 1000 {}
N 1320 1000 1320 1070 {}
N 1260 900 1280 900 {}
N 1260 900 1260 1000 {}
N 1260 1000 1260 1100 {}
N 1260 1100 1280 1100 {}
N 1320 850 1320 870 {}
N 1320 900 1326 900 {}
N 1326 850 1326 900 {}
N 1320 850 1326 850 {}
N 1320 1130 1320 1150 {}
N 1320 1100 1326 1100 {}
N 1326 1100 1326 1150 {}
N 1320 1150 1326 1150 {}
N 1620 930 1620 1000 {}
N 1620 1000 1620 1070 {}
N 1560 900 1580 900 {}
N 1560 900 1560 1000 {}
N 1560 1000 1560 1100 {}
N 1560 1100 1580 1100 {}
N 1620 850 1620 870 {}
N 1620 900 1626 900 {}
N 1626 850 1626 900 {}
N 1620 850 1626 850 {}
N 1620 1130 1620 1150 {}
N 1620 1100 1626 1100 {}
N 1626 1100 1626 1150 {}
N 1620 1150 1626 1150 {}
N 1920 930 1920 1000 {}
N 1920 1000 1920 1070 {}
N 1860 900 1880 900 {}
N 1860 900 1860 1000 {}
N 1860 1000 1860 1100 {}
N 1860 1100 1880 1100 {}
N 1920 850 1920 870 {}
N 1920 900 1926 900 {}
N 1926 850 1926 900 {}
N 1920 850 1926 850 {}
N 1920 1130 1920 1150 {}
N 1920 1100 1926 1100 {}
N 1926 1100 1926 1150 {}
N 1920 1150 1926 1150 {}
N 2320 930 2320 1000 {}
N 2320 1000 2320 1070 {}
N 2260 900 2280 900 {}
N 2260 900 2260 1000 {}
N 2260 1000 2260 1100 {}
N 2260 1100 2280 1100 {}
N 2320 850 2320 870 {}
N 2320 900 2326 900 {}
N 2326 850 2326 900 {}
N 2320 850 2326 850 {}
N 2320 1130 2320 1150 {}
N 2320 1100 2326 1100 {}
N 2326 1100 2326 1150 {}
N 2320 1150 2326 1150 {}
N 540 1000 960 1000 {}
N 960 1100 960 1240 {}
N 960 1240 1260 1240 {}
N 1260 1100 1260 1240 {}
N 1020 1000 1100 1000 {}
N 1320 1000 1560 1000 {}
N 1620 1000 1700 1000 {}
N 1700 1000 1860 1000 {}
N 1920 1000 2060 1000 {}
N 2060 1000 2260 1000 {}
N 2060 1000 2060 1030 {}
N 1100 1000 1100 1260 {}
N 1700 1000 1700 1260 {}
N 220 0 300 0 {}
N 300 0 300 740 {}
N 300 740 300 1800 {}
N 300 1800 360 1800 {}
N 300 740 420 740 {}
N 2320 0 2440 0 {}
N 2440 0 2440 620 {}
N 440 620 2440 620 {}
N 440 620 440 830 {}
N 440 830 460 830 {}
N 2320 1000 2400 1000 {}
N 2400 560 2400 1000 {}
N 460 560 2400 560 {}
N 460 100 460 560 {}
N 420 1730 420 1800 {}
N 420 1800 420 1870 {}
N 360 1700 380 1700 {}
N 360 1700 360 1800 {}
N 360 1800 360 1900 {}
N 360 1900 380 1900 {}
N 420 1650 420 1670 {}
N 420 1700 426 1700 {}
N 426 1650 426 1700 {}
N 420 1650 426 1650 {}
N 420 1930 420 1950 {}
N 420 1900 426 1900 {}
N 426 1900 426 1950 {}
N 420 1950 426 1950 {}
N 720 1730 720 1800 {}
N 720 1800 720 1870 {}
N 660 1700 680 1700 {}
N 660 1700 660 1800 {}
N 660 1800 660 1900 {}
N 660 1900 680 1900 {}
N 720 1650 720 1670 {}
N 720 1700 726 1700 {}
N 726 1650 726 1700 {}
N 720 1650 726 1650 {}
N 720 1930 720 1950 {}
N 720 1900 726 1900 {}
N 726 1900 726 1950 {}
N 720 1950 726 1950 {}
N 420 1800 660 1800 {}
N 720 1800 820 1800 {}
N 1120 1730 1120 1800 {}
N 1120 1800 1120 1870 {}
N 1060 1700 1080 1700 {}
N 1060 1700 1060 1800 {}
N 1060 1800 1060 1900 {}
N 1060 1900 1080 1900 {}
N 1120 1650 1120 1670 {}
N 1120 1700 1126 1700 {}
N 1126 1650 1126 1700 {}
N 1120 1650 1126 1650 {}
N 1120 1930 1120 1950 {}
N 1120 1900 1126 1900 {}
N 1126 1900 1126 1950 {}
N 1120 1950 1126 1950 {}
N 1420 1730 1420 1800 {}
N 1420 1800 1420 1870 {}
N 1360 1700 1380 1700 {}
N 1360 1700 1360 1800 {}
N 1360 1800 1360 1900 {}
N 1360 1900 1380 1900 {}
N 1420 1650 1420 1670 {}
N 1420 1700 1426 1700 {}
N 1426 1650 1426 1700 {}
N 1420 1650 1426 1650 {}
N 1420 1930 1420 1950 {}
N 1420 1900 1426 1900 {}
N 1426 1900 1426 1950 {}
N 1420 1950 1426 1950 {}
N 1120 1800 1360 1800 {}
N 1420 1800 1520 1800 {}
