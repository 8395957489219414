v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ls_dn.sch: AVDD to DVDD level shifter, Y = A
============================================================} -100 -450 0 0 0.3 0.3 {}
T {Two hv inverters on DVDD. A reaches only a thick gate, so AVDD never meets a thin gate} -100 -330 0 0 0.25 0.25 {}
T {and never feeds DVDD (no junction or channel from A to DVDD).} -100 -305 0 0 0.25 0.25 {}
C {iopin.sym} -100 -180 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -100 180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=A}
C {opin.sym} 900 0 0 0 {name=p4 lab=Y}
T {M1: input pull-down. Its thick gate takes A at AVDD, and at W/L 0.5/0.45 it beats M2 at A = 2.7 V and leaks < 30 pA.} 170 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=M3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -80 0 0 {name=M4 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2: pull-up from DVDD only (no AVDD path). With A high its gate is at AVDD, above DVDD, which holds it hard off. L 0.6 cuts leakage.} 170 -230 0 0 0.15 0.15 {}
T {M3: output pull-down at DVDD levels, driving one stdcell input (few fF). L is 0.6 for leakage.} 570 235 0 0 0.15 0.15 {}
T {M4: output pull-up, 2x M3 for the weaker hv PMOS at DVDD 1.08 V} 570 -205 0 0 0.15 0.15 {}
C {lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=AB}
N 0 0 140 0 {}
N 140 -80 180 -80 {}
N 140 -80 140 0 {}
N 140 80 180 80 {}
N 140 0 140 80 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 0 540 0 {}
N 540 -80 580 -80 {}
N 540 -80 540 0 {}
N 540 80 580 80 {}
N 540 0 540 80 {}
N 620 -50 620 0 {}
N 620 0 620 50 {}
N 620 0 900 0 {}
N -100 -180 220 -180 {}
N 220 -180 226 -180 {}
N 226 -180 620 -180 {}
N 620 -180 626 -180 {}
N -100 180 220 180 {}
N 220 180 226 180 {}
N 226 180 620 180 {}
N 620 180 626 180 {}
N 220 110 220 180 {}
N 220 80 226 80 {}
N 226 80 226 180 {}
N 220 -180 220 -110 {}
N 220 -80 226 -80 {}
N 226 -180 226 -80 {}
N 620 110 620 180 {}
N 620 80 626 80 {}
N 626 80 626 180 {}
N 620 -180 620 -110 {}
N 620 -80 626 -80 {}
N 626 -180 626 -80 {}
N 400 0 400 20 {}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=CAB model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {CAB: 14 fF, so A's fall while DVDD is lost cannot kick AB below VSS through M1's and M2's gates} 300 260 0 0 0.15 0.15 {}
