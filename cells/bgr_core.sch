v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_core: Kuijk bandgap VR = 1.024 V (tt), sense junction VS, divider VP = 31/44 VR, bias IB; SU = bias line pulled by startup} -600 -280 0 0 0.3 0.3 {}
T {VRA: the amplifier's output (follower M8 and the Miller cap CC); the level above joins it to VR, and the loop bench breaks the loop between the two} -600 -200 0 0 0.3 0.3 {}
T {Tap move: RD1 sits at VSS, VP is the node above unit K=31 of N=44 (beta = K/N); to move it swap the label VP with the DV_k label k units up or down} -600 -240 0 0 0.3 0.3 {}
C {iopin.sym} -600 -150 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -110 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -90 0 0 {name=p4 lab=ENB}
C {iopin.sym} -600 -70 0 0 {name=p5 lab=SU}
C {opin.sym} -600 -60 0 0 {name=p10 lab=VRA}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=VR}
C {opin.sym} -600 -30 0 0 {name=p7 lab=VP}
C {opin.sym} -600 -10 0 0 {name=p8 lab=VS}
C {opin.sym} -600 10 0 0 {name=p9 lab=IB}
T {Q1: unit npn13G2 Nx=1, diode, reference junction. Every npn here has selft=0: self-heating at 2 uA is far below a millikelvin, and the model's thermal node stalled transients at -20 C} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NA}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=NA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {Q2A: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=NC}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=NC}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {Q2B: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 800 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=NC}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=NC}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {Q2C: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 1220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=NC}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=NC}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {Q2D: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 1640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=NC}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=NC}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {Q2E: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 2060 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=NC}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=NC}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {Q2F: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} -40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=NC}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=NC}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {Q2G: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 380 305 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 260 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=NC}
C {lab_pin.sym} 400 260 0 1 {name=l30 lab=NC}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VSS}
T {Q2H: one of eight unit npn13G2 Nx=1 in parallel: 1:8 gives dVbe = VT ln8} 800 305 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=NC}
C {lab_pin.sym} 820 260 0 1 {name=l34 lab=NC}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {QS: sense junction, unit npn13G2 like Q1} 1220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1260 260 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 1240 260 0 1 {name=l38 lab=VS}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {RA: R of the Q1 branch, 4 equal rhigh units 2u x 62.9u (43.7k), 175k: about 1.9 uA at 25 C} 1640 305 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1680 260 0 0 {name=RA1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 0 {name=l41 lab=VR}
C {lab_pin.sym} 1680 290 0 0 {name=l42 lab=RA_1}
T {RA: R of the Q1 branch, 4 equal rhigh units 2u x 62.9u (43.7k), 175k: about 1.9 uA at 25 C} 2060 305 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 260 0 0 {name=RA2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l43 lab=RA_1}
C {lab_pin.sym} 2100 290 0 0 {name=l44 lab=RA_2}
T {RA: R of the Q1 branch, 4 equal rhigh units 2u x 62.9u (43.7k), 175k: about 1.9 uA at 25 C} -40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RA3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l45 lab=RA_2}
C {lab_pin.sym} 0 550 0 0 {name=l46 lab=RA_3}
T {RA: R of the Q1 branch, 4 equal rhigh units 2u x 62.9u (43.7k), 175k: about 1.9 uA at 25 C} 380 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 520 0 0 {name=RA4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 0 {name=l47 lab=RA_3}
C {lab_pin.sym} 420 550 0 0 {name=l48 lab=NA}
T {RB: R of the Q2 branch, same units as RA for matching} 800 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 520 0 0 {name=RB1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 490 0 0 {name=l49 lab=VR}
C {lab_pin.sym} 840 550 0 0 {name=l50 lab=RB_1}
T {RB: R of the Q2 branch, same units as RA for matching} 1220 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 520 0 0 {name=RB2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l51 lab=RB_1}
C {lab_pin.sym} 1260 550 0 0 {name=l52 lab=RB_2}
T {RB: R of the Q2 branch, same units as RA for matching} 1640 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1680 520 0 0 {name=RB3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 490 0 0 {name=l53 lab=RB_2}
C {lab_pin.sym} 1680 550 0 0 {name=l54 lab=RB_3}
T {RB: R of the Q2 branch, same units as RA for matching} 2060 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 520 0 0 {name=RB4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l55 lab=RB_3}
C {lab_pin.sym} 2100 550 0 0 {name=l56 lab=NB}
T {R1: dVbe over the core current, 28.5k, 4u wide for flicker; R/R1 = 6.13 set by the tt sweep for the flattest VR over -20..85 C} -40 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R1 w=4.000e-6 l=83.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 0 810 0 0 {name=l58 lab=NC}
T {RS: equal to R, so QS runs at the core current} 380 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 780 0 0 {name=RS1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l59 lab=VR}
C {lab_pin.sym} 420 810 0 0 {name=l60 lab=RS_1}
T {RS: equal to R, so QS runs at the core current} 800 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 780 0 0 {name=RS2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 0 {name=l61 lab=RS_1}
C {lab_pin.sym} 840 810 0 0 {name=l62 lab=RS_2}
T {RS: equal to R, so QS runs at the core current} 1220 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 780 0 0 {name=RS3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 0 {name=l63 lab=RS_2}
C {lab_pin.sym} 1260 810 0 0 {name=l64 lab=RS_3}
T {RS: equal to R, so QS runs at the core current} 1640 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1680 780 0 0 {name=RS4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l65 lab=RS_3}
C {lab_pin.sym} 1680 810 0 0 {name=l66 lab=VS}
T {RD1..RD44: beta divider, 44 equal rhigh units of about 25 kohm (2u wide for flicker), 1.1 Mohm: VP is the top of unit 31, beta = 31/44 = 0.7045, which with G = 14.8 puts VOUT at 1.20 V at 25 C (transfer bench). Move the VP label one unit for a step of about 0.023 in beta} 2660 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2700 780 0 0 {name=RD1 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 750 0 0 {name=l199 lab=DV_1}
C {lab_pin.sym} 2700 810 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3120 780 0 0 {name=RD2 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 750 0 0 {name=l201 lab=DV_2}
C {lab_pin.sym} 3120 810 0 0 {name=l202 lab=DV_1}
C {sg13g2_pr/rhigh.sym} 3540 780 0 0 {name=RD3 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 750 0 0 {name=l203 lab=DV_3}
C {lab_pin.sym} 3540 810 0 0 {name=l204 lab=DV_2}
C {sg13g2_pr/rhigh.sym} 3960 780 0 0 {name=RD4 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 750 0 0 {name=l205 lab=DV_4}
C {lab_pin.sym} 3960 810 0 0 {name=l206 lab=DV_3}
C {sg13g2_pr/rhigh.sym} 4380 780 0 0 {name=RD5 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 750 0 0 {name=l207 lab=DV_5}
C {lab_pin.sym} 4380 810 0 0 {name=l208 lab=DV_4}
C {sg13g2_pr/rhigh.sym} 4800 780 0 0 {name=RD6 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 750 0 0 {name=l209 lab=DV_6}
C {lab_pin.sym} 4800 810 0 0 {name=l210 lab=DV_5}
C {sg13g2_pr/rhigh.sym} 5220 780 0 0 {name=RD7 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 750 0 0 {name=l211 lab=DV_7}
C {lab_pin.sym} 5220 810 0 0 {name=l212 lab=DV_6}
C {sg13g2_pr/rhigh.sym} 2700 1040 0 0 {name=RD8 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1010 0 0 {name=l213 lab=DV_8}
C {lab_pin.sym} 2700 1070 0 0 {name=l214 lab=DV_7}
C {sg13g2_pr/rhigh.sym} 3120 1040 0 0 {name=RD9 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1010 0 0 {name=l215 lab=DV_9}
C {lab_pin.sym} 3120 1070 0 0 {name=l216 lab=DV_8}
C {sg13g2_pr/rhigh.sym} 3540 1040 0 0 {name=RD10 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 1010 0 0 {name=l217 lab=DV_10}
C {lab_pin.sym} 3540 1070 0 0 {name=l218 lab=DV_9}
C {sg13g2_pr/rhigh.sym} 3960 1040 0 0 {name=RD11 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 1010 0 0 {name=l219 lab=DV_11}
C {lab_pin.sym} 3960 1070 0 0 {name=l220 lab=DV_10}
C {sg13g2_pr/rhigh.sym} 4380 1040 0 0 {name=RD12 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 1010 0 0 {name=l221 lab=DV_12}
C {lab_pin.sym} 4380 1070 0 0 {name=l222 lab=DV_11}
C {sg13g2_pr/rhigh.sym} 4800 1040 0 0 {name=RD13 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1010 0 0 {name=l223 lab=DV_13}
C {lab_pin.sym} 4800 1070 0 0 {name=l224 lab=DV_12}
C {sg13g2_pr/rhigh.sym} 5220 1040 0 0 {name=RD14 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 1010 0 0 {name=l225 lab=DV_14}
C {lab_pin.sym} 5220 1070 0 0 {name=l226 lab=DV_13}
C {sg13g2_pr/rhigh.sym} 2700 1300 0 0 {name=RD15 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1270 0 0 {name=l227 lab=DV_15}
C {lab_pin.sym} 2700 1330 0 0 {name=l228 lab=DV_14}
C {sg13g2_pr/rhigh.sym} 3120 1300 0 0 {name=RD16 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1270 0 0 {name=l229 lab=DV_16}
C {lab_pin.sym} 3120 1330 0 0 {name=l230 lab=DV_15}
C {sg13g2_pr/rhigh.sym} 3540 1300 0 0 {name=RD17 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 1270 0 0 {name=l231 lab=DV_17}
C {lab_pin.sym} 3540 1330 0 0 {name=l232 lab=DV_16}
C {sg13g2_pr/rhigh.sym} 3960 1300 0 0 {name=RD18 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 1270 0 0 {name=l233 lab=DV_18}
C {lab_pin.sym} 3960 1330 0 0 {name=l234 lab=DV_17}
C {sg13g2_pr/rhigh.sym} 4380 1300 0 0 {name=RD19 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 1270 0 0 {name=l235 lab=DV_19}
C {lab_pin.sym} 4380 1330 0 0 {name=l236 lab=DV_18}
C {sg13g2_pr/rhigh.sym} 4800 1300 0 0 {name=RD20 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1270 0 0 {name=l237 lab=DV_20}
C {lab_pin.sym} 4800 1330 0 0 {name=l238 lab=DV_19}
C {sg13g2_pr/rhigh.sym} 5220 1300 0 0 {name=RD21 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 1270 0 0 {name=l239 lab=DV_21}
C {lab_pin.sym} 5220 1330 0 0 {name=l240 lab=DV_20}
C {sg13g2_pr/rhigh.sym} 2700 1560 0 0 {name=RD22 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1530 0 0 {name=l241 lab=DV_22}
C {lab_pin.sym} 2700 1590 0 0 {name=l242 lab=DV_21}
C {sg13g2_pr/rhigh.sym} 3120 1560 0 0 {name=RD23 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1530 0 0 {name=l243 lab=DV_23}
C {lab_pin.sym} 3120 1590 0 0 {name=l244 lab=DV_22}
C {sg13g2_pr/rhigh.sym} 3540 1560 0 0 {name=RD24 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 1530 0 0 {name=l245 lab=DV_24}
C {lab_pin.sym} 3540 1590 0 0 {name=l246 lab=DV_23}
C {sg13g2_pr/rhigh.sym} 3960 1560 0 0 {name=RD25 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 1530 0 0 {name=l247 lab=DV_25}
C {lab_pin.sym} 3960 1590 0 0 {name=l248 lab=DV_24}
C {sg13g2_pr/rhigh.sym} 4380 1560 0 0 {name=RD26 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 1530 0 0 {name=l249 lab=DV_26}
C {lab_pin.sym} 4380 1590 0 0 {name=l250 lab=DV_25}
C {sg13g2_pr/rhigh.sym} 4800 1560 0 0 {name=RD27 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1530 0 0 {name=l251 lab=DV_27}
C {lab_pin.sym} 4800 1590 0 0 {name=l252 lab=DV_26}
C {sg13g2_pr/rhigh.sym} 5220 1560 0 0 {name=RD28 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 1530 0 0 {name=l253 lab=DV_28}
C {lab_pin.sym} 5220 1590 0 0 {name=l254 lab=DV_27}
C {sg13g2_pr/rhigh.sym} 2700 1820 0 0 {name=RD29 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1790 0 0 {name=l255 lab=DV_29}
C {lab_pin.sym} 2700 1850 0 0 {name=l256 lab=DV_28}
C {sg13g2_pr/rhigh.sym} 3120 1820 0 0 {name=RD30 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1790 0 0 {name=l257 lab=DV_30}
C {lab_pin.sym} 3120 1850 0 0 {name=l258 lab=DV_29}
C {sg13g2_pr/rhigh.sym} 3540 1820 0 0 {name=RD31 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 1790 0 0 {name=l259 lab=VP}
C {lab_pin.sym} 3540 1850 0 0 {name=l260 lab=DV_30}
C {sg13g2_pr/rhigh.sym} 3960 1820 0 0 {name=RD32 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 1790 0 0 {name=l261 lab=DV_32}
C {lab_pin.sym} 3960 1850 0 0 {name=l262 lab=VP}
C {sg13g2_pr/rhigh.sym} 4380 1820 0 0 {name=RD33 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 1790 0 0 {name=l263 lab=DV_33}
C {lab_pin.sym} 4380 1850 0 0 {name=l264 lab=DV_32}
C {sg13g2_pr/rhigh.sym} 4800 1820 0 0 {name=RD34 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1790 0 0 {name=l265 lab=DV_34}
C {lab_pin.sym} 4800 1850 0 0 {name=l266 lab=DV_33}
C {sg13g2_pr/rhigh.sym} 5220 1820 0 0 {name=RD35 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 1790 0 0 {name=l267 lab=DV_35}
C {lab_pin.sym} 5220 1850 0 0 {name=l268 lab=DV_34}
C {sg13g2_pr/rhigh.sym} 2700 2080 0 0 {name=RD36 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2050 0 0 {name=l269 lab=DV_36}
C {lab_pin.sym} 2700 2110 0 0 {name=l270 lab=DV_35}
C {sg13g2_pr/rhigh.sym} 3120 2080 0 0 {name=RD37 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 2050 0 0 {name=l271 lab=DV_37}
C {lab_pin.sym} 3120 2110 0 0 {name=l272 lab=DV_36}
C {sg13g2_pr/rhigh.sym} 3540 2080 0 0 {name=RD38 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 2050 0 0 {name=l273 lab=DV_38}
C {lab_pin.sym} 3540 2110 0 0 {name=l274 lab=DV_37}
C {sg13g2_pr/rhigh.sym} 3960 2080 0 0 {name=RD39 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 2050 0 0 {name=l275 lab=DV_39}
C {lab_pin.sym} 3960 2110 0 0 {name=l276 lab=DV_38}
C {sg13g2_pr/rhigh.sym} 4380 2080 0 0 {name=RD40 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 2050 0 0 {name=l277 lab=DV_40}
C {lab_pin.sym} 4380 2110 0 0 {name=l278 lab=DV_39}
C {sg13g2_pr/rhigh.sym} 4800 2080 0 0 {name=RD41 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 2050 0 0 {name=l279 lab=DV_41}
C {lab_pin.sym} 4800 2110 0 0 {name=l280 lab=DV_40}
C {sg13g2_pr/rhigh.sym} 5220 2080 0 0 {name=RD42 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 2050 0 0 {name=l281 lab=DV_42}
C {lab_pin.sym} 5220 2110 0 0 {name=l282 lab=DV_41}
C {sg13g2_pr/rhigh.sym} 2700 2340 0 0 {name=RD43 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2310 0 0 {name=l283 lab=DV_43}
C {lab_pin.sym} 2700 2370 0 0 {name=l284 lab=DV_42}
C {sg13g2_pr/rhigh.sym} 3120 2340 0 0 {name=RD44 w=2.000e-6 l=35.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 2310 0 0 {name=l285 lab=VR}
C {lab_pin.sym} 3120 2370 0 0 {name=l286 lab=DV_43}
T {M1: input, gate at NB; 3840 um2 for 1/f noise (1.4 uV at 85 C) and offset; W/L=60, weak inversion for gm and low flicker; well at the source TL: no supply coupling into NA, NB} 380 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1820 0 0 {name=M1 l=8u w=480u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l107 lab=TL}
C {lab_pin.sym} 400 1820 0 1 {name=l108 lab=NB}
C {lab_pin.sym} 440 1850 0 0 {name=l109 lab=D1}
C {lab_pin.sym} 440 1820 0 0 {name=l110 lab=TL}
T {M2: input, gate at NA; matched to M1} 800 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1820 0 0 {name=M2 l=8u w=480u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l111 lab=TL}
C {lab_pin.sym} 820 1820 0 1 {name=l112 lab=NA}
C {lab_pin.sym} 860 1850 0 0 {name=l113 lab=X}
C {lab_pin.sym} 860 1820 0 0 {name=l114 lab=TL}
T {M3A: mirror diode, upper half of a 2 x 40u stack: L=80u gives low gm3/gm1 for 1/f noise and offset; W/L=0.2 keeps Vgs low for the pair drain headroom at fast 85 C} 1220 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1820 0 0 {name=M3A l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l115 lab=D1}
C {lab_pin.sym} 1240 1820 0 1 {name=l116 lab=D1}
C {lab_pin.sym} 1280 1850 0 0 {name=l117 lab=D1M}
C {lab_pin.sym} 1280 1820 0 0 {name=l118 lab=VSS}
T {M3B: mirror diode, lower half of the stack} 1640 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1820 0 0 {name=M3B l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l119 lab=D1M}
C {lab_pin.sym} 1660 1820 0 1 {name=l120 lab=D1}
C {lab_pin.sym} 1700 1850 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1700 1820 0 0 {name=l122 lab=VSS}
T {M4A: mirror output, matched to M3A} 2060 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=M4A l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l123 lab=X}
C {lab_pin.sym} 2080 1820 0 1 {name=l124 lab=D1}
C {lab_pin.sym} 2120 1850 0 0 {name=l125 lab=XM}
C {lab_pin.sym} 2120 1820 0 0 {name=l126 lab=VSS}
T {M4B: mirror output, matched to M3B} -40 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M4B l=40u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l127 lab=XM}
C {lab_pin.sym} -20 2080 0 1 {name=l128 lab=D1}
C {lab_pin.sym} 20 2110 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l130 lab=VSS}
T {MCL: start-up clamp, X at most one Vgs above D1: CC kicks X up as VR rises and this dumps the charge into the slow mirror node D1; off in operation} 380 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2080 0 0 {name=MCL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 0 {name=l131 lab=X}
C {lab_pin.sym} 400 2080 0 1 {name=l132 lab=X}
C {lab_pin.sym} 440 2110 0 0 {name=l133 lab=D1}
C {lab_pin.sym} 440 2080 0 0 {name=l134 lab=VSS}
T {M6: second stage, W/L twice the M3 stack so it sinks the tail current when X = D1; shorter L keeps X light} 800 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=M6 l=20u w=8.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 0 {name=l135 lab=G8}
C {lab_pin.sym} 820 2080 0 1 {name=l136 lab=X}
C {lab_pin.sym} 860 2110 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 860 2080 0 0 {name=l138 lab=VSS}
T {M5: tail, 4 bias units (W=8u vs MB3 2u), about 0.9 uA at 25 C; L=10u for mirror accuracy} 1220 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2080 0 0 {name=M5 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l139 lab=AVDD}
C {lab_pin.sym} 1240 2080 0 1 {name=l140 lab=SU}
C {lab_pin.sym} 1280 2110 0 0 {name=l141 lab=TL}
C {lab_pin.sym} 1280 2080 0 0 {name=l142 lab=AVDD}
T {M7: second stage load, 6 units = 1.5 x tail: with equal inputs (dead core, or a start at low input common mode) VR is driven up; costs about 80 mV on X and 50-150 uV systematic input offset} 1640 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2080 0 0 {name=M7 l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 1660 2080 0 1 {name=l144 lab=SU}
C {lab_pin.sym} 1700 2110 0 0 {name=l145 lab=G8}
C {lab_pin.sym} 1700 2080 0 0 {name=l146 lab=AVDD}
T {MIB: IB output, 4 bias units: about 0.9 uA at 25 C; L=10u for output resistance, in saturation down to 0.6 V across it} 2060 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2080 0 0 {name=MIB l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l147 lab=AVDD}
C {lab_pin.sym} 2080 2080 0 1 {name=l148 lab=SU}
C {lab_pin.sym} 2120 2110 0 0 {name=l149 lab=IB}
C {lab_pin.sym} 2120 2080 0 0 {name=l150 lab=AVDD}
T {M8: output follower, wide for low Vgs and low output impedance, supplies the whole VR load} -40 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l151 lab=AVDD}
C {lab_pin.sym} -20 2340 0 1 {name=l152 lab=G8}
C {lab_pin.sym} 20 2370 0 0 {name=l153 lab=VRA}
C {lab_pin.sym} 20 2340 0 0 {name=l154 lab=VSS}
T {CC: Miller capacitor X to VRA (VR in the macro), 4.7 pF: main-loop UGF 26-64 kHz, PM above 65 deg with the slow load-mirror doublet; bottom plate on VRA} 380 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2340 0 0 {name=CC model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l155 lab=X}
C {lab_pin.sym} 420 2370 0 0 {name=l156 lab=VRA}
T {CG: 2.4 pF at the follower gate: keeps the local CC-M6-M8 loop crossover well below the follower pole and slows the first rise of G8 at start-up (VR overshoot)} 800 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2340 0 0 {name=CG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2310 0 0 {name=l157 lab=G8}
C {lab_pin.sym} 840 2370 0 0 {name=l158 lab=VSS}
T {MB3: bias diode, one unit; SU is the bias line the start-up pulls} 1220 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MB3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l159 lab=AVDD}
C {lab_pin.sym} 1240 2340 0 1 {name=l160 lab=SU}
C {lab_pin.sym} 1280 2370 0 0 {name=l161 lab=SU}
C {lab_pin.sym} 1280 2340 0 0 {name=l162 lab=AVDD}
T {MB4: mirror of MB3 into MB1} 1640 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2340 0 0 {name=MB4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 0 {name=l163 lab=AVDD}
C {lab_pin.sym} 1660 2340 0 1 {name=l164 lab=SU}
C {lab_pin.sym} 1700 2370 0 0 {name=l165 lab=NBG}
C {lab_pin.sym} 1700 2340 0 0 {name=l166 lab=AVDD}
T {MB1: unit NMOS, weak inversion} 2060 2385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2340 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l167 lab=NBG}
C {lab_pin.sym} 2080 2340 0 1 {name=l168 lab=NBG}
C {lab_pin.sym} 2120 2370 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2120 2340 0 0 {name=l170 lab=VSS}
T {MB2: eight units: n VT ln8 across RG} -40 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MB2 l=2u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l171 lab=SU}
C {lab_pin.sym} -20 2600 0 1 {name=l172 lab=NBG}
C {lab_pin.sym} 20 2630 0 0 {name=l173 lab=RGS_0}
C {lab_pin.sym} 20 2600 0 0 {name=l174 lab=VSS}
T {RG1: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} 380 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 2600 0 0 {name=RG1 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l175 lab=RGS_0}
C {lab_pin.sym} 420 2630 0 0 {name=l176 lab=RGS_1}
T {RG2: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} 800 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 2600 0 0 {name=RG2 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l177 lab=RGS_1}
C {lab_pin.sym} 840 2630 0 0 {name=l178 lab=RGS_2}
T {RG3: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} 1220 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 2600 0 0 {name=RG3 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l179 lab=RGS_2}
C {lab_pin.sym} 1260 2630 0 0 {name=l180 lab=RGS_3}
T {RG4: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} 1640 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1680 2600 0 0 {name=RG4 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l181 lab=RGS_3}
C {lab_pin.sym} 1680 2630 0 0 {name=l182 lab=RGS_4}
T {RG5: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} 2060 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 2600 0 0 {name=RG5 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l183 lab=RGS_4}
C {lab_pin.sym} 2100 2630 0 0 {name=l184 lab=RGS_5}
T {RG6: bias resistor unit, same unit as R; 6 units, 262k, set about 0.22 uA at 25 C} -40 2905 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 2860 0 0 {name=RG6 w=2.000e-6 l=62.900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l185 lab=RGS_5}
C {lab_pin.sym} 0 2890 0 0 {name=l186 lab=VSS}
T {MS1: EN low pulls SU to AVDD: bias generator, mirrors and IB off} 380 2905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l187 lab=AVDD}
C {lab_pin.sym} 400 2860 0 1 {name=l188 lab=EN}
C {lab_pin.sym} 440 2890 0 0 {name=l189 lab=SU}
C {lab_pin.sym} 440 2860 0 0 {name=l190 lab=AVDD}
T {MS2: EN low holds the follower gate at VSS} 800 2905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2860 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l191 lab=G8}
C {lab_pin.sym} 820 2860 0 1 {name=l192 lab=ENB}
C {lab_pin.sym} 860 2890 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 860 2860 0 0 {name=l194 lab=VSS}
T {MS3: EN low pulls VR and through the strings VP and VS to VSS} 1220 2905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l195 lab=VR}
C {lab_pin.sym} 1240 2860 0 1 {name=l196 lab=ENB}
C {lab_pin.sym} 1280 2890 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1280 2860 0 0 {name=l198 lab=VSS}
