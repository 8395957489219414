v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_up: DVDD-level A to AVDD-level Y (Y = A) and YB. Cross-coupled hv latch, no static current.} -400 -200 0 0 0.25 0.25 {}
T {DVDD-present sense: MS holds S low while DVDD is up; with DVDD absent S rises (MPU while Y high, CS on an} -400 -175 0 0 0.25 0.25 {}
T {AVDD ramp), MK keeps it, and MF forces the latch to Y low.} -400 -150 0 0 0.25 0.25 {}
T {MI2: DVDD inverter pull-up, hv; 2x MI1 for the weak hv PMOS at DVDD 1.08 V} 40 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=AB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=DVDD}
T {MI1: DVDD inverter pull-down, hv; makes AB for MN2} 540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
T {MN1: set pull-down, gate at DVDD; 2/0.45 gives ~70 uA at 1.08 V ss -20 C, >3x MP1} 1040 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {MN2: reset pull-down, copy of MN1 so both latch edges match} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1520 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=VSS}
T {MP1: cross-coupled load; 0.3/1 weak enough for MN1 to win, fast enough (ns) to restore} 40 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l17 lab=N1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=AVDD}
T {MP2: cross-coupled load, copy of MP1} 540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 480 320 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 520 290 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 520 320 0 0 {name=l24 lab=AVDD}
T {MF: S high forces N2 low (Y low); overpowers MP2 at any S above ~1 V} 1040 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=MF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 980 320 0 0 {name=l26 lab=S}
C {lab_pin.sym} 1020 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=VSS}
T {MYP: Y pull-up; drives ~20 fF in ~1 ns} 1540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 320 0 0 {name=MYP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1480 320 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 1520 290 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 1520 320 0 0 {name=l32 lab=AVDD}
T {MYN: Y pull-down} 40 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MYN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=Y}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VSS}
T {MZP: YB pull-up, copy of MYP} 540 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 540 0 0 {name=MZP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 480 540 0 0 {name=l38 lab=N2}
C {lab_pin.sym} 520 510 0 0 {name=l39 lab=AVDD}
C {lab_pin.sym} 520 540 0 0 {name=l40 lab=AVDD}
T {MZN: YB pull-down, copy of MYN} 1040 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 540 0 0 {name=MZN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l41 lab=YB}
C {lab_pin.sym} 980 540 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 1020 570 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 540 0 0 {name=l44 lab=VSS}
T {MS: DVDD present pulls S low; 17 uA at 1.08 V ss -20 C, >5x MK+MPU, so S resets when DVDD returns} 1540 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 540 0 0 {name=MS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l45 lab=S}
C {lab_pin.sym} 1480 540 0 0 {name=l46 lab=DVDD}
C {lab_pin.sym} 1520 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l48 lab=VSS}
T {MPU: pulls S up only while Y high (YB low); 0.15/60 sets the reading current (0.14-0.48 uA) and sets S in <1 us at ss -20 C. One device: series stacks of long PMOS stall ngspice} 40 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MPU l=60u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l49 lab=S}
C {lab_pin.sym} -20 760 0 0 {name=l50 lab=YB}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=AVDD}
C {lab_pin.sym} 20 760 0 0 {name=l52 lab=AVDD}
T {MK: keeper holds S high once set; long L so MS resets it at DVDD return} 540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 760 0 0 {name=MK l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 0 {name=l53 lab=S}
C {lab_pin.sym} 480 760 0 0 {name=l54 lab=SB}
C {lab_pin.sym} 520 730 0 0 {name=l55 lab=AVDD}
C {lab_pin.sym} 520 760 0 0 {name=l56 lab=AVDD}
T {MKP: keeper inverter pull-up} 1040 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 760 0 0 {name=MKP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 980 760 0 0 {name=l58 lab=S}
C {lab_pin.sym} 1020 730 0 0 {name=l59 lab=AVDD}
C {lab_pin.sym} 1020 760 0 0 {name=l60 lab=AVDD}
T {MKN: keeper inverter pull-down} 1540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 760 0 0 {name=MKN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 1480 760 0 0 {name=l62 lab=S}
C {lab_pin.sym} 1520 790 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 760 0 0 {name=l64 lab=VSS}
T {CS: ~55 fF S to AVDD: S rises with an AVDD ramp (DVDD absent) before leakage can hold it} 40 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=CS model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l65 lab=S}
C {lab_pin.sym} 0 1010 0 0 {name=l66 lab=AVDD}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -400 60 0 0 {name=p4 lab=A}
C {opin.sym} -400 80 0 0 {name=p5 lab=Y}
C {opin.sym} -400 100 0 0 {name=p6 lab=YB}
