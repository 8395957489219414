v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
startup.sch: core start-up, VR window and brown-out
============================================================} -100 -860 0 0 0.3 0.3 {}
T {SU (the bias line of bgr_core) is pulled while EN is high and VR is low. N is a ratioed inverter of VR (weak long PMOS against MD).} -100 -720 0 0 0.25 0.25 {}
T {VROK = NOR(N, ENB, H) is high once VR is above 0.81-0.88 V and AVDD is above the brown-out trip.} -100 -690 0 0 0.25 0.25 {}
T {Brown-out: H is high, and VROK held low, while AVDD is below 1.5-2.2 V (one PMOS and one NMOS threshold)} 1500 -560 0 0 0.15 0.15 {}
T {MA1: brown-out reference diode, 0.5/10. Its overdrive rises with temperature against the falling Vth} 1500 -535 0 0 0.15 0.15 {}
T {MG: mirror of MA1, pull-up of H} 1500 -510 0 0 0.15 0.15 {}
T {MX: pulls H low once AVDD clears MA1 by an NMOS threshold. 0.5/20 puts the trip between 1.2 and 2.7 V} 1500 -485 0 0 0.15 0.15 {}
T {MR1-MR6: sink on EN, 6 x 0.3/40, 0.3 uA at 3 V, none in power-down} 1620 -100 0 0 0.15 0.15 {}
T {MO5: NOR pull-up, H} 860 -460 0 0 0.15 0.15 {}
T {MO6: NOR pull-down, H. VROK falls in a supply dip even while N still holds its started level} 1100 60 0 0 0.15 0.15 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=AVDD}
C {iopin.sym} 0 420 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -470 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -440 0 0 {name=p4 lab=ENB}
C {ipin.sym} 100 -60 0 0 {name=p5 lab=VR}
C {iopin.sym} 1400 170 0 1 {name=p6 lab=SU}
C {opin.sym} 1400 -80 0 0 {name=p7 lab=VROK}
T {MPE: sense pull-up enable} -100 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPU1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPU2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPU3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MD l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MDL l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -20 0 0 {name=MCN l=25u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -20 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MPL1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MPL2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MPL3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MPL4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MPLE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=CN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=MO1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -140 0 0 {name=MO2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -20 0 0 {name=MO3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -20 0 0 {name=MO4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -330 0 0 {name=MO5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -20 0 0 {name=MO6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=MA1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MG l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -140 0 0 {name=MX l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -140 0 0 {name=MR1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -60 0 0 {name=MR2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 20 0 0 {name=MR3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=MR4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 180 0 0 {name=MR5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=MR6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPU1-MPU3: weak pull-up of N, 3 x 0.5/40, 0.06-0.27 uA left once VR is up} -100 -605 0 0 0.15 0.15 {}
T {MD: VR sense, outruns MPU once VR passes 0.81-0.88 V at every corner} -100 460 0 0 0.15 0.15 {}
T {MDL: limits the fall of N to a few 0.1 uA, so that with MCN the pull is held about 10 us after VR crosses} -100 485 0 0 0.15 0.15 {}
T {MCN: about 3 pF once N is below AVDD - 1 V, the release delay and VROK deglitch} 440 -630 0 0 0.15 0.15 {}
T {MEN: N held at AVDD while EN is low, so VROK has no glitch when EN rises} 440 -605 0 0 0.15 0.15 {}
T {MPL1-MPL4: SU pull, 4 x 0.3/40, a few 0.1 uA, so the bias generator starts without starving the amplifier} 800 235 0 0 0.15 0.15 {}
T {MPLE: pull enable} 800 335 0 0 0.15 0.15 {}
T {CN: 0.2 pF, N follows a rising AVDD, so the pull is on before the PMOS pull-ups conduct} 440 -580 0 0 0.15 0.15 {}
T {MO1: NOR pull-up, ENB. L = 10u limits the crossbar current while N moves slowly} 1100 -630 0 0 0.15 0.15 {}
T {MO2: NOR pull-up, N} 1100 -605 0 0 0.15 0.15 {}
T {MO3: NOR pull-down, N} 1100 -580 0 0 0.15 0.15 {}
T {MO4: NOR pull-down, ENB} 1100 -555 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -300 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 260 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 320 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 -240 0 0 {name=l4 sig_type=std_logic lab=NP0}
C {lab_wire.sym} 320 -140 0 0 {name=l5 sig_type=std_logic lab=NP1}
C {lab_wire.sym} 320 -40 0 0 {name=l6 sig_type=std_logic lab=NP2}
C {lab_wire.sym} 320 210 0 0 {name=l7 sig_type=std_logic lab=ND}
C {lab_wire.sym} 400 100 0 0 {name=l8 sig_type=std_logic lab=N}
C {lab_pin.sym} 460 -20 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 680 600 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 660 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 720 240 0 0 {name=l13 sig_type=std_logic lab=NL1}
C {lab_wire.sym} 720 340 0 0 {name=l14 sig_type=std_logic lab=NL2}
C {lab_wire.sym} 720 440 0 0 {name=l15 sig_type=std_logic lab=NL3}
C {lab_wire.sym} 720 540 0 0 {name=l16 sig_type=std_logic lab=NL4}
C {lab_pin.sym} 980 -260 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 1020 -200 0 0 {name=l18 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 1180 -20 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 -296 0 0 {name=l22 sig_type=std_logic lab=NO0}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1640 -200 0 0 {name=l24 sig_type=std_logic lab=A1}
C {lab_wire.sym} 1400 -420 0 0 {name=l25 sig_type=std_logic lab=H}
C {lab_pin.sym} 1520 -170 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 340 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1580 -100 0 0 {name=l29 sig_type=std_logic lab=NR1}
C {lab_wire.sym} 1580 -20 0 0 {name=l30 sig_type=std_logic lab=NR2}
C {lab_wire.sym} 1580 60 0 0 {name=l31 sig_type=std_logic lab=NR3}
C {lab_wire.sym} 1580 140 0 0 {name=l32 sig_type=std_logic lab=NR4}
C {lab_wire.sym} 1580 220 0 0 {name=l33 sig_type=std_logic lab=NR5}
N 0 -380 320 -380 {}
N 320 -380 346 -380 {}
N 346 -380 500 -380 {}
N 500 -380 506 -380 {}
N 506 -380 600 -380 {}
N 600 -380 820 -380 {}
N 820 -380 826 -380 {}
N 826 -380 1020 -380 {}
N 1020 -380 1026 -380 {}
N 320 -380 320 -330 {}
N 346 -380 346 -300 {}
N 346 -300 346 -200 {}
N 346 -200 346 -100 {}
N 346 -100 346 0 {}
N 320 -300 346 -300 {}
N 320 -200 346 -200 {}
N 320 -100 346 -100 {}
N 320 0 346 0 {}
N 320 -270 320 -230 {}
N 320 -170 320 -130 {}
N 320 -70 320 -30 {}
N 320 30 320 100 {}
N 320 100 320 130 {}
N 320 190 320 230 {}
N 240 -200 280 -200 {}
N 240 -200 240 -100 {}
N 240 -100 240 -60 {}
N 240 -60 240 0 {}
N 240 0 240 160 {}
N 240 160 280 160 {}
N 240 -100 280 -100 {}
N 240 0 280 0 {}
N 100 -60 240 -60 {}
N 320 290 320 320 {}
N 320 320 346 320 {}
N 346 260 346 320 {}
N 320 260 346 260 {}
N 320 160 346 160 {}
N 346 160 346 260 {}
N 320 100 500 100 {}
N 500 100 600 100 {}
N 600 100 660 100 {}
N 660 100 760 100 {}
N 760 100 960 100 {}
N 500 10 500 100 {}
N 500 -380 500 -50 {}
N 500 -20 506 -20 {}
N 506 -380 506 -20 {}
N 600 70 600 100 {}
N 600 -380 600 10 {}
N 760 -20 780 -20 {}
N 760 -20 760 100 {}
N 820 -380 820 -50 {}
N 820 -20 826 -20 {}
N 826 -380 826 -20 {}
N 820 10 820 30 {}
N 720 170 1400 170 {}
N 720 230 720 270 {}
N 720 330 720 370 {}
N 720 430 720 470 {}
N 720 530 720 570 {}
N 660 100 660 200 {}
N 660 200 660 300 {}
N 660 300 660 400 {}
N 660 400 660 500 {}
N 660 200 680 200 {}
N 660 300 680 300 {}
N 660 400 680 400 {}
N 660 500 680 500 {}
N 746 200 746 300 {}
N 746 300 746 400 {}
N 746 400 746 500 {}
N 746 500 746 600 {}
N 746 600 746 660 {}
N 720 660 746 660 {}
N 720 630 720 660 {}
N 720 200 746 200 {}
N 720 300 746 300 {}
N 720 400 746 400 {}
N 720 500 746 500 {}
N 720 600 746 600 {}
N 1020 -380 1020 -360 {}
N 1020 -300 1020 -290 {}
N 1020 -260 1026 -260 {}
N 1026 -380 1026 -330 {}
N 1026 -330 1026 -260 {}
N 1020 -330 1026 -330 {}
N 1020 -230 1020 -170 {}
N 1020 -140 1026 -140 {}
N 1026 -260 1026 -140 {}
N 960 -140 980 -140 {}
N 960 -140 960 -20 {}
N 960 -20 960 100 {}
N 960 -20 980 -20 {}
N 1020 -110 1020 -80 {}
N 1020 -80 1020 -50 {}
N 1020 -80 1220 -80 {}
N 1220 -80 1320 -80 {}
N 1320 -80 1400 -80 {}
N 1220 -80 1220 -50 {}
N 1020 10 1020 30 {}
N 1020 -20 1026 -20 {}
N 1026 -20 1026 30 {}
N 1020 30 1026 30 {}
N 1220 10 1220 30 {}
N 1220 -20 1226 -20 {}
N 1226 -20 1226 30 {}
N 1220 30 1226 30 {}
N 980 -330 960 -330 {}
N 960 -330 960 -420 {}
N 1320 -80 1320 -50 {}
N 1320 10 1320 30 {}
N 1320 -20 1326 -20 {}
N 1326 -20 1326 30 {}
N 1320 30 1326 30 {}
N 1280 -20 1260 -20 {}
N 1260 -20 1260 -420 {}
N 960 -420 1260 -420 {}
N 1260 -420 1780 -420 {}
N 1780 -420 1780 -220 {}
N 1780 -220 1720 -220 {}
N 1026 -380 1580 -380 {}
N 1580 -380 1606 -380 {}
N 1606 -380 1720 -380 {}
N 1720 -380 1746 -380 {}
N 1580 -380 1580 -330 {}
N 1606 -380 1606 -300 {}
N 1580 -300 1606 -300 {}
N 1720 -380 1720 -330 {}
N 1746 -380 1746 -300 {}
N 1720 -300 1746 -300 {}
N 1580 -270 1580 -230 {}
N 1580 -230 1580 -200 {}
N 1580 -200 1580 -170 {}
N 1540 -300 1540 -230 {}
N 1540 -230 1580 -230 {}
N 1580 -200 1660 -200 {}
N 1660 -200 1660 -300 {}
N 1660 -300 1680 -300 {}
N 1660 -200 1660 -140 {}
N 1660 -140 1680 -140 {}
N 1720 -270 1720 -220 {}
N 1720 -220 1720 -170 {}
N 1720 -110 1720 -80 {}
N 1720 -140 1746 -140 {}
N 1746 -140 1746 -80 {}
N 1720 -80 1746 -80 {}
N 1520 -140 1540 -140 {}
N 1580 -140 1606 -140 {}
N 1580 -110 1580 -90 {}
N 1520 -140 1520 -60 {}
N 1606 -140 1606 -60 {}
N 1520 -60 1540 -60 {}
N 1580 -60 1606 -60 {}
N 1580 -30 1580 -10 {}
N 1520 -60 1520 20 {}
N 1606 -60 1606 20 {}
N 1520 20 1540 20 {}
N 1580 20 1606 20 {}
N 1580 50 1580 70 {}
N 1520 20 1520 100 {}
N 1606 20 1606 100 {}
N 1520 100 1540 100 {}
N 1580 100 1606 100 {}
N 1580 130 1580 150 {}
N 1520 100 1520 180 {}
N 1606 100 1606 180 {}
N 1520 180 1540 180 {}
N 1580 180 1606 180 {}
N 1580 210 1580 230 {}
N 1520 180 1520 260 {}
N 1606 180 1606 260 {}
N 1520 260 1540 260 {}
N 1580 260 1606 260 {}
N 1520 -170 1520 -140 {}
N 1580 290 1580 340 {}
N 1606 260 1606 340 {}
N 1580 340 1606 340 {}
