v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_dn: AVDD-level A to DVDD-level Y (Y = A). Two hv inverters on DVDD; A reaches only a thick gate,} -400 -200 0 0 0.25 0.25 {}
T {so AVDD never meets a thin gate and never feeds DVDD (no junction or channel from A to DVDD).} -400 -175 0 0 0.25 0.25 {}
T {M1: input pull-down, thick gate takes A at AVDD; W/L 0.5/0.45 beats M2 at A = 2.7 V, leaks < 30 pA} 40 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=AB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {M2: pull-up from DVDD only (no AVDD path); gate at AVDD > DVDD holds it hard off; L 0.6 cuts leakage} 540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 520 70 0 0 {name=l7 lab=DVDD}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=DVDD}
T {M3: output pull-down at DVDD levels, drives one stdcell input (few fF); L 0.6 for leakage} 1040 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {M4: output pull-up, 2x M3 for the weaker hv PMOS at DVDD 1.08 V} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M4 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1520 70 0 0 {name=l15 lab=DVDD}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=DVDD}
C {iopin.sym} -400 0 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=A}
C {opin.sym} -400 60 0 0 {name=p4 lab=Y}
