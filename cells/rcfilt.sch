v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rcfilt.sch: two-section RC ripple filter, VAMP to VOUT
============================================================} -100 -750 0 0 0.3 0.3 {}
T {The 2 pF ADC input lies outside, on VOUT.} -100 -620 0 0 0.3 0.3 {}
T {Sections R1 539 kohm with C1 58.9 pF, and R2 6.26 Mohm with C2 2.5 pF plus the 2 pF ADC, about 32 and 28 us. Poles at 3.9 and 7.0 kHz typical, 2.57 kHz at slow -20 C. 100 kHz ripple -42 dB at fast 85 C.} -100 -590 0 0 0.3 0.3 {}
T {PRE high shorts R1 and R2 for the precharge. EN low opens the series switch and pulls VOUT to VSS. The signal chain has no DC path.} -100 -560 0 0 0.3 0.3 {}
C {iopin.sym} -100 -480 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -100 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=ENB}
C {ipin.sym} 100 -215 0 0 {name=p5 lab=PRE}
C {ipin.sym} 100 100 0 0 {name=p6 lab=VAMP}
C {opin.sym} 1800 160 0 0 {name=p7 lab=VOUT}
T {MPI: inverter PRE -> PREB for the PMOS halves of the precharge gates, minimum size} -100 -350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -130 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 130 0 0 {name=MNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 130 2 1 {name=MPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 750 160 3 0 {name=R1 w=1e-6 l=35.2e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 230 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=8 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1250 160 3 0 {name=R2 w=0.5e-6 l=43.1e-6 model=rhigh body=VSS spiceprefix=X b=43 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 230 0 0 {name=C2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -30 0 0 {name=MNP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -30 2 0 {name=MPP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -30 0 0 {name=MNP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -30 2 0 {name=MPP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 230 0 0 {name=MNPD l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNI: inverter NMOS, minimum} -100 -80 0 0 0.12 0.12 {}
T {MNS: series TG, NMOS half, conducting VAMP 0.48...1.5 V. Ron << R1, and it carries no DC.} 160 260 0 0 0.12 0.12 {}
T {MPS: series TG, PMOS half, conducting VAMP up to 2.2 V} 160 280 0 0 0.12 0.12 {}
T {R1: 539 kohm in 10 segments of 35.2 um, W 1 um (b=9 bends). An ADC sampling kick returns mostly through R1, so section 1 is scaled to a lower R1 and a larger C1: 7 % off the track time at the same 100 kHz ripple.} 620 330 0 0 0.12 0.12 {}
T {C1: 58.9 pF, 8 MIM of 70 x 70 um, each within the kit cell limit of 8 pF} 620 350 0 0 0.12 0.12 {}
T {R2: 6.26 Mohm in 44 segments of 43.1 um, W 0.5 um (b=43). At 12x R1 with C2+2 pF ~C1/13, section 2 hardly loads C1.} 620 370 0 0 0.12 0.12 {}
T {C2: 2.5 pF, which with the 2 pF ADC input gives tau2 = R2 (C2 + 2 pF) ~28 us} 620 390 0 0 0.12 0.12 {}
T {MNP1: precharge TG across R1, NMOS half} 620 -400 0 0 0.12 0.12 {}
T {MPP1: precharge TG across R1, PMOS half} 620 -380 0 0 0.12 0.12 {}
T {MNP2: precharge TG across R2, NMOS half. It is minimum size because its release charge lands on 4.5 pF.} 620 -360 0 0 0.12 0.12 {}
T {MPP2: precharge TG across R2, PMOS half, minimum (cancels NMOS feed-through)} 620 -340 0 0 0.12 0.12 {}
T {MNPD: EN low pulls VOUT to VSS. The long L keeps its off-leakage (a DC load on VOUT) in the fA range.} 620 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 320 -350 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 320 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 420 -200 0 0 {name=l3 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 240 130 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 130 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 300 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 130 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 540 160 0 0 {name=l8 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1000 260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 160 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1500 260 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 230 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 280 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 680 -30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -30 0 0 {name=l17 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1180 -30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=AVDD}
N 240 -300 280 -300 {}
N 240 -300 240 -215 {}
N 240 -215 240 -130 {}
N 240 -130 280 -130 {}
N 100 -215 240 -215 {}
N 320 -270 320 -200 {}
N 320 -200 320 -160 {}
N 320 -350 320 -330 {}
N 320 -300 326 -300 {}
N 326 -350 326 -300 {}
N 320 -350 326 -350 {}
N 320 -100 320 -80 {}
N 320 -130 326 -130 {}
N 326 -130 326 -80 {}
N 320 -80 326 -80 {}
N 320 -200 880 -200 {}
N 880 -200 1380 -200 {}
N 880 -200 880 -30 {}
N 1380 -200 1380 -30 {}
N 100 100 280 100 {}
N 280 100 520 100 {}
N 280 130 300 130 {}
N 520 130 540 130 {}
N 280 160 520 160 {}
N 520 160 580 160 {}
N 580 160 720 160 {}
N 780 160 920 160 {}
N 920 160 1000 160 {}
N 1000 160 1080 160 {}
N 1080 160 1220 160 {}
N 1000 160 1000 200 {}
N 1280 160 1420 160 {}
N 1420 160 1500 160 {}
N 1500 160 1620 160 {}
N 1620 160 1800 160 {}
N 1500 160 1500 200 {}
N 1620 160 1620 200 {}
N 1620 260 1620 280 {}
N 1620 230 1626 230 {}
N 1626 230 1626 280 {}
N 1620 280 1626 280 {}
N 580 -60 580 160 {}
N 580 -60 660 -60 {}
N 660 -60 840 -60 {}
N 920 0 920 160 {}
N 840 0 920 0 {}
N 660 0 840 0 {}
N 660 -30 680 -30 {}
N 820 -30 840 -30 {}
N 1080 -60 1080 160 {}
N 1080 -60 1160 -60 {}
N 1160 -60 1340 -60 {}
N 1420 0 1420 160 {}
N 1340 0 1420 0 {}
N 1160 0 1340 0 {}
N 1160 -30 1180 -30 {}
N 1320 -30 1340 -30 {}
