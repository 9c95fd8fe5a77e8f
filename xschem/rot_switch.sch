v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rot_switch.sch: eight distribution switches and their gate drivers
--------------------------------------------------------} -300 -480 0 0 0.35 0.35 {}
T {S0..S3 route DAC A (NA) to OIP, OIM, OQP, OQM; S4..S7 route DAC B (NB) to OIP, OIM, OQP, OQM. One of S0..S3 and one of S4..S7 is high (decoder's registered outputs, 0/VDDD).} -300 -390 0 0 0.25 0.25 {}
T {The on-switch is the DAC units' cascode: NA = VDDD - V_GS(switch). Its gate is at VDDD when on, VSS when off; bulk on VSS.} -300 -365 0 0 0.25 0.25 {}
T {Make-before-break driver: two inverters skewed opposite ways (strong pull-down, then strong pull-up), so a gate rises ~50 ps after S and falls ~80 ps after that (tt): on a route change the new switch is on before the old one is off, and NA stays up.} -300 -340 0 0 0.25 0.25 {}
T {All eight columns are identical copies (matched delays, skew set by layout only). Reasons for every size are beside column 0.} -300 -315 0 0 0.25 0.25 {}
T {C(NA), ss_hot, 45 LSB (0.72 mA): unit drains 200 fF + on-switch C_gs 33 fF + 4 source junctions 41 fF + 3 off-switch gate overlaps 51 fF = 325 fF (+ wire); gm + gmb = 8.2 mS -> 4.0 GHz (budget 4 GHz).} -300 -290 0 0 0.25 0.25 {}
T {C(OIx), ss_hot: 2 switch drains (junction + gate overlap) 2 x 26 fF + SF input 20 fF = 72 fF (+ wire); R_L 242 ohm -> 9.1 GHz (budget 4 GHz). The on-switch adds C(NA).gds/gm ~ 20 fF below the NA pole.} -300 -265 0 0 0.25 0.25 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=NA}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=NB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=S0}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=S1}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=S2}
C {iopin.sym} -300 10 0 0 {name=p8 lab=S3}
C {iopin.sym} -300 40 0 0 {name=p9 lab=S4}
C {iopin.sym} -300 70 0 0 {name=p10 lab=S5}
C {iopin.sym} -300 100 0 0 {name=p11 lab=S6}
C {iopin.sym} -300 130 0 0 {name=p12 lab=S7}
C {iopin.sym} -300 160 0 0 {name=p13 lab=OIP}
C {iopin.sym} -300 190 0 0 {name=p14 lab=OIM}
C {iopin.sym} -300 220 0 0 {name=p15 lab=OQP}
C {iopin.sym} -300 250 0 0 {name=p16 lab=OQM}
T {column 0: S0, NA -> OIP} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1_0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l001 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l002 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 30 0 1 {name=l003 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 20 0 0 1 {name=l004 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l005 sig_type=std_logic lab=SB0}
C {lab_pin.sym} -20 120 0 0 {name=l006 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 150 0 1 {name=l007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP2_0 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l009 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 0 0 0 {name=l010 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 180 30 0 1 {name=l011 sig_type=std_logic lab=G0}
C {lab_pin.sym} 180 0 0 1 {name=l012 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 120 0 0 {name=MN2_0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l013 sig_type=std_logic lab=G0}
C {lab_pin.sym} 140 120 0 0 {name=l014 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 180 150 0 1 {name=l015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 120 0 0 {name=MSW0 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l017 sig_type=std_logic lab=OIP}
C {lab_pin.sym} 300 120 0 0 {name=l018 sig_type=std_logic lab=G0}
C {lab_pin.sym} 340 150 0 1 {name=l019 sig_type=std_logic lab=NA}
C {lab_pin.sym} 340 120 0 1 {name=l020 sig_type=std_logic lab=VSS}
T {MP1: 1.5 um, weak: SB rises slowly, so the gate's fall starts late; make-before-break holds if the old S falls up to 80 ps before the new S rises (a flop's slow Q rise)} -20 200 0 0 0.2 0.2 {}
T {MN1: 3 um, strong: SB falls fast from a 30-50 ps input edge (fast make); S sees 6-7.5 fF} -20 220 0 0 0.2 0.2 {}
T {MP2: 10 um (4 x 2.5 um): raises the ~55 fF switch gate in ~25 ps; against MN2 its switching point is high, so the fall waits for SB to be well up} -20 240 0 0 0.2 0.2 {}
T {MN2: 4 um (2 x 2 um), weaker than MP2: the old gate leaves 90 % only when the new one is at >= 96 %, then falls in 50-95 ps; the gates cross at >= 1.04 V, NA dips <= 35 mV} -20 260 0 0 0.2 0.2 {}
T {MSW: W 44 um L 0.13 um (7 x 6.3 um, odd: alike source and drain strips): the shortest L has the highest V_T (ff_hot V_DS margin) and the best gm/C;} -20 280 0 0 0.2 0.2 {}
T {W 44 um puts NA at 0.37 V at ss_cold full scale (>= 0.36 V) and leaves V_DS - V_DSAT - 0.1 V = +0.07 V at ff_hot; gm/C(NA) is flat (~4 GHz at ss_hot) over W 32-48 um} -20 300 0 0 0.2 0.2 {}
T {column 1: S1, NA -> OIM} 480 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP1_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 460 0 0 0 {name=l102 sig_type=std_logic lab=S1}
C {lab_pin.sym} 500 30 0 1 {name=l103 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 500 0 0 1 {name=l104 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MN1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l105 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 460 120 0 0 {name=l106 sig_type=std_logic lab=S1}
C {lab_pin.sym} 500 150 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2_1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l109 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 0 0 0 {name=l110 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 660 30 0 1 {name=l111 sig_type=std_logic lab=G1}
C {lab_pin.sym} 660 0 0 1 {name=l112 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MN2_1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l113 sig_type=std_logic lab=G1}
C {lab_pin.sym} 620 120 0 0 {name=l114 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 660 150 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MSW1 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l117 sig_type=std_logic lab=OIM}
C {lab_pin.sym} 780 120 0 0 {name=l118 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 150 0 1 {name=l119 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 120 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {column 2: S2, NA -> OQP} 960 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP1_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l201 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l202 sig_type=std_logic lab=S2}
C {lab_pin.sym} 980 30 0 1 {name=l203 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 980 0 0 1 {name=l204 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=MN1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 90 0 1 {name=l205 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 940 120 0 0 {name=l206 sig_type=std_logic lab=S2}
C {lab_pin.sym} 980 150 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 120 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MP2_2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l209 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1100 0 0 0 {name=l210 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1140 30 0 1 {name=l211 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1140 0 0 1 {name=l212 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 120 0 0 {name=MN2_2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 90 0 1 {name=l213 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1100 120 0 0 {name=l214 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1140 150 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 120 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=MSW2 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 90 0 1 {name=l217 sig_type=std_logic lab=OQP}
C {lab_pin.sym} 1260 120 0 0 {name=l218 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1300 150 0 1 {name=l219 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1300 120 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {column 3: S3, NA -> OQM} 1440 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP1_3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l301 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 0 0 0 {name=l302 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1460 30 0 1 {name=l303 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1460 0 0 1 {name=l304 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=MN1_3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=l305 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1420 120 0 0 {name=l306 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1460 150 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 120 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2_3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l309 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1580 0 0 0 {name=l310 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1620 30 0 1 {name=l311 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1620 0 0 1 {name=l312 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MN2_3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l313 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1580 120 0 0 {name=l314 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1620 150 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 120 0 0 {name=MSW3 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l317 sig_type=std_logic lab=OQM}
C {lab_pin.sym} 1740 120 0 0 {name=l318 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1780 150 0 1 {name=l319 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1780 120 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {column 4: S4, NB -> OIP} 0 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1_4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l401 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 500 0 0 {name=l402 sig_type=std_logic lab=S4}
C {lab_pin.sym} 20 530 0 1 {name=l403 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 20 500 0 1 {name=l404 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MN1_4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l405 sig_type=std_logic lab=SB4}
C {lab_pin.sym} -20 620 0 0 {name=l406 sig_type=std_logic lab=S4}
C {lab_pin.sym} 20 650 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=MP2_4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l409 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 500 0 0 {name=l410 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 180 530 0 1 {name=l411 sig_type=std_logic lab=G4}
C {lab_pin.sym} 180 500 0 1 {name=l412 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 620 0 0 {name=MN2_4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 590 0 1 {name=l413 sig_type=std_logic lab=G4}
C {lab_pin.sym} 140 620 0 0 {name=l414 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 180 650 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 620 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=MSW4 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 590 0 1 {name=l417 sig_type=std_logic lab=OIP}
C {lab_pin.sym} 300 620 0 0 {name=l418 sig_type=std_logic lab=G4}
C {lab_pin.sym} 340 650 0 1 {name=l419 sig_type=std_logic lab=NB}
C {lab_pin.sym} 340 620 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {column 5: S5, NB -> OIM} 480 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 500 0 0 {name=MP1_5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l501 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 460 500 0 0 {name=l502 sig_type=std_logic lab=S5}
C {lab_pin.sym} 500 530 0 1 {name=l503 sig_type=std_logic lab=SB5}
C {lab_pin.sym} 500 500 0 1 {name=l504 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 620 0 0 {name=MN1_5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l505 sig_type=std_logic lab=SB5}
C {lab_pin.sym} 460 620 0 0 {name=l506 sig_type=std_logic lab=S5}
C {lab_pin.sym} 500 650 0 1 {name=l507 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 620 0 1 {name=l508 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=MP2_5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l509 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 500 0 0 {name=l510 sig_type=std_logic lab=SB5}
C {lab_pin.sym} 660 530 0 1 {name=l511 sig_type=std_logic lab=G5}
C {lab_pin.sym} 660 500 0 1 {name=l512 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=MN2_5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 590 0 1 {name=l513 sig_type=std_logic lab=G5}
C {lab_pin.sym} 620 620 0 0 {name=l514 sig_type=std_logic lab=SB5}
C {lab_pin.sym} 660 650 0 1 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 620 0 1 {name=l516 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MSW5 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l517 sig_type=std_logic lab=OIM}
C {lab_pin.sym} 780 620 0 0 {name=l518 sig_type=std_logic lab=G5}
C {lab_pin.sym} 820 650 0 1 {name=l519 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 620 0 1 {name=l520 sig_type=std_logic lab=VSS}
T {column 6: S6, NB -> OQP} 960 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 500 0 0 {name=MP1_6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l601 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 940 500 0 0 {name=l602 sig_type=std_logic lab=S6}
C {lab_pin.sym} 980 530 0 1 {name=l603 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 980 500 0 1 {name=l604 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=MN1_6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l605 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 940 620 0 0 {name=l606 sig_type=std_logic lab=S6}
C {lab_pin.sym} 980 650 0 1 {name=l607 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 620 0 1 {name=l608 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 500 0 0 {name=MP2_6 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l609 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1100 500 0 0 {name=l610 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 1140 530 0 1 {name=l611 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1140 500 0 1 {name=l612 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 620 0 0 {name=MN2_6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 590 0 1 {name=l613 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1100 620 0 0 {name=l614 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 1140 650 0 1 {name=l615 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 620 0 1 {name=l616 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 620 0 0 {name=MSW6 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 590 0 1 {name=l617 sig_type=std_logic lab=OQP}
C {lab_pin.sym} 1260 620 0 0 {name=l618 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1300 650 0 1 {name=l619 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1300 620 0 1 {name=l620 sig_type=std_logic lab=VSS}
T {column 7: S7, NB -> OQM} 1440 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 500 0 0 {name=MP1_7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 1 {name=l701 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 500 0 0 {name=l702 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1460 530 0 1 {name=l703 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1460 500 0 1 {name=l704 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 620 0 0 {name=MN1_7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 590 0 1 {name=l705 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1420 620 0 0 {name=l706 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1460 650 0 1 {name=l707 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 620 0 1 {name=l708 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP2_7 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l709 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1580 500 0 0 {name=l710 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1620 530 0 1 {name=l711 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1620 500 0 1 {name=l712 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 620 0 0 {name=MN2_7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l713 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1580 620 0 0 {name=l714 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1620 650 0 1 {name=l715 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 620 0 1 {name=l716 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 620 0 0 {name=MSW7 l=0.13u w=44u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l717 sig_type=std_logic lab=OQM}
C {lab_pin.sym} 1740 620 0 0 {name=l718 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1780 650 0 1 {name=l719 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1780 620 0 1 {name=l720 sig_type=std_logic lab=VSS}
