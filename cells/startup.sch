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
T {VROK = NOR(N, H, OKB) is high once VR is started, AVDD is above the low-supply guard, and both output stages have headroom.} -100 -690 0 0 0.25 0.25 {}
T {Every switched path has its long device where its inner node stays tied to a driven node, because a floating drain beside a long switching gate is pulled far outside the rails.} -100 -660 0 0 0.2 0.2 {}
C {iopin.sym} -100 -560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -100 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -500 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 -470 0 0 {name=p4 lab=ENB}
C {ipin.sym} 160 -130 0 0 {name=p5 lab=VR}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=SU}
C {opin.sym} 4200 -100 0 0 {name=p7 lab=VROK}
C {ipin.sym} -100 -410 0 0 {name=p8 lab=VAMP}
C {ipin.sym} -100 -380 0 0 {name=p9 lab=IB}

T {VR sense} 200 -400 0 0 0.25 0.25 {}
T {MPU: one 0.5/120 device, 0.1 uA once VR is up. A stack of three left inner nodes that swung to -5 V in an AVDD ramp} 200 -370 0 0 0.15 0.15 {}
T {MD: VR sense, outruns MPU once VR passes about 0.85 V} 200 80 0 0 0.15 0.15 {}
T {MDL: gate at AVDD, limits the fall of N, so that with MCN the pull holds about 10 us past the threshold} 200 105 0 0 0.15 0.15 {}
T {MEN: N held at AVDD while EN is low} 440 -370 0 0 0.15 0.15 {}
T {MCN: about 3 pF once N is below AVDD - 1 V, the release delay} 440 -345 0 0 0.15 0.15 {}
T {CN: 0.38 pF, N follows a rising AVDD, so the pull is on before the PMOS pull-ups conduct. It also holds N within 0.2 V of AVDD when EN lifts NL under MPL's large gate} 440 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -300 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPU l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=AVDD}
N 320 -270 320 -230 {lab=NP0}
C {lab_wire.sym} 320 -250 0 0 {name=l5 sig_type=std_logic lab=NP0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -70 0 0 {name=MD l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 320 -170 320 -100 {lab=N}
C {lab_wire.sym} 320 -150 0 0 {name=l7 sig_type=std_logic lab=N}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 30 0 0 {name=MDL l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 320 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 320 -40 320 0 {lab=ND}
C {lab_wire.sym} 320 -20 0 0 {name=l11 sig_type=std_logic lab=ND}
N 280 -200 240 -200 {lab=VR}
N 240 -200 240 -70 {lab=VR}
N 240 -70 280 -70 {lab=VR}
N 160 -130 240 -130 {lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 -200 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 -200 0 1 {name=l14 sig_type=std_logic lab=AVDD}
N 320 -130 480 -130 {lab=N}
N 480 -170 480 -130 {lab=N}
N 480 -130 560 -130 {lab=N}
N 560 -130 560 -100 {lab=N}
N 560 -100 600 -100 {lab=N}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 0 {name=MCN l=25u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 -70 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 -100 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 560 -160 0 0 {name=CN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -190 0 1 {name=l18 sig_type=std_logic lab=AVDD}

T {SU pull} 820 -400 0 0 0.25 0.25 {}
T {MPL: one 0.3/480 device, about 0.1 uA: a limited pull, so the core starts without a VR overshoot above its window} 820 -370 0 0 0.15 0.15 {}
T {MPLE on SU's side, MPLK holds NL at VSS while EN is low} 820 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MPLE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=SU}
C {lab_pin.sym} 880 -200 0 0 {name=l20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MPL l=480u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 880 -100 0 0 {name=l22 sig_type=std_logic lab=N}
C {lab_pin.sym} 920 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 920 -170 920 -130 {lab=NL}
C {lab_wire.sym} 920 -160 0 0 {name=l25 sig_type=std_logic lab=NL}
N 920 -150 1080 -150 {lab=NL}
N 1080 -150 1080 -130 {lab=NL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -100 0 0 {name=MPLK l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -100 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1080 -70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}

T {VR lift} 820 -30 0 0 0.25 0.25 {}
T {MLV, MLVS: while the pull is on, VR is fed a copy of MB3's current at four times its W/L. With VR near 0.4 V the HBTs carry no current, and an amplifier whose offset holds X high keeps VR there against the SU pull alone on a slow AVDD ramp} 820 0 0 0 0.15 0.15 {}
T {MLV short and small: its channel charge kicked LV 0.37 V above AVDD at EN's fall at 8/10. MLVS opens as N falls, and MLV then holds LV at AVDD. While EN is low SU is at AVDD, so MLV is off} 820 25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MLV l=1.25u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l120 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 100 0 0 {name=l121 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 100 0 1 {name=l122 sig_type=std_logic lab=AVDD}
N 920 130 920 170 {lab=LV}
C {lab_wire.sym} 920 150 0 0 {name=l123 sig_type=std_logic lab=LV}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MLVS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l124 sig_type=std_logic lab=N}
C {lab_pin.sym} 920 200 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 230 0 1 {name=l126 sig_type=std_logic lab=VR}

T {Low-supply guard} 1220 -400 0 0 0.25 0.25 {}
T {H is high, and VROK held low, while AVDD is below about 1.3-1.6 V, where the core and the headroom sense cannot be trusted} 1220 -370 0 0 0.15 0.15 {}
T {MAE: the guard's switch on the PMOS side, so A1 rises from VSS at EN and nothing is kicked above AVDD} 1220 -345 0 0 0.15 0.15 {}
T {MR: 0.3/240, gate at AVDD, the reference diode's current} 1220 90 0 0 0.15 0.15 {}
T {MSWH, MRH: a second sink while H is high, the guard's hysteresis} 1220 115 0 0 0.15 0.15 {}
T {MG: 1:4 mirror of MA1, pull-up of H. MX: pulls H low once AVDD clears MA1 by an NMOS threshold} 1220 140 0 0 0.15 0.15 {}
T {CH: 74 fF, H keeps within 0.2 V of its level while A1 moves at EN} 1220 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MAE l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 -300 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MA1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -200 0 1 {name=l32 sig_type=std_logic lab=AVDD}
N 1320 -270 1320 -230 {lab=A1S}
C {lab_wire.sym} 1320 -250 0 0 {name=l33 sig_type=std_logic lab=A1S}
N 1280 -200 1250 -200 {lab=A1}
N 1250 -200 1250 -140 {lab=A1}
N 1250 -140 1320 -140 {lab=A1}
N 1320 -170 1320 -100 {lab=A1}
N 1320 -120 1480 -120 {lab=A1}
N 1480 -120 1480 -100 {lab=A1}
C {lab_wire.sym} 1400 -120 0 0 {name=l34 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -70 0 0 {name=MR l=240u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -70 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -70 0 0 {name=MSWH l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1440 -70 0 0 {name=l38 sig_type=std_logic lab=H}
C {lab_pin.sym} 1480 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 30 0 0 {name=MRH l=480u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 30 0 0 {name=l40 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 60 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 30 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1480 -40 1480 0 {lab=NRH}
C {lab_wire.sym} 1480 -20 0 0 {name=l43 sig_type=std_logic lab=NRH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -200 0 0 {name=MG l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -230 0 1 {name=l44 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 1620 -200 0 0 {name=l45 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1660 -200 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -70 0 0 {name=MX l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1620 -70 0 0 {name=l47 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1660 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -70 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1660 -170 1660 -100 {lab=H}
N 1660 -140 1780 -140 {lab=H}
C {lab_wire.sym} 1720 -140 0 0 {name=l50 sig_type=std_logic lab=H}
C {sg13g2_pr/cap_cmim.sym} 1780 -110 0 0 {name=CH model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 -80 0 1 {name=l51 sig_type=std_logic lab=VSS}

T {Core output-stage replica} 1900 -400 0 0 0.25 0.25 {}
T {MR7, MR8: M7 at 1/27 on SU, and M8 on VR at 5.5 times its current density (L 13 um: 12 um left 47 mV of margin on one mismatch part at -20 C), so Q sits about 0.15 V above G8, the core's follower gate: AVDD - Q is M7's headroom with a margin} 1900 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MR7 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l53 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2020 -200 0 1 {name=l54 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -70 0 0 {name=MR8 l=13u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -40 0 1 {name=l55 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2020 -70 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2020 -170 2020 -100 {lab=Q}
N 1980 -70 1950 -70 {lab=Q}
N 1950 -70 1950 -130 {lab=Q}
N 1950 -130 2020 -130 {lab=Q}
C {lab_wire.sym} 2020 -150 0 0 {name=l57 sig_type=std_logic lab=Q}

T {Output headroom sense} 2200 -400 0 0 0.25 0.25 {}
T {X = AVDD - IB/20 x RA: about 0.12 V at 25 C, growing with IB's PTAT current, against the rhigh ratio to the core's RG} 2200 -370 0 0 0.15 0.15 {}
T {MC1 and MC3 in parallel compare the higher of VAMP and Q with X. OK falls when either output stage is within about 0.12 V of AVDD} 2200 -345 0 0 0.15 0.15 {}
T {MSH shorts RB while OK is high: the rising trip needs RB's 50 mV more} 2200 -320 0 0 0.15 0.15 {}
T {MYP holds Y high and MNZ holds OK low while EN is low} 2200 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2300 -300 0 0 {name=RB1 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -330 0 1 {name=l58 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/rhigh.sym} 2300 -220 0 0 {name=RB2 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 -270 2300 -250 {}
N 2300 -190 2300 -170 {lab=T}
N 2300 -180 2460 -180 {lab=T}
N 2460 -220 2460 -180 {lab=T}
C {lab_wire.sym} 2380 -180 0 0 {name=l59 sig_type=std_logic lab=T}
C {sg13g2_pr/rhigh.sym} 2300 -140 0 0 {name=RA1 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 -110 2300 -90 {}
C {sg13g2_pr/rhigh.sym} 2300 -60 0 0 {name=RA2 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 -30 2300 -10 {}
C {sg13g2_pr/rhigh.sym} 2300 20 0 0 {name=RA3 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 50 2300 70 {}
C {sg13g2_pr/rhigh.sym} 2300 100 0 0 {name=RA4 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 130 2300 150 {}
C {sg13g2_pr/rhigh.sym} 2300 180 0 0 {name=RA5 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2300 210 2300 480 {lab=X}
C {lab_wire.sym} 2300 465 0 0 {name=l60 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 510 0 0 {name=MNH l=36u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 510 0 0 {name=l61 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2300 540 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 510 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -250 0 0 {name=MSH l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -280 0 1 {name=l64 sig_type=std_logic lab=AVDD}
C {lab_wire.sym} 2420 -250 0 0 {name=l65 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2460 -250 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -250 0 0 {name=MLP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 -250 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -250 0 0 {name=MLP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 1 {name=l69 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2820 -250 0 1 {name=l70 sig_type=std_logic lab=AVDD}
N 2580 -250 2560 -250 {lab=Y1}
N 2560 -250 2560 -190 {lab=Y1}
N 2560 -190 2620 -190 {lab=Y1}
N 2620 -220 2620 -130 {lab=Y1}
N 2620 -190 2700 -190 {lab=Y1}
N 2700 -190 2700 -250 {lab=Y1}
N 2700 -250 2780 -250 {lab=Y1}
N 2620 -130 2720 -130 {lab=Y1}
C {lab_wire.sym} 2660 -130 0 0 {name=l71 sig_type=std_logic lab=Y1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MC1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l72 sig_type=std_logic lab=VAMP}
C {lab_pin.sym} 2620 -100 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -100 0 0 {name=MC3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2680 -100 0 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -100 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=MC2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2780 -100 0 0 {name=l76 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 -100 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 2820 -220 2820 -130 {lab=Y}
C {lab_wire.sym} 2820 -200 0 0 {name=l78 sig_type=std_logic lab=Y}
N 2620 -70 2620 -40 {lab=TL}
N 2620 -40 2820 -40 {lab=TL}
N 2720 -70 2720 -40 {lab=TL}
N 2820 -70 2820 -40 {lab=TL}
N 2720 -40 2720 -10 {lab=TL}
C {lab_wire.sym} 2680 -40 0 0 {name=l79 sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 20 0 0 {name=MNT l=36u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 20 0 0 {name=l80 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2720 50 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 20 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -250 0 0 {name=MYP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -280 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2940 -250 0 0 {name=l84 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2980 -250 0 1 {name=l85 sig_type=std_logic lab=AVDD}
N 2820 -160 2980 -160 {lab=Y}
N 2980 -220 2980 -160 {lab=Y}
N 2980 -160 3080 -160 {lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -160 0 0 {name=MG2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -190 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3120 -160 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -40 0 0 {name=MNS l=36u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -40 0 0 {name=l88 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3120 -10 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -40 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 3120 -130 3120 -70 {lab=OK}
N 3120 -100 3260 -100 {lab=OK}
N 3260 -100 3260 -70 {lab=OK}
N 3260 -100 3340 -100 {lab=OK}
C {lab_wire.sym} 3190 -100 0 0 {name=l91 sig_type=std_logic lab=OK}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -40 0 0 {name=MNZ l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -40 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3260 -10 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 -40 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 3340 -160 3340 -40 {lab=OK}
N 3340 -160 3380 -160 {lab=OK}
N 3340 -40 3380 -40 {lab=OK}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -160 0 0 {name=MIP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -190 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3420 -160 0 1 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -40 0 0 {name=MIN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -10 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -40 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 3420 -130 3420 -70 {lab=OKB}
C {lab_wire.sym} 3420 -100 0 0 {name=l99 sig_type=std_logic lab=OKB}

T {VROK} 3620 -480 0 0 0.25 0.25 {}
T {Pseudo-NMOS NOR: a weak pull-up and four pull-downs, so no series stack has an inner node to float. It draws 10-20 nA only while VROK is held low} 3620 -450 0 0 0.15 0.15 {}
T {MV: 0.3/100, gate at VSS, on AVDD's side of the switch MVE, so VV is never left floating} 3620 -425 0 0 0.15 0.15 {}
T {MVD: the pull-up passes a PMOS threshold, so below about 1 V of AVDD, where no pull-down can be trusted, VROK stays low} 3620 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -330 0 0 {name=MV l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -360 0 1 {name=l100 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3680 -330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -330 0 1 {name=l102 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -240 0 0 {name=MVE l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -240 0 0 {name=l103 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3720 -240 0 1 {name=l104 sig_type=std_logic lab=AVDD}
N 3720 -300 3720 -270 {lab=VV}
C {lab_wire.sym} 3720 -285 0 0 {name=l105 sig_type=std_logic lab=VV}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -150 0 0 {name=MVD l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -150 0 1 {name=l118 sig_type=std_logic lab=AVDD}
N 3720 -210 3720 -180 {lab=VD}
C {lab_wire.sym} 3720 -195 0 0 {name=l119 sig_type=std_logic lab=VD}
N 3680 -150 3660 -150 {lab=VROK}
N 3660 -150 3660 -110 {lab=VROK}
N 3660 -110 3720 -110 {lab=VROK}
N 3720 -120 3720 -100 {lab=VROK}
N 3720 -100 4200 -100 {lab=VROK}
N 3840 -100 3840 -70 {lab=VROK}
N 3960 -100 3960 -70 {lab=VROK}
N 4080 -100 4080 -70 {lab=VROK}
N 3720 -100 3720 -70 {lab=VROK}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -40 0 0 {name=MO4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3680 -40 0 0 {name=l106 sig_type=std_logic lab=N}
C {lab_pin.sym} 3720 -10 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -40 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 -40 0 0 {name=MO5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3800 -40 0 0 {name=l109 sig_type=std_logic lab=H}
C {lab_pin.sym} 3840 -10 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3840 -40 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -40 0 0 {name=MO6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3920 -40 0 0 {name=l112 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 3960 -10 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 -40 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 -40 0 0 {name=MO7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4040 -40 0 0 {name=l115 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4080 -10 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 -40 0 1 {name=l117 sig_type=std_logic lab=VSS}
