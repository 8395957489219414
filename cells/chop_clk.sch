v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_clk: two-phase non-overlapping clock. PH1 = NOR(CK, D2), PH2 = NOR(CKB, D1); D1, D2 = PH1, PH2 taken from} -400 -200 0 0 0.25 0.25 {}
T {the loaded outputs and delayed on their falling edge, so a phase starts only after the other has fully ended.} -400 -175 0 0 0.25 0.25 {}
T {The two halves are copies; CK stopped low holds phase A (PH1 high, PO high). All CMOS: no static current.} -400 -150 0 0 0.25 0.25 {}
T {MI2: CK inverter, fast (<0.3 ns into one NOR input): its delay is the only A/B asymmetry} 40 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=AVDD}
T {MI1: CK inverter pull-down} 540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
T {MA1: NOR pull-up, gate = delayed other phase; 2/0.4 as it sits in series} 1040 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MA1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l9 lab=Q1}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 1020 70 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 1020 100 0 0 {name=l12 lab=AVDD}
T {MA2: NOR pull-up, gate = CK; copy of MA1} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MA2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1520 70 0 0 {name=l15 lab=Q1}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=AVDD}
T {MA3: NOR pull-down by CK: ends the phase within ~1 ns of the CK edge} 2040 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1980 100 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 2020 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l20 lab=VSS}
T {MA4: NOR pull-down by the delayed other phase} 40 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=N1}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=VSS}
T {MA5: PH1B driver, 100 fF in ~2 ns; one stage from the NOR} 540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=MA5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=l25 lab=PH1B}
C {lab_pin.sym} 480 320 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 520 290 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 520 320 0 0 {name=l28 lab=AVDD}
T {MA6: PH1B driver pull-down} 1040 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=MA6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l29 lab=PH1B}
C {lab_pin.sym} 980 320 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 1020 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l32 lab=VSS}
T {MA7: small inverter ahead of the PH1 driver (skew PH1/PH1B ~0.5 ns)} 1540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 320 0 0 {name=MA7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l33 lab=M1}
C {lab_pin.sym} 1480 320 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 1520 290 0 0 {name=l35 lab=AVDD}
C {lab_pin.sym} 1520 320 0 0 {name=l36 lab=AVDD}
T {MA8: small inverter pull-down} 2040 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MA8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l37 lab=M1}
C {lab_pin.sym} 1980 320 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 2020 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 320 0 0 {name=l40 lab=VSS}
T {MA9: PH1 driver, copy of MA5} 40 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MA9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=PH1}
C {lab_pin.sym} -20 540 0 0 {name=l42 lab=M1}
C {lab_pin.sym} 20 510 0 0 {name=l43 lab=AVDD}
C {lab_pin.sym} 20 540 0 0 {name=l44 lab=AVDD}
T {MA10: PH1 driver pull-down} 540 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 540 0 0 {name=MA10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l45 lab=PH1}
C {lab_pin.sym} 480 540 0 0 {name=l46 lab=M1}
C {lab_pin.sym} 520 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=l48 lab=VSS}
T {MA11: delay, weak pull-up (0.3/16u) charges CA on PH1 falling: sets the non-overlap gap} 1040 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 540 0 0 {name=MA11 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l49 lab=E1}
C {lab_pin.sym} 980 540 0 0 {name=l50 lab=PH1}
C {lab_pin.sym} 1020 510 0 0 {name=l51 lab=AVDD}
C {lab_pin.sym} 1020 540 0 0 {name=l52 lab=AVDD}
T {MA12: delay pull-down, fast: the other phase is blocked at once} 1540 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 540 0 0 {name=MA12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=E1}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=PH1}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
T {CA: delay capacitor, ~54 fF} 2040 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 540 0 0 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 510 0 0 {name=l57 lab=E1}
C {lab_pin.sym} 2000 570 0 0 {name=l58 lab=VSS}
T {MA13: delay restore inverter; long L limits crowbar on the slow ramp} 40 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MA13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l59 lab=D1}
C {lab_pin.sym} -20 760 0 0 {name=l60 lab=E1}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 20 760 0 0 {name=l62 lab=AVDD}
T {MA14: delay restore pull-down; D1 = PH1 delayed on its falling edge} 540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 760 0 0 {name=MA14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l63 lab=D1}
C {lab_pin.sym} 480 760 0 0 {name=l64 lab=E1}
C {lab_pin.sym} 520 790 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 520 760 0 0 {name=l66 lab=VSS}
T {MB1: NOR pull-up, gate = delayed other phase; 2/0.4 as it sits in series} 1040 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 760 0 0 {name=MB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 0 {name=l67 lab=Q2}
C {lab_pin.sym} 980 760 0 0 {name=l68 lab=D1}
C {lab_pin.sym} 1020 730 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 1020 760 0 0 {name=l70 lab=AVDD}
T {MB2: NOR pull-up, gate = CKB; copy of MB1} 1540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=MB2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 0 {name=l71 lab=N2}
C {lab_pin.sym} 1480 760 0 0 {name=l72 lab=CKB}
C {lab_pin.sym} 1520 730 0 0 {name=l73 lab=Q2}
C {lab_pin.sym} 1520 760 0 0 {name=l74 lab=AVDD}
T {MB3: NOR pull-down by CKB: ends the phase within ~1 ns of the CK edge} 2040 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=MB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l75 lab=N2}
C {lab_pin.sym} 1980 760 0 0 {name=l76 lab=CKB}
C {lab_pin.sym} 2020 790 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2020 760 0 0 {name=l78 lab=VSS}
T {MB4: NOR pull-down by the delayed other phase} 40 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l79 lab=N2}
C {lab_pin.sym} -20 980 0 0 {name=l80 lab=D1}
C {lab_pin.sym} 20 1010 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 20 980 0 0 {name=l82 lab=VSS}
T {MB5: PH2B driver, 100 fF in ~2 ns; one stage from the NOR} 540 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 980 0 0 {name=MB5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l83 lab=PH2B}
C {lab_pin.sym} 480 980 0 0 {name=l84 lab=N2}
C {lab_pin.sym} 520 950 0 0 {name=l85 lab=AVDD}
C {lab_pin.sym} 520 980 0 0 {name=l86 lab=AVDD}
T {MB6: PH2B driver pull-down} 1040 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 980 0 0 {name=MB6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 0 {name=l87 lab=PH2B}
C {lab_pin.sym} 980 980 0 0 {name=l88 lab=N2}
C {lab_pin.sym} 1020 1010 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 980 0 0 {name=l90 lab=VSS}
T {MB7: small inverter ahead of the PH2 driver (skew PH2/PH2B ~0.5 ns)} 1540 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 980 0 0 {name=MB7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l91 lab=M2}
C {lab_pin.sym} 1480 980 0 0 {name=l92 lab=N2}
C {lab_pin.sym} 1520 950 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 1520 980 0 0 {name=l94 lab=AVDD}
T {MB8: small inverter pull-down} 2040 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 980 0 0 {name=MB8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 950 0 0 {name=l95 lab=M2}
C {lab_pin.sym} 1980 980 0 0 {name=l96 lab=N2}
C {lab_pin.sym} 2020 1010 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2020 980 0 0 {name=l98 lab=VSS}
T {MB9: PH2 driver, copy of MB5} 40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MB9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=PH2}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=M2}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 20 1200 0 0 {name=l102 lab=AVDD}
T {MB10: PH2 driver pull-down} 540 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=MB10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l103 lab=PH2}
C {lab_pin.sym} 480 1200 0 0 {name=l104 lab=M2}
C {lab_pin.sym} 520 1230 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 520 1200 0 0 {name=l106 lab=VSS}
T {MB11: delay, weak pull-up (0.3/16u) charges CB on PH2 falling: sets the non-overlap gap} 1040 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MB11 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=E2}
C {lab_pin.sym} 980 1200 0 0 {name=l108 lab=PH2}
C {lab_pin.sym} 1020 1170 0 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l110 lab=AVDD}
T {MB12: delay pull-down, fast: the other phase is blocked at once} 1540 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MB12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l111 lab=E2}
C {lab_pin.sym} 1480 1200 0 0 {name=l112 lab=PH2}
C {lab_pin.sym} 1520 1230 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l114 lab=VSS}
T {CB: delay capacitor, ~54 fF} 2040 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l115 lab=E2}
C {lab_pin.sym} 2000 1230 0 0 {name=l116 lab=VSS}
T {MB13: delay restore inverter; long L limits crowbar on the slow ramp} 40 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1420 0 0 {name=MB13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l117 lab=D2}
C {lab_pin.sym} -20 1420 0 0 {name=l118 lab=E2}
C {lab_pin.sym} 20 1390 0 0 {name=l119 lab=AVDD}
C {lab_pin.sym} 20 1420 0 0 {name=l120 lab=AVDD}
T {MB14: delay restore pull-down; D2 = PH2 delayed on its falling edge} 540 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1420 0 0 {name=MB14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1390 0 0 {name=l121 lab=D2}
C {lab_pin.sym} 480 1420 0 0 {name=l122 lab=E2}
C {lab_pin.sym} 520 1450 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 520 1420 0 0 {name=l124 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=CK}
C {opin.sym} -400 60 0 0 {name=p4 lab=PH1}
C {opin.sym} -400 80 0 0 {name=p5 lab=PH1B}
C {opin.sym} -400 100 0 0 {name=p6 lab=PH2}
C {opin.sym} -400 120 0 0 {name=p7 lab=PH2B}
T {PO, POB: output and mirror chopper phases, CKB and CK each through two inverters, so they cross near the CK edge} -400 1580 0 0 0.25 0.25 {}
T {with both switch types half on (a short overlap of their own) and carry none of the input chopper's gap.} -400 1605 0 0 0.25 0.25 {}
T {MC1: PO pre-inverter, copy of MA7} 40 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MC1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l125 lab=XO}
C {lab_pin.sym} -20 1700 0 0 {name=l126 lab=CKB}
C {lab_pin.sym} 20 1670 0 0 {name=l127 lab=AVDD}
C {lab_pin.sym} 20 1700 0 0 {name=l128 lab=AVDD}
T {MC2: PO pre-inverter pull-down} 540 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1700 0 0 {name=MC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l129 lab=XO}
C {lab_pin.sym} 480 1700 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 520 1730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 520 1700 0 0 {name=l132 lab=VSS}
T {MC3: PO driver, 0.5-0.6 ns edges into 36 fF} 1040 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1700 0 0 {name=MC3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l133 lab=PO}
C {lab_pin.sym} 980 1700 0 0 {name=l134 lab=XO}
C {lab_pin.sym} 1020 1670 0 0 {name=l135 lab=AVDD}
C {lab_pin.sym} 1020 1700 0 0 {name=l136 lab=AVDD}
T {MC4: PO driver pull-down} 1540 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1700 0 0 {name=MC4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l137 lab=PO}
C {lab_pin.sym} 1480 1700 0 0 {name=l138 lab=XO}
C {lab_pin.sym} 1520 1730 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1520 1700 0 0 {name=l140 lab=VSS}
T {MD1: POB pre-inverter, copy of MC1} 40 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MD1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l141 lab=XOB}
C {lab_pin.sym} -20 1920 0 0 {name=l142 lab=CK}
C {lab_pin.sym} 20 1890 0 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 20 1920 0 0 {name=l144 lab=AVDD}
T {MD2: POB pre-inverter pull-down} 540 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1920 0 0 {name=MD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l145 lab=XOB}
C {lab_pin.sym} 480 1920 0 0 {name=l146 lab=CK}
C {lab_pin.sym} 520 1950 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 520 1920 0 0 {name=l148 lab=VSS}
T {MD3: POB driver, copy of MC3} 1040 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1920 0 0 {name=MD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 0 {name=l149 lab=POB}
C {lab_pin.sym} 980 1920 0 0 {name=l150 lab=XOB}
C {lab_pin.sym} 1020 1890 0 0 {name=l151 lab=AVDD}
C {lab_pin.sym} 1020 1920 0 0 {name=l152 lab=AVDD}
T {MD4: POB driver pull-down} 1540 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1920 0 0 {name=MD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l153 lab=POB}
C {lab_pin.sym} 1480 1920 0 0 {name=l154 lab=XOB}
C {lab_pin.sym} 1520 1950 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1520 1920 0 0 {name=l156 lab=VSS}
C {opin.sym} -400 140 0 0 {name=p8 lab=PO}
C {opin.sym} -400 160 0 0 {name=p9 lab=POB}
