v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
chopamp.sch: chopped folded cascode with a class-A Miller output
============================================================} -300 -1330 0 0 0.3 0.3 {}
T {VAMP = (1 + G) VP - G VS, with G = Rc/Rd.} -300 -1200 0 0 0.3 0.3 {}
T {G = Rc/Rd = 75/6 equal rhigh units (about 20.9 kohm each) gives 16.0 mV/C at tt with the 8 : 64 : 8 unit core. G changes in steps of 1/6. To lower it, remove the last unit RC75 and wire the M pin of RC74 to VN. To raise it, add a unit between RC75 and VN. Rd sets the current it adds to QS, and a larger Rd steepens VS, so G and Rd were chosen together. With the 13 kohm VS source in series with Rd the transfer slope is Rc/(Rd + 13 kohm).} -300 -1160 0 0 0.3 0.3 {}
T {Phase A connects VN->G1, VP->G2, F1->S1, F2->S2, M1->T1 and M2->T2, and phase B the crossed pairs. The input chopper breaks before make on PH1/PH2 (NMOS with half-width dummies). The output and mirror choppers swap at the CK edge on PO/POB with a short overlap of their own, so the folding and mirror nodes never float and the cascode sources are not joined through the input chopper's gap.} -300 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -860 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -830 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -800 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -770 0 0 {name=p4 lab=ENB}
C {ipin.sym} -150 -480 0 0 {name=p5 lab=VP}
C {ipin.sym} 300 1070 0 0 {name=p6 lab=VS}
C {opin.sym} 3200 -200 0 0 {name=p7 lab=VAMP}
C {iopin.sym} 300 1270 0 1 {name=p13 lab=VFB}
C {ipin.sym} -160 740 0 0 {name=p8 lab=IB}
C {ipin.sym} 100 -800 0 0 {name=p9 lab=PH1}
C {ipin.sym} 100 -770 0 0 {name=p10 lab=PH1B}
C {ipin.sym} 300 -800 0 0 {name=p11 lab=PH2}
C {ipin.sym} 300 -770 0 0 {name=p12 lab=PH2B}
C {ipin.sym} 500 -800 0 0 {name=p14 lab=PO}
C {ipin.sym} 500 -770 0 0 {name=p15 lab=POB}
T {MSI1N: input chopper phase A VN->G1. The switches are NMOS only because a PMOS with its well at AVDD never conducts at 0.72 V. W is 0.6 um so that its dummy can be half as wide.} 100 -720 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNB0 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MNB1 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 560 0 0 {name=MPB0 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MNB2 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 560 0 0 {name=MPCB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 560 0 0 {name=MPB1 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MNCB l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -330 0 0 {name=MPT l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -150 0 0 {name=MP2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 1 {name=MN1 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 260 0 0 {name=MN2 l=24u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 60 2 1 {name=MSO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 60 2 1 {name=MSO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 60 2 1 {name=MSO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 60 2 1 {name=MSO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -120 0 1 {name=MNC1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -120 0 0 {name=MNC2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -280 0 1 {name=MPC1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -280 0 0 {name=MPC2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -440 2 1 {name=MSM1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -440 2 1 {name=MSM2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -440 2 1 {name=MSM3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -440 2 1 {name=MSM4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -600 0 1 {name=MPM1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -600 0 0 {name=MPM2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -400 0 0 {name=MSI1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -160 0 0 {name=MSD1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -400 0 0 {name=MSI2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -420 2 1 {name=MSD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -400 0 0 {name=MSI3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -420 2 1 {name=MSD3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -400 0 0 {name=MSI4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -160 0 0 {name=MSD4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -560 2 1 {name=CVP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -380 0 0 {name=CVN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 0 0 {name=MPO l=8u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=MNO l=24u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2560 -130 0 0 {name=CC model=cap_cmim w=66e-6 l=66e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 60 0 0 {name=CS1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 90 0 1 {name=l200 sig_type=std_logic lab=VAMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 800 0 0 {name=MNEN0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 560 0 0 {name=MPEN0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 560 0 0 {name=MPEN1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -300 0 0 {name=MPEN2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=MPEN3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 800 0 0 {name=MNEN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -100 0 0 {name=MNEN2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 1100 0 0 {name=RD1 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 500 1100 2 1 {name=RD2 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 1100 0 0 {name=RD3 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1100 2 1 {name=RD4 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1100 0 0 {name=RD5 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 900 1100 2 1 {name=RD6 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1300 0 0 {name=RC1 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 500 1300 2 1 {name=RC2 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=RC3 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1300 2 1 {name=RC4 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1300 0 0 {name=RC5 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 900 1300 2 1 {name=RC6 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 1300 0 0 {name=RC7 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1300 2 1 {name=RC8 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 1300 0 0 {name=RC9 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1300 2 1 {name=RC10 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 1300 0 0 {name=RC11 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 1300 2 1 {name=RC12 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1600 1300 0 0 {name=RC13 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 1300 2 1 {name=RC14 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 1300 0 0 {name=RC15 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1900 1300 2 1 {name=RC16 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 1300 0 0 {name=RC17 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2100 1300 2 1 {name=RC18 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2200 1300 0 0 {name=RC19 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1300 2 1 {name=RC20 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2400 1300 0 0 {name=RC21 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2500 1300 2 1 {name=RC22 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2600 1300 0 0 {name=RC23 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2700 1300 2 1 {name=RC24 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2800 1300 0 0 {name=RC25 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2800 1500 2 1 {name=RC26 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2700 1500 0 0 {name=RC27 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2600 1500 2 1 {name=RC28 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2500 1500 0 0 {name=RC29 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2400 1500 2 1 {name=RC30 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1500 0 0 {name=RC31 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2200 1500 2 1 {name=RC32 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2100 1500 0 0 {name=RC33 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 1500 2 1 {name=RC34 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1900 1500 0 0 {name=RC35 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 1500 2 1 {name=RC36 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 1500 0 0 {name=RC37 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1600 1500 2 1 {name=RC38 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 1500 0 0 {name=RC39 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 1500 2 1 {name=RC40 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1500 0 0 {name=RC41 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 1500 2 1 {name=RC42 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1500 0 0 {name=RC43 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 1500 2 1 {name=RC44 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 900 1500 0 0 {name=RC45 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1500 2 1 {name=RC46 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1500 0 0 {name=RC47 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 1500 2 1 {name=RC48 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 500 1500 0 0 {name=RC49 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1500 2 1 {name=RC50 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1700 0 0 {name=RC51 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 500 1700 2 1 {name=RC52 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 1700 0 0 {name=RC53 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1700 2 1 {name=RC54 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 1700 0 0 {name=RC55 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 900 1700 2 1 {name=RC56 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 1700 0 0 {name=RC57 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1700 2 1 {name=RC58 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 1700 0 0 {name=RC59 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1700 2 1 {name=RC60 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 1700 0 0 {name=RC61 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 1700 2 1 {name=RC62 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1600 1700 0 0 {name=RC63 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1700 1700 2 1 {name=RC64 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 1700 0 0 {name=RC65 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1900 1700 2 1 {name=RC66 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 1700 0 0 {name=RC67 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2100 1700 2 1 {name=RC68 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2200 1700 0 0 {name=RC69 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1700 2 1 {name=RC70 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2400 1700 0 0 {name=RC71 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2500 1700 2 1 {name=RC72 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2600 1700 0 0 {name=RC73 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2700 1700 2 1 {name=RC74 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2800 1700 0 0 {name=RC75 w=1e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -400 0 0 {name=l1 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 200 -400 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {MSI4N: input chopper phase B VP->G1} 100 -700 0 0 0.12 0.12 {}
C {lab_pin.sym} 300 -400 0 0 {name=l3 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 360 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MSI3N: input chopper phase B VN->G2} 100 -680 0 0 0.12 0.12 {}
C {lab_pin.sym} 460 -400 0 0 {name=l5 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 520 -400 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {MSI2N: input chopper phase A VP->G2} 100 -660 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 -400 0 0 {name=l7 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 680 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MSD1: half-width dummy of MSI1N on the complementary phase, source and drain on G1. It takes back the channel charge MSI1N leaves on G1.} 360 -60 0 0 0.12 0.12 {}
C {lab_pin.sym} 460 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -160 0 0 {name=l10 sig_type=std_logic lab=PH1B}
T {MSD4: dummy of MSI4N on G1 (PH2B)} 560 -60 0 0 0.12 0.12 {}
C {lab_pin.sym} 660 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -160 0 0 {name=l12 sig_type=std_logic lab=PH2B}
T {MSD2: dummy of MSI2N on G2 (PH1B)} 740 -520 0 0 0.12 0.12 {}
C {lab_pin.sym} 840 -420 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -420 0 0 {name=l14 sig_type=std_logic lab=PH1B}
T {MSD3: dummy of MSI3N on G2 (PH2B)} 900 -520 0 0 0.12 0.12 {}
C {lab_pin.sym} 1000 -420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -420 0 0 {name=l16 sig_type=std_logic lab=PH2B}
T {CVN: 1 pF on VN, twin of CVP. Its pole with Rd||Rc is at 1.7 MHz, far above the loop UGF.} -300 -300 0 0 0.12 0.12 {}
C {lab_pin.sym} -100 -350 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {CVP: 1 pF on VP, twin of CVN. The input switches see equal capacitance on VP and VN, so their clock-edge charge splits alike and no net current is pumped from VN to VP. Without CVP about 150 pA is pumped, leaving a 40 uV residual.} -300 -620 0 0 0.12 0.12 {}
C {lab_pin.sym} 0 -590 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -200 -200 0 0 {name=l19 sig_type=std_logic lab=VN}
C {lab_wire.sym} 260 -340 0 0 {name=l20 sig_type=std_logic lab=G1}
C {lab_wire.sym} 720 -320 0 0 {name=l21 sig_type=std_logic lab=G2}
T {MP1: input pair in weak inversion (gm/I ~25), body to source. WL 160 um2 gives sigma dVt 0.5 mV.} 900 -60 0 0 0.12 0.12 {}
T {MP2: input pair twin of MP1} 900 -40 0 0 0.12 0.12 {}
T {MPT: tail, 1 uA. At 0.5 uA per side gm1 is ~14 uS, which with Cc 6.5 pF sets the loop UGF.} 1000 -540 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 -380 0 0 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 -330 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 1180 -220 0 0 {name=l24 sig_type=std_logic lab=TAIL}
T {MPM1: load mirror, 0.5 uA, W/L 1 (gm/I ~8, Vdsat ~0.2 V). WL 64 gives sigma 0.8 mV, which enters the input times the gm ratio 0.3.} 1000 -960 0 0 0.12 0.12 {}
T {MPM2: load mirror twin} 2300 -960 0 0 0.12 0.12 {}
C {lab_pin.sym} 1540 -650 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 -650 0 0 {name=l26 sig_type=std_logic lab=AVDD}
T {MSM1: mirror chopper, phase A straight, minimum PMOS switch gated by POB (low in phase A)} 1700 -900 0 0 0.12 0.12 {}
C {lab_pin.sym} 1680 -440 0 0 {name=l27 sig_type=std_logic lab=POB}
C {lab_pin.sym} 1740 -440 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {MSM4: mirror chopper, phase B crossed (PO)} 1700 -880 0 0 0.12 0.12 {}
C {lab_pin.sym} 1860 -440 0 0 {name=l29 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1920 -440 0 1 {name=l30 sig_type=std_logic lab=AVDD}
T {MSM3: mirror chopper, phase B crossed, gated by PO} 1700 -860 0 0 0.12 0.12 {}
C {lab_pin.sym} 2040 -440 0 0 {name=l31 sig_type=std_logic lab=PO}
C {lab_pin.sym} 2100 -440 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {MSM2: mirror chopper, phase A straight (POB)} 1700 -840 0 0 0.12 0.12 {}
C {lab_pin.sym} 2220 -440 0 0 {name=l33 sig_type=std_logic lab=POB}
C {lab_pin.sym} 2280 -440 0 1 {name=l34 sig_type=std_logic lab=AVDD}
T {MPC1: PMOS cascode, 0.5 uA, W/L 1. WL is 64 for the same reason as in MNC (mirror chopper, 0.2 uV per mV at tt).} 1000 -940 0 0 0.12 0.12 {}
T {MPC2: PMOS cascode twin, drives the first-stage output OUT1} 2300 -940 0 0 0.12 0.12 {}
C {lab_pin.sym} 1580 -280 0 1 {name=l35 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 -280 0 0 {name=l36 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 -280 0 0 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2480 -280 0 1 {name=l38 sig_type=std_logic lab=AVDD}
T {MNC1: NMOS cascode, 0.5 uA, W/L 1. WL is large because its dVt, swapped by the output chopper onto the folding-node capacitance, pumps a residual offset (1.0 uV per mV at tt, sigma dVt 0.7 mV).} 1300 380 0 0 0.12 0.12 {}
T {MNC2: NMOS cascode twin} 2300 400 0 0 0.12 0.12 {}
C {lab_pin.sym} 1580 -120 0 1 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 -120 0 0 {name=l40 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 -120 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -120 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MSO1: output chopper, phase A straight, minimum switch gated by PO (Ron << 1/gm of cascode). PO and POB cross at the CK edge, so F1 and F2 never float and S1 and S2 are never joined through the input gap.} 1700 520 0 0 0.12 0.12 {}
C {lab_pin.sym} 1680 60 0 0 {name=l43 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1740 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MSO3: output chopper, phase B crossed, gated by POB} 1700 540 0 0 0.12 0.12 {}
C {lab_pin.sym} 1860 60 0 0 {name=l45 sig_type=std_logic lab=POB}
C {lab_pin.sym} 1920 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {MSO4: output chopper, phase B crossed (POB)} 1700 560 0 0 0.12 0.12 {}
C {lab_pin.sym} 2040 60 0 0 {name=l47 sig_type=std_logic lab=POB}
C {lab_pin.sym} 2100 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MSO2: output chopper, phase A straight (PO)} 1700 580 0 0 0.12 0.12 {}
C {lab_pin.sym} 2220 60 0 0 {name=l49 sig_type=std_logic lab=PO}
C {lab_pin.sym} 2280 60 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MN1: folding sink, 1 uA at gm/I ~5. Its dVt enters the input at a gm ratio of ~0.35.} 1300 420 0 0 0.12 0.12 {}
T {MN2: folding sink twin of MN1} 2300 440 0 0 0.12 0.12 {}
C {lab_pin.sym} 1580 260 0 1 {name=l51 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2420 260 0 0 {name=l52 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1540 310 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 310 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {MPEN3: EN low pulls the mirror gate D1 to AVDD. It is a twin of MPEN2 because its leakage into D1 is mirrored to OUT1 with opposite sign and cancels that of MPEN2.} 1000 -740 0 0 0.12 0.12 {}
C {lab_pin.sym} 1400 -450 0 0 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1360 -400 0 0 {name=l56 sig_type=std_logic lab=EN}
C {lab_wire.sym} 1620 -500 0 0 {name=l57 sig_type=std_logic lab=M1}
C {lab_wire.sym} 2360 -520 0 0 {name=l58 sig_type=std_logic lab=M2}
C {lab_wire.sym} 1620 -380 0 0 {name=l59 sig_type=std_logic lab=T1}
C {lab_wire.sym} 2360 -360 0 0 {name=l60 sig_type=std_logic lab=T2}
C {lab_wire.sym} 1480 -280 0 0 {name=l61 sig_type=std_logic lab=D1}
C {lab_wire.sym} 2520 -200 0 0 {name=l62 sig_type=std_logic lab=OUT1}
C {lab_wire.sym} 1620 0 0 0 {name=l63 sig_type=std_logic lab=S1}
C {lab_wire.sym} 2360 -20 0 0 {name=l64 sig_type=std_logic lab=S2}
C {lab_wire.sym} 1620 120 0 0 {name=l65 sig_type=std_logic lab=F1}
C {lab_wire.sym} 2360 140 0 0 {name=l66 sig_type=std_logic lab=F2}
T {MPO: output PMOS, 3 uA in six mirror units. It runs at the same density as MPM to avoid systematic offset, and its Vdsat ~0.2 V allows VAMP 2.2 V at AVDD 2.7.} 2700 -560 0 0 0.12 0.12 {}
T {MNO: class-A sink, 3 uA (3 units). It sinks the Rc current at low VAMP and slews rcfilt.} 2700 140 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 -350 0 0 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2820 -50 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -100 0 0 {name=l69 sig_type=std_logic lab=IB}
T {CC: compensation cap, 6.5 pF (66 x 66 um), from VAMP to S2, the output cascode's source. GBW = gm1/(2 pi Cc) ~ 240 kHz gives a loop UGF of ~17 kHz at beta 1/13.8. Taken to S2 and not to OUT1, so that OUT1 follows AVDD through the PMOS mirror and MPO's Vsg stays put under supply ripple.} 2700 160 0 0 0.12 0.12 {}
T {CS1: 5 x 5 um cap, S1 to VAMP (about 37 fF, 0.6 % of CC). It brings S1 to the capacitor row by the same route as CC brings S2, so that the output chopper sees equal wiring loads.} 1720 60 0 0 0.12 0.12 {}
T {MPEN2: EN low pulls OUT1 to AVDD and turns the output PMOS off. It is narrow and long because its off-leakage into OUT1 at fast 85 C is an offset outside the choppers. MPEN3 cancels the rest.} 2700 -540 0 0 0.12 0.12 {}
C {lab_pin.sym} 2640 -350 0 0 {name=l70 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2600 -300 0 0 {name=l71 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -1040 0 1 {name=MPCL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -1040 0 0 {name=MPCL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -1010 0 0 {name=l306 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2140 -1010 0 1 {name=l307 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1900 -1040 0 1 {name=l308 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 -1040 0 0 {name=l309 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1860 -1090 0 0 {name=l310 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2140 -1090 0 1 {name=l311 sig_type=std_logic lab=AVDD}
T {MPCL1, MPCL2: EN low clamps T1 and T2 to AVDD. With S1 and S2 clamped, MPEN1 pulling VCP up by 1.3 V lifted the floating cascode sources and the mirror nodes 0.31 V above their well at fast 85 C. Twins like MNCL1 and MNCL2, for equal loads on T1 and T2.} 2220 -1090 0 0 0.12 0.12 {}
N 1860 -1090 1860 -1070 {}
N 1860 -1040 1854 -1040 {}
N 1854 -1090 1854 -1040 {}
N 1854 -1090 1860 -1090 {}
N 2140 -1090 2140 -1070 {}
N 2140 -1040 2146 -1040 {}
N 2146 -1090 2146 -1040 {}
N 2140 -1090 2146 -1090 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 300 0 1 {name=MNCL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 300 0 0 {name=MNCL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 270 0 0 {name=l300 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2140 270 0 1 {name=l301 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1900 300 0 1 {name=l302 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 300 0 0 {name=l303 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1860 350 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 350 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {MNCL1, MNCL2: EN low clamps S1 and S2 to VSS. Both float on CC and CS1 once the sinks and the tail are off, and VAMP falling dragged them to -1 V at fast 85 C. Twins at minimum L, so that S1 and S2 keep equal loads, which the output chopper swaps at every edge.} 1700 380 0 0 0.12 0.12 {}
N 1860 330 1860 350 {}
N 1854 300 1860 300 {}
N 1854 300 1854 350 {}
N 1854 350 1860 350 {}
N 2140 330 2140 350 {}
N 2140 300 2146 300 {}
N 2146 300 2146 350 {}
N 2140 350 2146 350 {}
T {MNEN2: EN low pulls VAMP to VSS. It is long and narrow (0.5/8 um) so that VAMP falls over about a microsecond with some 16 uA at fast 85 C, which MNCL2 sinks from CC with a few tens of mV. At 2/1 um it drew about 0.3 mA through CC and MNCL2, and S2 still fell to -0.6 V.} 2700 180 0 0 0.12 0.12 {}
C {lab_pin.sym} 2960 -100 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3000 -50 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {MNEN0: EN low pulls the master gate to VSS and turns every NMOS source off} -200 960 0 0 0.12 0.12 {}
T {MNB0: diode master for IB 1 uA, unit of all NMOS sources. W/L 1/6 gives gm/I ~5 so that the sinks add little offset.} -200 900 0 0 0.12 0.12 {}
T {MNB1: 1 uA unit into the PMOS bias diode MPB0} -200 920 0 0 0.12 0.12 {}
T {MNB2: 1 uA unit into the PMOS-cascode bias diode} -200 940 0 0 0.12 0.12 {}
C {lab_pin.sym} 0 800 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 40 850 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 850 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 850 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {MPB0: PMOS bias diode, 1 uA, copied by the tail MPT} 200 440 0 0 0.12 0.12 {}
T {MPEN0: EN low pulls the PMOS bias to AVDD and turns the tail and MPB1 off} 200 460 0 0 0.12 0.12 {}
T {MPCB: PMOS diode, W/L 1/4 at 1 uA. VCP ~AVDD - 1.2 V leaves ~0.25 V on the load mirror (Vdsat ~0.15 V).} 700 400 0 0 0.12 0.12 {}
T {MPEN1: EN low turns the PMOS cascodes off} 700 420 0 0 0.12 0.12 {}
T {MPB1: 1 uA copy of the tail into the NMOS-cascode bias diode} 1100 460 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 560 0 0 {name=l79 sig_type=std_logic lab=VBP}
T {MNCB: long NMOS diode. VCN ~1.2 V puts the folding nodes at ~0.45 V, above the sink Vdsat.} 1100 900 0 0 0.12 0.12 {}
T {MNEN1: EN low pulls the NMOS cascode bias to VSS} 1100 920 0 0 0.12 0.12 {}
C {lab_pin.sym} 640 560 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 940 560 0 0 {name=l81 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 800 0 0 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 510 0 0 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 680 510 0 0 {name=l84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 510 0 0 {name=l85 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 510 0 0 {name=l86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 510 0 0 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 850 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 850 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 100 740 0 0 {name=l90 sig_type=std_logic lab=IB}
C {lab_wire.sym} 520 700 0 0 {name=l91 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 820 700 0 0 {name=l92 sig_type=std_logic lab=VCP}
C {lab_wire.sym} 1220 660 0 0 {name=l93 sig_type=std_logic lab=VCN}
T {RD1..RD6: Rd, 6 units of ~20.9 kohm (W 1 um, L 14 um), ~125 kohm in all} 420 1030 0 0 0.12 0.12 {}
T {RC1..RC75: Rc, 75 units like those of Rd, ~1.57 Mohm for G = 75/6. The top of RC1 is VFB, which the level above joins to VAMP (the loop bench breaks the loop there).} 420 1230 0 0 0.12 0.12 {}
T {RC75: last Rc unit. G = 75/6 = 12.5 sets 16 mV/C at tt with the 8 : 64 : 8 unit core (transfer bench), and units are removed or added here to step G by 1/6.} 2820 1630 0 0 0.12 0.12 {}
N -150 -480 0 -480 {}
N 0 -480 340 -480 {}
N 340 -480 660 -480 {}
N -200 -460 -200 1040 {}
N -200 1040 -200 1100 {}
N -200 -460 -100 -460 {}
N -100 -460 180 -460 {}
N 180 -460 500 -460 {}
N 180 -460 180 -430 {}
N 180 -370 180 -340 {}
N 180 -400 200 -400 {}
N 340 -480 340 -430 {}
N 340 -370 340 -340 {}
N 340 -400 360 -400 {}
N 500 -460 500 -430 {}
N 500 -370 500 -320 {}
N 500 -400 520 -400 {}
N 660 -480 660 -430 {}
N 660 -370 660 -320 {}
N 660 -400 680 -400 {}
N 180 -340 340 -340 {}
N 340 -340 340 -260 {}
N 340 -260 440 -260 {}
N 440 -260 520 -260 {}
N 520 -260 640 -260 {}
N 640 -260 720 -260 {}
N 720 -260 1040 -260 {}
N 1040 -260 1040 -150 {}
N 500 -320 660 -320 {}
N 660 -320 820 -320 {}
N 820 -320 900 -320 {}
N 900 -320 980 -320 {}
N 980 -320 1060 -320 {}
N 1060 -320 1060 -40 {}
N 1060 -40 1260 -40 {}
N 1260 -150 1260 -40 {}
N 440 -260 440 -190 {}
N 440 -130 440 -110 {}
N 440 -110 520 -110 {}
N 520 -260 520 -110 {}
N 440 -160 460 -160 {}
N 640 -260 640 -190 {}
N 640 -130 640 -110 {}
N 640 -110 720 -110 {}
N 720 -260 720 -110 {}
N 640 -160 660 -160 {}
N 820 -390 820 -320 {}
N 820 -470 820 -450 {}
N 820 -470 900 -470 {}
N 900 -470 900 -320 {}
N 820 -420 840 -420 {}
N 980 -390 980 -320 {}
N 980 -470 980 -450 {}
N 980 -470 1060 -470 {}
N 1060 -470 1060 -320 {}
N 980 -420 1000 -420 {}
N -100 -460 -100 -410 {}
N 0 -530 0 -480 {}
N 1040 -150 1080 -150 {}
N 1260 -150 1280 -150 {}
N 1120 -220 1120 -180 {}
N 1120 -220 1126 -220 {}
N 1126 -220 1220 -220 {}
N 1220 -220 1320 -220 {}
N 1320 -220 1326 -220 {}
N 1320 -220 1320 -180 {}
N 1120 -150 1126 -150 {}
N 1126 -220 1126 -150 {}
N 1320 -150 1326 -150 {}
N 1326 -220 1326 -150 {}
N 1220 -300 1220 -220 {}
N 1220 -380 1220 -360 {}
N 1220 -330 1226 -330 {}
N 1226 -380 1226 -330 {}
N 1220 -380 1226 -380 {}
N 1540 -650 1540 -630 {}
N 1534 -600 1540 -600 {}
N 1534 -650 1534 -600 {}
N 1534 -650 1540 -650 {}
N 2460 -650 2460 -630 {}
N 2460 -600 2466 -600 {}
N 2466 -650 2466 -600 {}
N 2460 -650 2466 -650 {}
N 1580 -600 1640 -600 {}
N 1640 -600 2420 -600 {}
N 1540 -570 1540 -500 {}
N 1540 -500 1720 -500 {}
N 1720 -500 2080 -500 {}
N 2460 -570 2460 -520 {}
N 2260 -520 2460 -520 {}
N 1900 -520 2260 -520 {}
N 1720 -500 1720 -470 {}
N 1720 -410 1720 -380 {}
N 1720 -440 1740 -440 {}
N 1900 -520 1900 -470 {}
N 1900 -410 1900 -380 {}
N 1900 -440 1920 -440 {}
N 2080 -500 2080 -470 {}
N 2080 -410 2080 -360 {}
N 2080 -440 2100 -440 {}
N 2260 -520 2260 -470 {}
N 2260 -410 2260 -360 {}
N 2260 -440 2280 -440 {}
N 1540 -380 1720 -380 {}
N 1720 -380 1900 -380 {}
N 2260 -360 2460 -360 {}
N 2080 -360 2260 -360 {}
N 1540 -380 1540 -310 {}
N 2460 -360 2460 -310 {}
N 1520 -280 1540 -280 {}
N 2460 -280 2480 -280 {}
N 1520 -120 1540 -120 {}
N 2460 -120 2480 -120 {}
N 1540 -250 1540 -200 {}
N 1540 -200 1540 -150 {}
N 2460 -250 2460 -200 {}
N 2460 -200 2460 -150 {}
N 1540 -90 1540 0 {}
N 1540 0 1680 0 {}
N 1680 0 1720 0 {}
N 1680 0 1680 30 {}
N 1720 0 2080 0 {}
N 2460 -90 2460 -20 {}
N 2260 -20 2460 -20 {}
N 1900 -20 2260 -20 {}
N 1720 0 1720 30 {}
N 1720 90 1720 120 {}
N 1720 60 1740 60 {}
N 1900 -20 1900 30 {}
N 1900 90 1900 120 {}
N 1900 60 1920 60 {}
N 2080 0 2080 30 {}
N 2080 90 2080 140 {}
N 2080 60 2100 60 {}
N 2260 -20 2260 30 {}
N 2260 90 2260 140 {}
N 2260 60 2280 60 {}
N 1540 120 1720 120 {}
N 1720 120 1900 120 {}
N 2260 140 2460 140 {}
N 2080 140 2260 140 {}
N 1540 120 1540 230 {}
N 2460 180 2460 230 {}
N 2460 140 2460 180 {}
N 1540 290 1540 310 {}
N 1534 260 1540 260 {}
N 1534 260 1534 310 {}
N 1534 310 1540 310 {}
N 2460 290 2460 310 {}
N 2460 260 2466 260 {}
N 2466 260 2466 310 {}
N 2460 310 2466 310 {}
N 1120 -120 1120 120 {}
N 1120 120 1540 120 {}
N 1320 -120 1320 180 {}
N 1320 180 2460 180 {}
N 1480 -200 1540 -200 {}
N 1480 -370 1480 -200 {}
N 1480 -700 1480 -370 {}
N 1480 -700 1640 -700 {}
N 1640 -700 1640 -600 {}
N 1400 -370 1480 -370 {}
N 1400 -450 1400 -430 {}
N 1400 -400 1406 -400 {}
N 1406 -450 1406 -400 {}
N 1400 -450 1406 -450 {}
N 2460 -200 2560 -200 {}
N 2560 -200 2640 -200 {}
N 2640 -200 2700 -200 {}
N 2700 -300 2700 -200 {}
N 2700 -300 2780 -300 {}
N 2820 -350 2820 -330 {}
N 2820 -300 2826 -300 {}
N 2826 -350 2826 -300 {}
N 2820 -350 2826 -350 {}
N 2820 -70 2820 -50 {}
N 2820 -100 2826 -100 {}
N 2826 -100 2826 -50 {}
N 2820 -50 2826 -50 {}
N 2820 -270 2820 -200 {}
N 2820 -200 2820 -130 {}
N 2820 -200 2900 -200 {}
N 2900 -200 3000 -200 {}
N 3000 -200 3200 -200 {}
N 2560 -160 2520 -160 {}
N 2520 -160 2520 -20 {}
N 2520 -20 2460 -20 {}
N 2560 -100 2560 0 {}
N 2560 0 2900 0 {}
N 2900 -200 2900 0 {}
N 2640 -270 2640 -200 {}
N 2640 -350 2640 -330 {}
N 2640 -300 2646 -300 {}
N 2646 -350 2646 -300 {}
N 2640 -350 2646 -350 {}
N 3000 -200 3000 -130 {}
N 3000 -70 3000 -50 {}
N 3000 -100 3006 -100 {}
N 3006 -100 3006 -50 {}
N 3000 -50 3006 -50 {}
N -160 740 40 740 {}
N 40 740 160 740 {}
N 160 740 220 740 {}
N 220 740 220 770 {}
N 160 800 180 800 {}
N 160 740 160 800 {}
N 160 800 160 880 {}
N 160 880 440 880 {}
N 440 880 740 880 {}
N 740 800 740 880 {}
N 740 800 780 800 {}
N 440 800 440 880 {}
N 440 800 480 800 {}
N 40 740 40 770 {}
N 40 830 40 850 {}
N 40 800 46 800 {}
N 46 800 46 850 {}
N 40 850 46 850 {}
N 220 830 220 850 {}
N 220 800 226 800 {}
N 226 800 226 850 {}
N 220 850 226 850 {}
N 520 830 520 850 {}
N 520 800 526 800 {}
N 526 800 526 850 {}
N 520 850 526 850 {}
N 820 830 820 850 {}
N 820 800 826 800 {}
N 826 800 826 850 {}
N 820 850 826 850 {}
N 520 590 520 620 {}
N 520 620 520 640 {}
N 520 640 520 770 {}
N 460 560 480 560 {}
N 460 560 460 620 {}
N 460 620 520 620 {}
N 680 590 680 640 {}
N 520 640 680 640 {}
N 820 590 820 620 {}
N 820 620 820 640 {}
N 820 640 820 770 {}
N 760 560 780 560 {}
N 760 560 760 620 {}
N 760 620 820 620 {}
N 980 590 980 640 {}
N 820 640 980 640 {}
N 1220 590 1220 700 {}
N 1220 700 1220 720 {}
N 1220 720 1220 770 {}
N 1160 800 1180 800 {}
N 1160 720 1160 800 {}
N 1160 720 1220 720 {}
N 1380 700 1380 770 {}
N 1220 700 1380 700 {}
N 520 510 520 530 {}
N 520 560 526 560 {}
N 526 510 526 560 {}
N 520 510 526 510 {}
N 680 510 680 530 {}
N 680 560 686 560 {}
N 686 510 686 560 {}
N 680 510 686 510 {}
N 820 510 820 530 {}
N 820 560 826 560 {}
N 826 510 826 560 {}
N 820 510 826 510 {}
N 980 510 980 530 {}
N 980 560 986 560 {}
N 986 510 986 560 {}
N 980 510 986 510 {}
N 1220 510 1220 530 {}
N 1220 560 1226 560 {}
N 1226 510 1226 560 {}
N 1220 510 1226 510 {}
N 1220 830 1220 850 {}
N 1220 800 1226 800 {}
N 1226 800 1226 850 {}
N 1220 850 1226 850 {}
N 1380 830 1380 850 {}
N 1380 800 1386 800 {}
N 1386 800 1386 850 {}
N 1380 850 1386 850 {}
N 300 1070 400 1070 {}
N 400 1130 500 1130 {}
N 500 1070 600 1070 {}
N 600 1130 700 1130 {}
N 700 1070 800 1070 {}
N 800 1130 900 1130 {}
N 300 1270 400 1270 {}
N 400 1330 500 1330 {}
N 500 1270 600 1270 {}
N 600 1330 700 1330 {}
N 700 1270 800 1270 {}
N 800 1330 900 1330 {}
N 900 1270 1000 1270 {}
N 1000 1330 1100 1330 {}
N 1100 1270 1200 1270 {}
N 1200 1330 1300 1330 {}
N 1300 1270 1400 1270 {}
N 1400 1330 1500 1330 {}
N 1500 1270 1600 1270 {}
N 1600 1330 1700 1330 {}
N 1700 1270 1800 1270 {}
N 1800 1330 1900 1330 {}
N 1900 1270 2000 1270 {}
N 2000 1330 2100 1330 {}
N 2100 1270 2200 1270 {}
N 2200 1330 2300 1330 {}
N 2300 1270 2400 1270 {}
N 2400 1330 2500 1330 {}
N 2500 1270 2600 1270 {}
N 2600 1330 2700 1330 {}
N 2700 1270 2800 1270 {}
N 2800 1330 2880 1330 {}
N 2880 1330 2880 1560 {}
N 2800 1560 2880 1560 {}
N 2800 1530 2800 1560 {}
N 2700 1470 2800 1470 {}
N 2600 1530 2700 1530 {}
N 2500 1470 2600 1470 {}
N 2400 1530 2500 1530 {}
N 2300 1470 2400 1470 {}
N 2200 1530 2300 1530 {}
N 2100 1470 2200 1470 {}
N 2000 1530 2100 1530 {}
N 1900 1470 2000 1470 {}
N 1800 1530 1900 1530 {}
N 1700 1470 1800 1470 {}
N 1600 1530 1700 1530 {}
N 1500 1470 1600 1470 {}
N 1400 1530 1500 1530 {}
N 1300 1470 1400 1470 {}
N 1200 1530 1300 1530 {}
N 1100 1470 1200 1470 {}
N 1000 1530 1100 1530 {}
N 900 1470 1000 1470 {}
N 800 1530 900 1530 {}
N 700 1470 800 1470 {}
N 600 1530 700 1530 {}
N 500 1470 600 1470 {}
N 400 1530 500 1530 {}
N 320 1470 400 1470 {}
N 320 1470 320 1640 {}
N 320 1640 400 1640 {}
N 400 1640 400 1670 {}
N 400 1730 500 1730 {}
N 500 1670 600 1670 {}
N 600 1730 700 1730 {}
N 700 1670 800 1670 {}
N 800 1730 900 1730 {}
N 900 1670 1000 1670 {}
N 1000 1730 1100 1730 {}
N 1100 1670 1200 1670 {}
N 1200 1730 1300 1730 {}
N 1300 1670 1400 1670 {}
N 1400 1730 1500 1730 {}
N 1500 1670 1600 1670 {}
N 1600 1730 1700 1730 {}
N 1700 1670 1800 1670 {}
N 1800 1730 1900 1730 {}
N 1900 1670 2000 1670 {}
N 2000 1730 2100 1730 {}
N 2100 1670 2200 1670 {}
N 2200 1730 2300 1730 {}
N 2300 1670 2400 1670 {}
N 2400 1730 2500 1730 {}
N 2500 1670 2600 1670 {}
N 2600 1730 2700 1730 {}
N 2700 1670 2800 1670 {}
N 900 1040 900 1070 {}
N -200 1040 900 1040 {}
N 2800 1730 2800 1800 {}
N -200 1800 2800 1800 {}
N -200 1100 -200 1800 {}
