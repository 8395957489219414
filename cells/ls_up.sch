v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ls_up.sch: DVDD to AVDD level shifter with DVDD-present sense
============================================================} -100 -680 0 0 0.3 0.3 {}
T {Y = A and YB at AVDD level from a cross-coupled hv latch with no static current.} -100 -560 0 0 0.25 0.25 {}
T {MS holds S low while DVDD is up. With DVDD absent S rises (through MPU while Y is high, or CS on an} -100 -535 0 0 0.25 0.25 {}
T {AVDD ramp), MK keeps it, and MF forces the latch to Y low.} -100 -510 0 0 0.25 0.25 {}
C {iopin.sym} 440 -280 0 0 {name=p1 lab=AVDD}
C {iopin.sym} 440 280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -140 0 0 {name=p3 lab=DVDD}
C {ipin.sym} 0 0 0 0 {name=p4 lab=A}
C {opin.sym} 1900 0 0 0 {name=p5 lab=Y}
C {opin.sym} 1900 340 0 0 {name=p6 lab=YB}
T {MI2: DVDD inverter pull-up, hv, 6/0.4: it drains AB into DVDD while DVDD is lost, so AB stays within 0.3 V of its falling well} -60 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=MI2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 1 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -200 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1010 200 0 1 {name=MF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MYP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MYN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MZP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MZN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 760 0 0 {name=MS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 520 0 0 {name=MPU l=60u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 1 {name=MK l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 520 0 0 {name=MKP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 760 0 0 {name=MKN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 700 0 0 {name=CS model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {MI1: DVDD inverter pull-down, hv, making AB for MN2} -60 240 0 0 0.15 0.15 {}
T {MN1: set pull-down, gate at A. At 2/0.45 it gives ~70 uA with A at 1.08 V ss -20 C, >3x MP1.} 300 320 0 0 0.15 0.15 {}
T {MN2: reset pull-down, copy of MN1 so both latch edges match} 300 345 0 0 0.15 0.15 {}
T {MP1: cross-coupled load. At 0.3/1 it is weak enough for MN1 to win and fast enough (ns) to restore.} 400 -380 0 0 0.15 0.15 {}
T {MP2: cross-coupled load, copy of MP1} 400 -355 0 0 0.15 0.15 {}
T {MF: S high forces N2 low (Y low). It overpowers MP2 at any S above ~1 V.} 300 370 0 0 0.15 0.15 {}
T {MYP: Y pull-up, ~20 fF in ~1 ns} 1200 -355 0 0 0.15 0.15 {}
T {MYN: Y pull-down} 1200 345 0 0 0.15 0.15 {}
T {MZP: YB pull-up, copy of MYP} 1200 -380 0 0 0.15 0.15 {}
T {MZN: YB pull-down, copy of MYN} 1200 320 0 0 0.15 0.15 {}
T {MS: pulls S low while DVDD is present. Its 17 uA at 1.08 V ss -20 C is >5x MK+MPU, so S resets when DVDD returns.} 1100 880 0 0 0.15 0.15 {}
T {MPU: pulls S up only while Y is high (YS low). At 0.15/60 it sets the reading current (0.14-0.48 uA) and sets S in <1 us at ss -20 C. It is one device because series stacks of long PMOS stall ngspice.} 1100 930 0 0 0.15 0.15 {}
T {MK: keeper, holds S high once set. The long L lets MS reset it when DVDD returns.} 1100 955 0 0 0.15 0.15 {}
T {MKP: keeper inverter pull-up} 1100 980 0 0 0.15 0.15 {}
T {MKN: keeper inverter pull-down} 1100 1005 0 0 0.15 0.15 {}
T {CS: ~55 fF from S to AVDD. S rises with an AVDD ramp (DVDD absent) before leakage can hold it.} 1100 905 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=AB}
C {lab_wire.sym} 540 60 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_wire.sym} 780 80 0 0 {name=l4 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1620 250 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 760 0 0 {name=l6 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1320 730 0 0 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 1100 600 0 0 {name=l8 sig_type=std_logic lab=S}
C {lab_wire.sym} 1960 680 0 0 {name=l9 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1420 440 0 0 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1160 840 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 0 0 140 0 {}
N 140 -80 180 -80 {}
N 140 -80 140 0 {}
N 140 0 140 80 {}
N 140 80 140 200 {}
N 140 200 500 200 {}
N 140 80 180 80 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 -140 220 -110 {}
N 220 -80 226 -80 {}
N 226 -140 226 -80 {}
N -100 -140 220 -140 {}
N 220 -140 226 -140 {}
N 220 110 220 130 {}
N 220 80 226 80 {}
N 226 80 226 130 {}
N 220 130 226 130 {}
N 220 0 300 0 {}
N 300 0 300 140 {}
N 300 140 700 140 {}
N 700 140 700 200 {}
N 700 200 740 200 {}
N 540 -170 540 -100 {}
N 540 -100 540 -40 {}
N 540 -40 540 170 {}
N 780 -170 780 -130 {}
N 780 -130 780 40 {}
N 780 40 780 120 {}
N 780 120 780 170 {}
N 580 -200 620 -200 {}
N 620 -200 620 -130 {}
N 620 -130 780 -130 {}
N 700 -200 740 -200 {}
N 700 -200 700 -100 {}
N 540 -100 700 -100 {}
N 990 120 990 170 {}
N 780 120 990 120 {}
N 540 -40 1540 -40 {}
N 1540 -200 1580 -200 {}
N 1540 -200 1540 -40 {}
N 1540 -40 1540 200 {}
N 1540 200 1580 200 {}
N 1620 -170 1620 0 {}
N 1620 0 1620 170 {}
N 1620 0 1900 0 {}
N 780 40 1240 40 {}
N 1240 -200 1280 -200 {}
N 1240 -200 1240 40 {}
N 1240 40 1240 200 {}
N 1240 200 1280 200 {}
N 1320 -170 1320 100 {}
N 1320 100 1320 170 {}
N 1320 100 1380 100 {}
N 1380 100 1380 340 {}
N 1380 340 1900 340 {}
N 440 -280 534 -280 {}
N 534 -280 540 -280 {}
N 540 -280 780 -280 {}
N 780 -280 786 -280 {}
N 786 -280 1320 -280 {}
N 1320 -280 1326 -280 {}
N 1326 -280 1620 -280 {}
N 1620 -280 1626 -280 {}
N 540 -280 540 -230 {}
N 534 -200 540 -200 {}
N 534 -280 534 -200 {}
N 780 -280 780 -230 {}
N 780 -200 786 -200 {}
N 786 -280 786 -200 {}
N 1320 -280 1320 -230 {}
N 1320 -200 1326 -200 {}
N 1326 -280 1326 -200 {}
N 1620 -280 1620 -230 {}
N 1620 -200 1626 -200 {}
N 1626 -280 1626 -200 {}
N 440 280 540 280 {}
N 540 280 546 280 {}
N 546 280 780 280 {}
N 780 280 786 280 {}
N 786 280 984 280 {}
N 984 280 990 280 {}
N 990 280 1320 280 {}
N 1320 280 1326 280 {}
N 540 230 540 280 {}
N 540 200 546 200 {}
N 546 200 546 280 {}
N 780 230 780 280 {}
N 780 200 786 200 {}
N 786 200 786 280 {}
N 990 230 990 280 {}
N 984 200 990 200 {}
N 984 200 984 280 {}
N 1320 230 1320 280 {}
N 1320 200 1326 200 {}
N 1326 200 1326 280 {}
N 1620 230 1620 250 {}
N 1620 200 1626 200 {}
N 1626 200 1626 250 {}
N 1620 250 1626 250 {}
N 1030 200 1070 200 {}
N 1070 200 1070 600 {}
N 1070 600 1220 600 {}
N 1220 600 1320 600 {}
N 1320 600 1460 600 {}
N 1460 600 1680 600 {}
N 1680 600 1680 700 {}
N 1680 700 1880 700 {}
N 1220 600 1220 730 {}
N 1320 600 1320 670 {}
N 1460 550 1460 600 {}
N 1680 550 1680 600 {}
N 1880 520 1920 520 {}
N 1880 520 1880 700 {}
N 1880 700 1880 760 {}
N 1880 760 1920 760 {}
N 1960 550 1960 640 {}
N 1960 640 1960 730 {}
N 1780 640 1960 640 {}
N 1780 520 1780 640 {}
N 1720 520 1780 520 {}
N 1420 440 1460 440 {}
N 1460 440 1466 440 {}
N 1466 440 1674 440 {}
N 1674 440 1680 440 {}
N 1680 440 1960 440 {}
N 1960 440 1966 440 {}
N 1460 440 1460 490 {}
N 1460 520 1466 520 {}
N 1466 440 1466 520 {}
N 1680 440 1680 490 {}
N 1674 520 1680 520 {}
N 1674 440 1674 520 {}
N 1960 440 1960 490 {}
N 1960 520 1966 520 {}
N 1966 440 1966 520 {}
N 1160 840 1220 840 {}
N 1220 840 1226 840 {}
N 1226 840 1960 840 {}
N 1960 840 1966 840 {}
N 1220 790 1220 840 {}
N 1220 760 1226 760 {}
N 1226 760 1226 840 {}
N 1960 790 1960 840 {}
N 1960 760 1966 760 {}
N 1966 760 1966 840 {}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=CN1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 540 10 600 10 {}
C {sg13g2_pr/cap_cmim.sym} 840 40 0 0 {name=CN2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 780 10 840 10 {}
T {CN1, CN2: 14 fF each on the latch nodes, so an input edge coupled through MN1 or MN2 kicks N1 or N2 by 0.15 V at most, not 0.4 V below VSS} 500 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 60 0 0 {name=CAB model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 300 30 360 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MAB l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 460 40 0 0 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 500 70 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 300 10 500 10 {}
T {CAB: 6 fF, so A's fall as DVDD is lost cannot kick AB below VSS through MI1 and MI2. MAB then holds AB at VSS while DVDD is absent} -60 420 0 0 0.15 0.15 {}
C {lab_wire.sym} 1420 520 0 0 {name=l18 sig_type=std_logic lab=YS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 440 0 0 {name=MUP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 1080 440 0 0 {name=l20 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1120 440 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 540 0 0 {name=MUN l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1080 540 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1120 570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 540 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1120 470 1120 510 {}
C {lab_wire.sym} 1120 490 0 0 {name=l25 sig_type=std_logic lab=YS}
T {MUP, MUN: a slow copy of YB for MPU's gate, so MPU's channel does not kick S below VSS at every edge} 1000 620 0 0 0.15 0.15 {}
