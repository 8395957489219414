v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: pulls SU (bias line of bgr_core) while EN is high and VR is low; VROK = EN and VR above 0.81-0.88 V} -600 -280 0 0 0.3 0.3 {}
T {N is a ratioed inverter of VR (weak long PMOS against MD); VROK = NOR(N, ENB)} -600 -240 0 0 0.3 0.3 {}
C {iopin.sym} -600 -150 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -110 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -90 0 0 {name=p4 lab=ENB}
C {ipin.sym} -600 -70 0 0 {name=p5 lab=VR}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=SU}
C {opin.sym} -600 -30 0 0 {name=p7 lab=VROK}
T {MPE: enable switch of the VR sense pull-up, off while EN is low} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NP0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=AVDD}
T {MPU1: weak pull-up of N gated by VR, 3 x 0.5/40 in series: 0.06-0.27 uA left once VR is up} 380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPU1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=NP0}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=VR}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=NP1}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=AVDD}
T {MPU2: weak pull-up of N gated by VR, 3 x 0.5/40 in series: 0.06-0.27 uA left once VR is up} 800 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPU2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=NP1}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VR}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=NP2}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=AVDD}
T {MPU3: weak pull-up of N gated by VR, 3 x 0.5/40 in series: 0.06-0.27 uA left once VR is up} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPU3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=NP2}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=VR}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=N}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=AVDD}
T {MD: VR detector: outruns MPU once VR passes 0.81-0.88 V (all corners), sets the VROK and release threshold} 1640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MD l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=N}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=VR}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=ND}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {MDL: long NMOS under MD: limits the fall of N to a few 0.1 uA, so with MCN the pull is held about 10 us after VR crosses} 2060 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MDL l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=ND}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=EN}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {MCN: PMOS gate capacitor AVDD to N, about 3 pF once N is below AVDD-1V: sets the release delay and deglitches VROK} -40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MCN l=25u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=N}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=AVDD}
T {MEN: EN low holds N at AVDD, so VROK has no glitch when EN rises} 380 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=AVDD}
C {lab_pin.sym} 400 260 0 1 {name=l30 lab=EN}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=N}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=AVDD}
T {MPL1: pulls SU while N is high, 4 x 0.3/40 in series: a few 0.1 uA, enough to start the bias generator without starving the amplifier headroom} 800 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MPL1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=SU}
C {lab_pin.sym} 820 260 0 1 {name=l34 lab=N}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=NL1}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {MPL2: pulls SU while N is high, 4 x 0.3/40 in series: a few 0.1 uA, enough to start the bias generator without starving the amplifier headroom} 1220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MPL2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=NL1}
C {lab_pin.sym} 1240 260 0 1 {name=l38 lab=N}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=NL2}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {MPL3: pulls SU while N is high, 4 x 0.3/40 in series: a few 0.1 uA, enough to start the bias generator without starving the amplifier headroom} 1640 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MPL3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=NL2}
C {lab_pin.sym} 1660 260 0 1 {name=l42 lab=N}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=NL3}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VSS}
T {MPL4: pulls SU while N is high, 4 x 0.3/40 in series: a few 0.1 uA, enough to start the bias generator without starving the amplifier headroom} 2060 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MPL4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=NL3}
C {lab_pin.sym} 2080 260 0 1 {name=l46 lab=N}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=NL4}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
T {MPLE: EN gate of the pull path (N is high while EN is low)} -40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MPLE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=NL4}
C {lab_pin.sym} -20 520 0 1 {name=l50 lab=EN}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {CN: 0.2 pF from AVDD: N follows a rising AVDD, so the pull is on and VROK low before the PMOS pull-ups can conduct} 380 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 420 550 0 0 {name=l54 lab=N}
T {MO1: NOR pull-up, ENB input; L=10u limits the crossbar current while N moves slowly} 800 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MO1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l55 lab=AVDD}
C {lab_pin.sym} 820 520 0 1 {name=l56 lab=ENB}
C {lab_pin.sym} 860 550 0 0 {name=l57 lab=NO1}
C {lab_pin.sym} 860 520 0 0 {name=l58 lab=AVDD}
T {MO2: NOR pull-up, N input} 1220 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MO2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l59 lab=NO1}
C {lab_pin.sym} 1240 520 0 1 {name=l60 lab=N}
C {lab_pin.sym} 1280 550 0 0 {name=l61 lab=VROK}
C {lab_pin.sym} 1280 520 0 0 {name=l62 lab=AVDD}
T {MO3: NOR pull-down, N input} 1640 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MO3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l63 lab=VROK}
C {lab_pin.sym} 1660 520 0 1 {name=l64 lab=N}
C {lab_pin.sym} 1700 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1700 520 0 0 {name=l66 lab=VSS}
T {MO4: NOR pull-down, ENB input: VROK low while EN is low} 2060 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MO4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l67 lab=VROK}
C {lab_pin.sym} 2080 520 0 1 {name=l68 lab=ENB}
C {lab_pin.sym} 2120 550 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l70 lab=VSS}
