v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rcfilt: two-section RC ripple filter VAMP -> VOUT (2 pF ADC input outside, on VOUT)} -400 -260 0 0 0.3 0.3 {}
T {Sections: R1 660 kohm / C1 43.4 pF, R2 6.9 Mohm / (C2 2.5 pF + 2 pF ADC): tau ~30 us each; poles 3.8 and 7.2 kHz typ, slowest >= 2.5 kHz at slow -20 C; 100 kHz ripple -43 dB at fast 85 C.} -400 -230 0 0 0.3 0.3 {}
T {PRE high shorts R1 and R2 (precharge); EN low opens the series switch and pulls VOUT to VSS. No DC path in the signal chain.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 80 0 0 {name=p5 lab=PRE}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VAMP}
C {opin.sym} -400 120 0 0 {name=p7 lab=VOUT}
T {MPI: inverter PRE -> PREB for the PMOS halves of the precharge gates; minimum size} -60 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 lab=PREB}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=PRE}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=AVDD}
T {MNI: inverter NMOS, minimum} 360 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l5 lab=PREB}
C {lab_pin.sym} 400 400 0 1 {name=l6 lab=PRE}
C {lab_pin.sym} 440 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l8 lab=VSS}
T {MNS: series TG, NMOS half: conducts VAMP 0.48...1.5 V; Ron << R1, carries no DC} 780 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l9 lab=VAMP}
C {lab_pin.sym} 820 400 0 1 {name=l10 lab=EN}
C {lab_pin.sym} 860 430 0 0 {name=l11 lab=VA}
C {lab_pin.sym} 860 400 0 0 {name=l12 lab=VSS}
T {MPS: series TG, PMOS half: conducts VAMP up to 2.2 V} 1200 450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l13 lab=VAMP}
C {lab_pin.sym} 1240 400 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} 1280 370 0 0 {name=l15 lab=VA}
C {lab_pin.sym} 1280 400 0 0 {name=l16 lab=AVDD}
T {R1: R1 = 660 kohm: W 1 um, 10 segments of 43.6 um (b=9 bends); with C1 tau1 ~29 us} 1620 450 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1680 400 0 0 {name=R1 w=1e-6 l=43.6e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l17 lab=VA}
C {lab_pin.sym} 1680 430 0 0 {name=l18 lab=N1}
T {C1: C1 = 43.4 pF (4 x 85 x 85 um MIM): tau1 = R1 C1 ~29 us} 2040 450 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C1 model=cap_cmim w=85e-6 l=85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 2100 430 0 0 {name=l20 lab=VSS}
T {R2: R2 = 6.9 Mohm: W 0.5 um, 44 segments of 47.5 um (b=43); 10x R1, C2+2 pF ~C1/10, so section 2 hardly loads C1} -60 670 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=R2 w=0.5e-6 l=47.5e-6 model=rhigh body=VSS spiceprefix=X b=43 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 0 650 0 0 {name=l22 lab=VOUT}
T {C2: C2 = 2.5 pF, with the 2 pF ADC input: tau2 = R2 (C2 + 2 pF) ~29 us} 360 670 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 420 620 0 0 {name=C2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l23 lab=VOUT}
C {lab_pin.sym} 420 650 0 0 {name=l24 lab=VSS}
T {MNP1: precharge TG across R1, NMOS half} 780 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 620 0 0 {name=MNP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l25 lab=VA}
C {lab_pin.sym} 820 620 0 1 {name=l26 lab=PRE}
C {lab_pin.sym} 860 650 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 860 620 0 0 {name=l28 lab=VSS}
T {MPP1: precharge TG across R1, PMOS half} 1200 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 620 0 0 {name=MPP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l29 lab=VA}
C {lab_pin.sym} 1240 620 0 1 {name=l30 lab=PREB}
C {lab_pin.sym} 1280 590 0 0 {name=l31 lab=N1}
C {lab_pin.sym} 1280 620 0 0 {name=l32 lab=AVDD}
T {MNP2: precharge TG across R2, NMOS half: minimum, its release charge lands on 4.5 pF} 1620 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MNP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l33 lab=N1}
C {lab_pin.sym} 1660 620 0 1 {name=l34 lab=PRE}
C {lab_pin.sym} 1700 650 0 0 {name=l35 lab=VOUT}
C {lab_pin.sym} 1700 620 0 0 {name=l36 lab=VSS}
T {MPP2: precharge TG across R2, PMOS half, minimum (cancels NMOS feed-through)} 2040 670 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 620 0 0 {name=MPP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 650 0 0 {name=l37 lab=N1}
C {lab_pin.sym} 2080 620 0 1 {name=l38 lab=PREB}
C {lab_pin.sym} 2120 590 0 0 {name=l39 lab=VOUT}
C {lab_pin.sym} 2120 620 0 0 {name=l40 lab=AVDD}
T {MNPD: EN low: VOUT to VSS; long L keeps its off-leakage (a DC load on VOUT) in the fA range} -60 890 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MNPD l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} -20 840 0 1 {name=l42 lab=ENB}
C {lab_pin.sym} 20 870 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l44 lab=VSS}
