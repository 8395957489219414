v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopamp: chopped folded-cascode + class-A Miller amplifier, VAMP = VP(1+G) - G VS, G = Rc/Rd} -400 -260 0 0 0.3 0.3 {}
T {G = Rc/Rd = 75/6 equal rhigh units (~20.9 kohm): 16.0 mV/C at tt from the transfer bench with the 8 : 64 : 8 unit core. Change G in steps of 1/6: remove the last unit RC75 and relabel the M pin of RC74 to VN (G - 1/6), or add a unit between RC75 and VN (G + 1/6). Rd sets the current it adds to QS, and with it the slope of VS: a larger Rd steepens VS, so G and Rd were chosen together. With the 13 kohm VS source in series with Rd the transfer slope is Rc/(Rd + 13 kohm).} -400 -230 0 0 0.3 0.3 {}
T {Chopping: phase A VN->G1, VP->G2, F1->S1, F2->S2, M1->T1, M2->T2; phase B the crossed connections. Input chopper breaks before make (PH1/PH2, NMOS with half-width dummies); output and mirror choppers swap at the CK edge on PO/POB with a short overlap of their own, so the folding and mirror nodes never float and the cascode sources are not joined through the input chopper's gap.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 80 0 0 {name=p5 lab=VP}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VS}
C {opin.sym} -400 120 0 0 {name=p7 lab=VAMP}
C {iopin.sym} -400 130 0 0 {name=p13 lab=VFB}
C {ipin.sym} -400 140 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p9 lab=PH1}
C {ipin.sym} -400 180 0 0 {name=p10 lab=PH1B}
C {ipin.sym} -400 200 0 0 {name=p11 lab=PH2}
C {ipin.sym} -400 220 0 0 {name=p12 lab=PH2B}
C {ipin.sym} -400 240 0 0 {name=p14 lab=PO}
C {ipin.sym} -400 260 0 0 {name=p15 lab=POB}
T {MNB0: diode master for IB 1 uA; W/L 1/6: gm/I ~5 so sinks add little offset; unit of all NMOS sources} -60 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB0 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {MNB1: 1 uA unit into the PMOS bias diode MPB0} 360 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MNB1 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 400 400 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 440 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l8 lab=VSS}
T {MPB0: PMOS bias diode, 1 uA; tail MPT is its copy} 780 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MPB0 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 820 400 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 860 370 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 860 400 0 0 {name=l12 lab=AVDD}
T {MNB2: 1 uA unit into the PMOS-cascode bias diode} 1200 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MNB2 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 1240 400 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 1280 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l16 lab=VSS}
T {MPCB: PMOS diode W/L 1/4 at 1 uA: VCP ~AVDD - 1.2 V leaves ~0.25 V on the load mirror (Vdsat ~0.15 V)} 1620 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MPCB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l17 lab=VCP}
C {lab_pin.sym} 1660 400 0 1 {name=l18 lab=VCP}
C {lab_pin.sym} 1700 370 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 1700 400 0 0 {name=l20 lab=AVDD}
T {MPB1: 1 uA copy of the tail into the NMOS-cascode bias diode} 2040 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPB1 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l21 lab=VCN}
C {lab_pin.sym} 2080 400 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 2120 370 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 2120 400 0 0 {name=l24 lab=AVDD}
T {MNCB: long NMOS diode: VCN ~1.2 V puts the folding nodes ~0.45 V, above sink Vdsat} -60 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MNCB l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l25 lab=VCN}
C {lab_pin.sym} -20 620 0 1 {name=l26 lab=VCN}
C {lab_pin.sym} 20 650 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 620 0 0 {name=l28 lab=VSS}
T {MPT: tail 1 uA: 0.5 uA per side keeps gm1 ~14 uS, Cc 6.5 pF for the loop UGF} 360 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 620 0 0 {name=MPT l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 400 620 0 1 {name=l30 lab=VBP}
C {lab_pin.sym} 440 590 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 440 620 0 0 {name=l32 lab=AVDD}
T {MP1: input pair, weak inversion: gm/I ~25; WL 160 um2 -> sigma dVt 0.5 mV; body to source} 780 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 620 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 0 {name=l33 lab=F1}
C {lab_pin.sym} 820 620 0 1 {name=l34 lab=G1}
C {lab_pin.sym} 860 590 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 860 620 0 0 {name=l36 lab=TAIL}
T {MP2: input pair twin of MP1} 1200 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 620 0 0 {name=MP2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l37 lab=F2}
C {lab_pin.sym} 1240 620 0 1 {name=l38 lab=G2}
C {lab_pin.sym} 1280 590 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1280 620 0 0 {name=l40 lab=TAIL}
T {MN1: folding sink 1 uA, gm/I ~5: its dVt enters the input at gm ratio ~0.35} 1620 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MN1 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l41 lab=F1}
C {lab_pin.sym} 1660 620 0 1 {name=l42 lab=IB}
C {lab_pin.sym} 1700 650 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 620 0 0 {name=l44 lab=VSS}
T {MN2: folding sink twin of MN1} 2040 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 620 0 0 {name=MN2 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l45 lab=F2}
C {lab_pin.sym} 2080 620 0 1 {name=l46 lab=IB}
C {lab_pin.sym} 2120 650 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 620 0 0 {name=l48 lab=VSS}
T {MSO1: output chopper, phase A straight, gated by PO: PO and POB cross at the CK edge, so F1, F2 never float and S1, S2 are never joined through the input gap; minimum switch, Ron << 1/gm of cascode} -60 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MSO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l49 lab=F1}
C {lab_pin.sym} -20 840 0 1 {name=l50 lab=PO}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=S1}
C {lab_pin.sym} 20 840 0 0 {name=l52 lab=VSS}
T {MSO2: output chopper, phase A straight (PO)} 360 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=MSO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l53 lab=F2}
C {lab_pin.sym} 400 840 0 1 {name=l54 lab=PO}
C {lab_pin.sym} 440 870 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 440 840 0 0 {name=l56 lab=VSS}
T {MSO3: output chopper, phase B crossed, gated by POB} 780 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=MSO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l57 lab=F1}
C {lab_pin.sym} 820 840 0 1 {name=l58 lab=POB}
C {lab_pin.sym} 860 870 0 0 {name=l59 lab=S2}
C {lab_pin.sym} 860 840 0 0 {name=l60 lab=VSS}
T {MSO4: output chopper, phase B crossed (POB)} 1200 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=MSO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l61 lab=F2}
C {lab_pin.sym} 1240 840 0 1 {name=l62 lab=POB}
C {lab_pin.sym} 1280 870 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 1280 840 0 0 {name=l64 lab=VSS}
T {MNC1: NMOS cascode 0.5 uA, W/L 1; large WL: its dVt, swapped by the output chopper onto the folding-node capacitance, pumps a residual offset (1.0 uV per mV at tt, sigma dVt 0.7 mV)} 1620 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 840 0 0 {name=MNC1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l65 lab=D1}
C {lab_pin.sym} 1660 840 0 1 {name=l66 lab=VCN}
C {lab_pin.sym} 1700 870 0 0 {name=l67 lab=S1}
C {lab_pin.sym} 1700 840 0 0 {name=l68 lab=VSS}
T {MNC2: NMOS cascode twin} 2040 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 840 0 0 {name=MNC2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l69 lab=OUT1}
C {lab_pin.sym} 2080 840 0 1 {name=l70 lab=VCN}
C {lab_pin.sym} 2120 870 0 0 {name=l71 lab=S2}
C {lab_pin.sym} 2120 840 0 0 {name=l72 lab=VSS}
T {MPC1: PMOS cascode 0.5 uA, W/L 1; WL 64 for the same reason as MNC (mirror chopper, 0.2 uV per mV at tt)} -60 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=MPC1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l73 lab=D1}
C {lab_pin.sym} -20 1060 0 1 {name=l74 lab=VCP}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=T1}
C {lab_pin.sym} 20 1060 0 0 {name=l76 lab=AVDD}
T {MPC2: PMOS cascode twin, drives the first-stage output OUT1} 360 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1060 0 0 {name=MPC2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1090 0 0 {name=l77 lab=OUT1}
C {lab_pin.sym} 400 1060 0 1 {name=l78 lab=VCP}
C {lab_pin.sym} 440 1030 0 0 {name=l79 lab=T2}
C {lab_pin.sym} 440 1060 0 0 {name=l80 lab=AVDD}
T {MSM1: mirror chopper, phase A straight, gated by POB (low in phase A); minimum PMOS switch} 780 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1060 0 0 {name=MSM1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l81 lab=M1}
C {lab_pin.sym} 820 1060 0 1 {name=l82 lab=POB}
C {lab_pin.sym} 860 1030 0 0 {name=l83 lab=T1}
C {lab_pin.sym} 860 1060 0 0 {name=l84 lab=AVDD}
T {MSM2: mirror chopper, phase A straight (POB)} 1200 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1060 0 0 {name=MSM2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1090 0 0 {name=l85 lab=M2}
C {lab_pin.sym} 1240 1060 0 1 {name=l86 lab=POB}
C {lab_pin.sym} 1280 1030 0 0 {name=l87 lab=T2}
C {lab_pin.sym} 1280 1060 0 0 {name=l88 lab=AVDD}
T {MSM3: mirror chopper, phase B crossed, gated by PO} 1620 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1060 0 0 {name=MSM3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l89 lab=M1}
C {lab_pin.sym} 1660 1060 0 1 {name=l90 lab=PO}
C {lab_pin.sym} 1700 1030 0 0 {name=l91 lab=T2}
C {lab_pin.sym} 1700 1060 0 0 {name=l92 lab=AVDD}
T {MSM4: mirror chopper, phase B crossed (PO)} 2040 1110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1060 0 0 {name=MSM4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 0 {name=l93 lab=M2}
C {lab_pin.sym} 2080 1060 0 1 {name=l94 lab=PO}
C {lab_pin.sym} 2120 1030 0 0 {name=l95 lab=T1}
C {lab_pin.sym} 2120 1060 0 0 {name=l96 lab=AVDD}
T {MPM1: load mirror 0.5 uA, W/L 1 (gm/I ~8, Vdsat ~0.2 V); WL 64: sigma 0.8 mV x gm ratio 0.3} -60 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MPM1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l97 lab=M1}
C {lab_pin.sym} -20 1280 0 1 {name=l98 lab=D1}
C {lab_pin.sym} 20 1250 0 0 {name=l99 lab=AVDD}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=AVDD}
T {MPM2: load mirror twin} 360 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MPM2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1310 0 0 {name=l101 lab=M2}
C {lab_pin.sym} 400 1280 0 1 {name=l102 lab=D1}
C {lab_pin.sym} 440 1250 0 0 {name=l103 lab=AVDD}
C {lab_pin.sym} 440 1280 0 0 {name=l104 lab=AVDD}
T {MSI1N: input chopper phase A VN->G1; NMOS only, as a PMOS with its well at AVDD never conducts at 0.72 V; 0.6 um so that its dummy can be half} 780 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MSI1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l105 lab=VN}
C {lab_pin.sym} 820 1280 0 1 {name=l106 lab=PH1}
C {lab_pin.sym} 860 1310 0 0 {name=l107 lab=G1}
C {lab_pin.sym} 860 1280 0 0 {name=l108 lab=VSS}
T {MSD1: dummy of MSI1N, half width, source and drain on G1, complementary phase: takes back the channel charge MSI1N leaves on G1} 1200 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MSD1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l109 lab=G1}
C {lab_pin.sym} 1240 1280 0 1 {name=l110 lab=PH1B}
C {lab_pin.sym} 1280 1250 0 0 {name=l111 lab=G1}
C {lab_pin.sym} 1280 1280 0 0 {name=l112 lab=VSS}
T {MSI2N: input chopper phase A VP->G2} 1620 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MSI2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l113 lab=VP}
C {lab_pin.sym} 1660 1280 0 1 {name=l114 lab=PH1}
C {lab_pin.sym} 1700 1310 0 0 {name=l115 lab=G2}
C {lab_pin.sym} 1700 1280 0 0 {name=l116 lab=VSS}
T {MSD2: dummy of MSI2N on G2 (PH1B)} 2040 1330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=MSD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 0 {name=l117 lab=G2}
C {lab_pin.sym} 2080 1280 0 1 {name=l118 lab=PH1B}
C {lab_pin.sym} 2120 1250 0 0 {name=l119 lab=G2}
C {lab_pin.sym} 2120 1280 0 0 {name=l120 lab=VSS}
T {MSI3N: input chopper phase B VN->G2} -60 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MSI3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=VN}
C {lab_pin.sym} -20 1500 0 1 {name=l122 lab=PH2}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=G2}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSS}
T {MSD3: dummy of MSI3N on G2 (PH2B)} 360 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=MSD3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l125 lab=G2}
C {lab_pin.sym} 400 1500 0 1 {name=l126 lab=PH2B}
C {lab_pin.sym} 440 1470 0 0 {name=l127 lab=G2}
C {lab_pin.sym} 440 1500 0 0 {name=l128 lab=VSS}
T {MSI4N: input chopper phase B VP->G1} 780 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1500 0 0 {name=MSI4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l129 lab=VP}
C {lab_pin.sym} 820 1500 0 1 {name=l130 lab=PH2}
C {lab_pin.sym} 860 1530 0 0 {name=l131 lab=G1}
C {lab_pin.sym} 860 1500 0 0 {name=l132 lab=VSS}
T {MSD4: dummy of MSI4N on G1 (PH2B)} 1200 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1500 0 0 {name=MSD4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l133 lab=G1}
C {lab_pin.sym} 1240 1500 0 1 {name=l134 lab=PH2B}
C {lab_pin.sym} 1280 1470 0 0 {name=l135 lab=G1}
C {lab_pin.sym} 1280 1500 0 0 {name=l136 lab=VSS}
T {CVP: 1 pF on VP, twin of CVN: the input switches see equal capacitance on VP and VN, so their clock-edge charge splits alike and no net current is pumped from VN to VP (without: ~150 pA, 40 uV residual)} 1620 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1500 0 0 {name=CVP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1470 0 0 {name=l137 lab=VP}
C {lab_pin.sym} 1680 1530 0 0 {name=l138 lab=VSS}
T {CVN: 1 pF on VN, twin of CVP; pole with Rd||Rc at 1.7 MHz, far above the loop UGF} 2040 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CVN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l139 lab=VN}
C {lab_pin.sym} 2100 1530 0 0 {name=l140 lab=VSS}
T {MPO: output PMOS 3 uA: six mirror units, same density as MPM so no systematic offset; Vdsat ~0.2 V for VAMP 2.2 V at AVDD 2.7} -60 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1720 0 0 {name=MPO l=8u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=l141 lab=VAMP}
C {lab_pin.sym} -20 1720 0 1 {name=l142 lab=OUT1}
C {lab_pin.sym} 20 1690 0 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 20 1720 0 0 {name=l144 lab=AVDD}
T {MNO: class-A sink 3 uA (3 units): sinks the Rc current at low VAMP and slews rcfilt} 360 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1720 0 0 {name=MNO l=24u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1690 0 0 {name=l145 lab=VAMP}
C {lab_pin.sym} 400 1720 0 1 {name=l146 lab=IB}
C {lab_pin.sym} 440 1750 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 440 1720 0 0 {name=l148 lab=VSS}
T {CC: Miller cap 6.5 pF (66 x 66 um): GBW = gm1/(2 pi Cc) ~ 240 kHz, loop UGF ~17 kHz at beta 1/13.8; top plate on OUT1} 780 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 840 1720 0 0 {name=CC model=cap_cmim w=66e-6 l=66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1690 0 0 {name=l149 lab=OUT1}
C {lab_pin.sym} 840 1750 0 0 {name=l150 lab=VAMP}
T {MNEN0: EN low: master gate to VSS, every NMOS source off} 1200 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1720 0 0 {name=MNEN0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 0 {name=l151 lab=IB}
C {lab_pin.sym} 1240 1720 0 1 {name=l152 lab=ENB}
C {lab_pin.sym} 1280 1750 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1280 1720 0 0 {name=l154 lab=VSS}
T {MPEN0: EN low: PMOS bias to AVDD, tail and MPB1 off} 1620 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1720 0 0 {name=MPEN0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1750 0 0 {name=l155 lab=VBP}
C {lab_pin.sym} 1660 1720 0 1 {name=l156 lab=EN}
C {lab_pin.sym} 1700 1690 0 0 {name=l157 lab=AVDD}
C {lab_pin.sym} 1700 1720 0 0 {name=l158 lab=AVDD}
T {MPEN1: EN low: PMOS cascodes off} 2040 1770 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1720 0 0 {name=MPEN1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1750 0 0 {name=l159 lab=VCP}
C {lab_pin.sym} 2080 1720 0 1 {name=l160 lab=EN}
C {lab_pin.sym} 2120 1690 0 0 {name=l161 lab=AVDD}
C {lab_pin.sym} 2120 1720 0 0 {name=l162 lab=AVDD}
T {MPEN2: EN low: OUT1 to AVDD, output PMOS off. Narrow and long: its off-leakage into OUT1 at fast 85 C is an offset outside the choppers; MPEN3 cancels the rest} -60 1990 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1940 0 0 {name=MPEN2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l163 lab=OUT1}
C {lab_pin.sym} -20 1940 0 1 {name=l164 lab=EN}
C {lab_pin.sym} 20 1910 0 0 {name=l165 lab=AVDD}
C {lab_pin.sym} 20 1940 0 0 {name=l166 lab=AVDD}
T {MPEN3: EN low: mirror gate D1 to AVDD. Twin of MPEN2: leakage into D1 is mirrored to OUT1 with opposite sign, cancelling that of MPEN2} 360 1990 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1940 0 0 {name=MPEN3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1970 0 0 {name=l167 lab=D1}
C {lab_pin.sym} 400 1940 0 1 {name=l168 lab=EN}
C {lab_pin.sym} 440 1910 0 0 {name=l169 lab=AVDD}
C {lab_pin.sym} 440 1940 0 0 {name=l170 lab=AVDD}
T {MNEN1: EN low: NMOS cascode bias to VSS} 780 1990 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1940 0 0 {name=MNEN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1910 0 0 {name=l171 lab=VCN}
C {lab_pin.sym} 820 1940 0 1 {name=l172 lab=ENB}
C {lab_pin.sym} 860 1970 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 860 1940 0 0 {name=l174 lab=VSS}
T {MNEN2: EN low: VAMP pulled to VSS} 1200 1990 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1940 0 0 {name=MNEN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1910 0 0 {name=l175 lab=VAMP}
C {lab_pin.sym} 1240 1940 0 1 {name=l176 lab=ENB}
C {lab_pin.sym} 1280 1970 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1280 1940 0 0 {name=l178 lab=VSS}
T {RD1: Rd unit ~20.9 kohm (W 1 um, L 14 um); Rd = 6 units ~125 kohm} 1620 1990 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1680 1940 0 0 {name=RD1 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1910 0 0 {name=l179 lab=VS}
C {lab_pin.sym} 1680 1970 0 0 {name=l180 lab=RD1}
C {sg13g2_pr/rhigh.sym} 2100 1940 0 0 {name=RD2 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1910 0 0 {name=l181 lab=RD1}
C {lab_pin.sym} 2100 1970 0 0 {name=l182 lab=RD2}
C {sg13g2_pr/rhigh.sym} 0 2160 0 0 {name=RD3 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=l183 lab=RD2}
C {lab_pin.sym} 0 2190 0 0 {name=l184 lab=RD3}
C {sg13g2_pr/rhigh.sym} 420 2160 0 0 {name=RD4 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2130 0 0 {name=l185 lab=RD3}
C {lab_pin.sym} 420 2190 0 0 {name=l186 lab=RD4}
C {sg13g2_pr/rhigh.sym} 840 2160 0 0 {name=RD5 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2130 0 0 {name=l187 lab=RD4}
C {lab_pin.sym} 840 2190 0 0 {name=l188 lab=RD5}
C {sg13g2_pr/rhigh.sym} 0 5020 0 0 {name=RD6 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4990 0 0 {name=l2003 lab=RD5}
C {lab_pin.sym} 0 5050 0 0 {name=l2004 lab=VN}
T {RC1: Rc unit, same as the Rd units; its top is VFB, joined to VAMP by the level above (the loop bench breaks the loop there); Rc = 75 units ~1.57 Mohm, G = 75/6} 1200 2210 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1260 2160 0 0 {name=RC1 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2130 0 0 {name=l189 lab=VFB}
C {lab_pin.sym} 1260 2190 0 0 {name=l190 lab=RC1}
C {sg13g2_pr/rhigh.sym} 1680 2160 0 0 {name=RC2 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2130 0 0 {name=l191 lab=RC1}
C {lab_pin.sym} 1680 2190 0 0 {name=l192 lab=RC2}
C {sg13g2_pr/rhigh.sym} 2100 2160 0 0 {name=RC3 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2130 0 0 {name=l193 lab=RC2}
C {lab_pin.sym} 2100 2190 0 0 {name=l194 lab=RC3}
C {sg13g2_pr/rhigh.sym} 0 2380 0 0 {name=RC4 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2350 0 0 {name=l195 lab=RC3}
C {lab_pin.sym} 0 2410 0 0 {name=l196 lab=RC4}
C {sg13g2_pr/rhigh.sym} 420 2380 0 0 {name=RC5 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2350 0 0 {name=l197 lab=RC4}
C {lab_pin.sym} 420 2410 0 0 {name=l198 lab=RC5}
C {sg13g2_pr/rhigh.sym} 840 2380 0 0 {name=RC6 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2350 0 0 {name=l199 lab=RC5}
C {lab_pin.sym} 840 2410 0 0 {name=l200 lab=RC6}
C {sg13g2_pr/rhigh.sym} 1260 2380 0 0 {name=RC7 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2350 0 0 {name=l201 lab=RC6}
C {lab_pin.sym} 1260 2410 0 0 {name=l202 lab=RC7}
C {sg13g2_pr/rhigh.sym} 1680 2380 0 0 {name=RC8 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2350 0 0 {name=l203 lab=RC7}
C {lab_pin.sym} 1680 2410 0 0 {name=l204 lab=RC8}
C {sg13g2_pr/rhigh.sym} 2100 2380 0 0 {name=RC9 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2350 0 0 {name=l205 lab=RC8}
C {lab_pin.sym} 2100 2410 0 0 {name=l206 lab=RC9}
C {sg13g2_pr/rhigh.sym} 0 2600 0 0 {name=RC10 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l207 lab=RC9}
C {lab_pin.sym} 0 2630 0 0 {name=l208 lab=RC10}
C {sg13g2_pr/rhigh.sym} 420 2600 0 0 {name=RC11 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l209 lab=RC10}
C {lab_pin.sym} 420 2630 0 0 {name=l210 lab=RC11}
C {sg13g2_pr/rhigh.sym} 840 2600 0 0 {name=RC12 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l211 lab=RC11}
C {lab_pin.sym} 840 2630 0 0 {name=l212 lab=RC12}
C {sg13g2_pr/rhigh.sym} 1260 2600 0 0 {name=RC13 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l213 lab=RC12}
C {lab_pin.sym} 1260 2630 0 0 {name=l214 lab=RC13}
C {sg13g2_pr/rhigh.sym} 1680 2600 0 0 {name=RC14 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l215 lab=RC13}
C {lab_pin.sym} 1680 2630 0 0 {name=l216 lab=RC14}
C {sg13g2_pr/rhigh.sym} 2100 2600 0 0 {name=RC15 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l217 lab=RC14}
C {lab_pin.sym} 2100 2630 0 0 {name=l218 lab=RC15}
C {sg13g2_pr/rhigh.sym} 0 2820 0 0 {name=RC16 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2790 0 0 {name=l219 lab=RC15}
C {lab_pin.sym} 0 2850 0 0 {name=l220 lab=RC16}
C {sg13g2_pr/rhigh.sym} 420 2820 0 0 {name=RC17 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2790 0 0 {name=l221 lab=RC16}
C {lab_pin.sym} 420 2850 0 0 {name=l222 lab=RC17}
C {sg13g2_pr/rhigh.sym} 840 2820 0 0 {name=RC18 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2790 0 0 {name=l223 lab=RC17}
C {lab_pin.sym} 840 2850 0 0 {name=l224 lab=RC18}
C {sg13g2_pr/rhigh.sym} 1260 2820 0 0 {name=RC19 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2790 0 0 {name=l225 lab=RC18}
C {lab_pin.sym} 1260 2850 0 0 {name=l226 lab=RC19}
C {sg13g2_pr/rhigh.sym} 1680 2820 0 0 {name=RC20 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2790 0 0 {name=l227 lab=RC19}
C {lab_pin.sym} 1680 2850 0 0 {name=l228 lab=RC20}
C {sg13g2_pr/rhigh.sym} 2100 2820 0 0 {name=RC21 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2790 0 0 {name=l229 lab=RC20}
C {lab_pin.sym} 2100 2850 0 0 {name=l230 lab=RC21}
C {sg13g2_pr/rhigh.sym} 0 3040 0 0 {name=RC22 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3010 0 0 {name=l231 lab=RC21}
C {lab_pin.sym} 0 3070 0 0 {name=l232 lab=RC22}
C {sg13g2_pr/rhigh.sym} 420 3040 0 0 {name=RC23 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3010 0 0 {name=l233 lab=RC22}
C {lab_pin.sym} 420 3070 0 0 {name=l234 lab=RC23}
C {sg13g2_pr/rhigh.sym} 840 3040 0 0 {name=RC24 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3010 0 0 {name=l235 lab=RC23}
C {lab_pin.sym} 840 3070 0 0 {name=l236 lab=RC24}
C {sg13g2_pr/rhigh.sym} 1260 3040 0 0 {name=RC25 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3010 0 0 {name=l237 lab=RC24}
C {lab_pin.sym} 1260 3070 0 0 {name=l238 lab=RC25}
C {sg13g2_pr/rhigh.sym} 1680 3040 0 0 {name=RC26 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3010 0 0 {name=l239 lab=RC25}
C {lab_pin.sym} 1680 3070 0 0 {name=l240 lab=RC26}
C {sg13g2_pr/rhigh.sym} 2100 3040 0 0 {name=RC27 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3010 0 0 {name=l241 lab=RC26}
C {lab_pin.sym} 2100 3070 0 0 {name=l242 lab=RC27}
C {sg13g2_pr/rhigh.sym} 0 3260 0 0 {name=RC28 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3230 0 0 {name=l243 lab=RC27}
C {lab_pin.sym} 0 3290 0 0 {name=l244 lab=RC28}
C {sg13g2_pr/rhigh.sym} 420 3260 0 0 {name=RC29 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3230 0 0 {name=l245 lab=RC28}
C {lab_pin.sym} 420 3290 0 0 {name=l246 lab=RC29}
C {sg13g2_pr/rhigh.sym} 840 3260 0 0 {name=RC30 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3230 0 0 {name=l247 lab=RC29}
C {lab_pin.sym} 840 3290 0 0 {name=l248 lab=RC30}
C {sg13g2_pr/rhigh.sym} 1260 3260 0 0 {name=RC31 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3230 0 0 {name=l249 lab=RC30}
C {lab_pin.sym} 1260 3290 0 0 {name=l250 lab=RC31}
C {sg13g2_pr/rhigh.sym} 1680 3260 0 0 {name=RC32 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3230 0 0 {name=l251 lab=RC31}
C {lab_pin.sym} 1680 3290 0 0 {name=l252 lab=RC32}
C {sg13g2_pr/rhigh.sym} 2100 3260 0 0 {name=RC33 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3230 0 0 {name=l253 lab=RC32}
C {lab_pin.sym} 2100 3290 0 0 {name=l254 lab=RC33}
C {sg13g2_pr/rhigh.sym} 0 3480 0 0 {name=RC34 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3450 0 0 {name=l255 lab=RC33}
C {lab_pin.sym} 0 3510 0 0 {name=l256 lab=RC34}
C {sg13g2_pr/rhigh.sym} 420 3480 0 0 {name=RC35 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3450 0 0 {name=l257 lab=RC34}
C {lab_pin.sym} 420 3510 0 0 {name=l258 lab=RC35}
C {sg13g2_pr/rhigh.sym} 840 3480 0 0 {name=RC36 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3450 0 0 {name=l259 lab=RC35}
C {lab_pin.sym} 840 3510 0 0 {name=l260 lab=RC36}
C {sg13g2_pr/rhigh.sym} 1260 3480 0 0 {name=RC37 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3450 0 0 {name=l261 lab=RC36}
C {lab_pin.sym} 1260 3510 0 0 {name=l262 lab=RC37}
C {sg13g2_pr/rhigh.sym} 1680 3480 0 0 {name=RC38 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3450 0 0 {name=l263 lab=RC37}
C {lab_pin.sym} 1680 3510 0 0 {name=l264 lab=RC38}
C {sg13g2_pr/rhigh.sym} 2100 3480 0 0 {name=RC39 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3450 0 0 {name=l265 lab=RC38}
C {lab_pin.sym} 2100 3510 0 0 {name=l266 lab=RC39}
C {sg13g2_pr/rhigh.sym} 0 3700 0 0 {name=RC40 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3670 0 0 {name=l267 lab=RC39}
C {lab_pin.sym} 0 3730 0 0 {name=l268 lab=RC40}
C {sg13g2_pr/rhigh.sym} 420 3700 0 0 {name=RC41 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3670 0 0 {name=l269 lab=RC40}
C {lab_pin.sym} 420 3730 0 0 {name=l270 lab=RC41}
C {sg13g2_pr/rhigh.sym} 840 3700 0 0 {name=RC42 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3670 0 0 {name=l271 lab=RC41}
C {lab_pin.sym} 840 3730 0 0 {name=l272 lab=RC42}
C {sg13g2_pr/rhigh.sym} 1260 3700 0 0 {name=RC43 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3670 0 0 {name=l273 lab=RC42}
C {lab_pin.sym} 1260 3730 0 0 {name=l274 lab=RC43}
C {sg13g2_pr/rhigh.sym} 1680 3700 0 0 {name=RC44 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3670 0 0 {name=l275 lab=RC43}
C {lab_pin.sym} 1680 3730 0 0 {name=l276 lab=RC44}
C {sg13g2_pr/rhigh.sym} 2100 3700 0 0 {name=RC45 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3670 0 0 {name=l277 lab=RC44}
C {lab_pin.sym} 2100 3730 0 0 {name=l278 lab=RC45}
C {sg13g2_pr/rhigh.sym} 0 3920 0 0 {name=RC46 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3890 0 0 {name=l279 lab=RC45}
C {lab_pin.sym} 0 3950 0 0 {name=l280 lab=RC46}
C {sg13g2_pr/rhigh.sym} 420 3920 0 0 {name=RC47 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3890 0 0 {name=l281 lab=RC46}
C {lab_pin.sym} 420 3950 0 0 {name=l282 lab=RC47}
C {sg13g2_pr/rhigh.sym} 840 3920 0 0 {name=RC48 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3890 0 0 {name=l283 lab=RC47}
C {lab_pin.sym} 840 3950 0 0 {name=l284 lab=RC48}
C {sg13g2_pr/rhigh.sym} 1260 3920 0 0 {name=RC49 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3890 0 0 {name=l285 lab=RC48}
C {lab_pin.sym} 1260 3950 0 0 {name=l286 lab=RC49}
C {sg13g2_pr/rhigh.sym} 1680 3920 0 0 {name=RC50 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3890 0 0 {name=l287 lab=RC49}
C {lab_pin.sym} 1680 3950 0 0 {name=l288 lab=RC50}
C {sg13g2_pr/rhigh.sym} 2100 3920 0 0 {name=RC51 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3890 0 0 {name=l289 lab=RC50}
C {lab_pin.sym} 2100 3950 0 0 {name=l290 lab=RC51}
C {sg13g2_pr/rhigh.sym} 0 4140 0 0 {name=RC52 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4110 0 0 {name=l291 lab=RC51}
C {lab_pin.sym} 0 4170 0 0 {name=l292 lab=RC52}
C {sg13g2_pr/rhigh.sym} 420 4140 0 0 {name=RC53 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4110 0 0 {name=l293 lab=RC52}
C {lab_pin.sym} 420 4170 0 0 {name=l294 lab=RC53}
C {sg13g2_pr/rhigh.sym} 840 4140 0 0 {name=RC54 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4110 0 0 {name=l295 lab=RC53}
C {lab_pin.sym} 840 4170 0 0 {name=l296 lab=RC54}
C {sg13g2_pr/rhigh.sym} 1260 4140 0 0 {name=RC55 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4110 0 0 {name=l297 lab=RC54}
C {lab_pin.sym} 1260 4170 0 0 {name=l298 lab=RC55}
C {sg13g2_pr/rhigh.sym} 1680 4140 0 0 {name=RC56 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4110 0 0 {name=l299 lab=RC55}
C {lab_pin.sym} 1680 4170 0 0 {name=l300 lab=RC56}
C {sg13g2_pr/rhigh.sym} 2100 4140 0 0 {name=RC57 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4110 0 0 {name=l301 lab=RC56}
C {lab_pin.sym} 2100 4170 0 0 {name=l302 lab=RC57}
C {sg13g2_pr/rhigh.sym} 0 4360 0 0 {name=RC58 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4330 0 0 {name=l303 lab=RC57}
C {lab_pin.sym} 0 4390 0 0 {name=l304 lab=RC58}
C {sg13g2_pr/rhigh.sym} 420 4360 0 0 {name=RC59 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4330 0 0 {name=l305 lab=RC58}
C {lab_pin.sym} 420 4390 0 0 {name=l306 lab=RC59}
C {sg13g2_pr/rhigh.sym} 840 4360 0 0 {name=RC60 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4330 0 0 {name=l307 lab=RC59}
C {lab_pin.sym} 840 4390 0 0 {name=l308 lab=RC60}
C {sg13g2_pr/rhigh.sym} 1260 4360 0 0 {name=RC61 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4330 0 0 {name=l309 lab=RC60}
C {lab_pin.sym} 1260 4390 0 0 {name=l310 lab=RC61}
C {sg13g2_pr/rhigh.sym} 1680 4360 0 0 {name=RC62 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4330 0 0 {name=l311 lab=RC61}
C {lab_pin.sym} 1680 4390 0 0 {name=l312 lab=RC62}
C {sg13g2_pr/rhigh.sym} 2100 4360 0 0 {name=RC63 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4330 0 0 {name=l313 lab=RC62}
C {lab_pin.sym} 2100 4390 0 0 {name=l314 lab=RC63}
C {sg13g2_pr/rhigh.sym} 0 4580 0 0 {name=RC64 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4550 0 0 {name=l315 lab=RC63}
C {lab_pin.sym} 0 4610 0 0 {name=l316 lab=RC64}
C {sg13g2_pr/rhigh.sym} 420 4580 0 0 {name=RC65 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4550 0 0 {name=l317 lab=RC64}
C {lab_pin.sym} 420 4610 0 0 {name=l318 lab=RC65}
C {sg13g2_pr/rhigh.sym} 840 4580 0 0 {name=RC66 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4550 0 0 {name=l319 lab=RC65}
C {lab_pin.sym} 840 4610 0 0 {name=l320 lab=RC66}
C {sg13g2_pr/rhigh.sym} 1260 4580 0 0 {name=RC67 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4550 0 0 {name=l321 lab=RC66}
C {lab_pin.sym} 1260 4610 0 0 {name=l322 lab=RC67}
C {sg13g2_pr/rhigh.sym} 1680 4580 0 0 {name=RC68 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4550 0 0 {name=l323 lab=RC67}
C {lab_pin.sym} 1680 4610 0 0 {name=l324 lab=RC68}
C {sg13g2_pr/rhigh.sym} 2100 4580 0 0 {name=RC69 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4550 0 0 {name=l325 lab=RC68}
C {lab_pin.sym} 2100 4610 0 0 {name=l326 lab=RC69}
C {sg13g2_pr/rhigh.sym} 0 4800 0 0 {name=RC70 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4770 0 0 {name=l327 lab=RC69}
C {lab_pin.sym} 0 4830 0 0 {name=l328 lab=RC70}
C {sg13g2_pr/rhigh.sym} 420 4800 0 0 {name=RC71 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4770 0 0 {name=l329 lab=RC70}
C {lab_pin.sym} 420 4830 0 0 {name=l330 lab=RC71}
C {sg13g2_pr/rhigh.sym} 840 4800 0 0 {name=RC72 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4770 0 0 {name=l331 lab=RC71}
C {lab_pin.sym} 840 4830 0 0 {name=l332 lab=RC72}
C {sg13g2_pr/rhigh.sym} 1260 4800 0 0 {name=RC73 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4770 0 0 {name=l333 lab=RC72}
C {lab_pin.sym} 1260 4830 0 0 {name=l334 lab=RC73}
C {sg13g2_pr/rhigh.sym} 1680 4800 0 0 {name=RC74 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4770 0 0 {name=l335 lab=RC73}
C {lab_pin.sym} 1680 4830 0 0 {name=l336 lab=RC74}
T {RC75: last Rc unit: G = 75/6 = 12.5 sets 16 mV/C at tt with the 8 : 64 : 8 unit core (transfer bench); remove or add units here to step G by 1/6} 2040 4850 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 2100 4800 0 0 {name=RC75 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4770 0 0 {name=l2001 lab=RC74}
C {lab_pin.sym} 2100 4830 0 0 {name=l2002 lab=VN}
