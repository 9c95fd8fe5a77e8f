v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rot_dac.sch: 6-bit binary unit-array current DAC
--------------------------------------------------------} -40 -650 0 0 0.35 0.35 {}
T {63 units of 16 uA (full scale 1.01 mA) sink from OUT, the DAC node NA or NB.} -40 -560 0 0 0.25 0.25 {}
T {Uncascoded: the on distribution switch above OUT is the units' cascode. Every unit is its own instance (its own mismatch draw); group k has 2^k units sharing gate G<k>.} -40 -530 0 0 0.25 0.25 {}
T {A group is on when its gate is passed VBN (Mn<k>, gate D<k>) and off when pulled to VSS (Md<k>, gate the local inverse DN<k>).} -40 -505 0 0 0.25 0.25 {}
T {Unit W 3 um L 2 um: 1.2 % sigma of current at 16 uA (full scale 0.15 %); V_DSAT 0.19 to 0.28 V, so NA at full scale keeps V_DS - V_DSAT >= 0.137 V over the corners; 63 drains ~0.2 pF on OUT.} -40 -480 0 0 0.25 0.25 {}
T {Pass widths scale with the group (0.25 um a unit, 0.3 um least), pull-downs at half of that, so every group's gate settles alike after a weight change.} -40 -455 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VBN}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=D0}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=D1}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=D2}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=D3}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=D4}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=D5}
C {iopin.sym} -200 -130 0 0 {name=p10 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l001 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l002 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 30 0 0 {name=l003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l004 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l005 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -200 0 0 {name=l006 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 -170 0 0 {name=l007 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 -200 0 0 {name=l008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Md0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l009 sig_type=std_logic lab=G0}
C {lab_pin.sym} -20 -100 0 0 {name=l010 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 20 -70 0 0 {name=l011 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l012 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mi0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l013 sig_type=std_logic lab=DN0}
C {lab_pin.sym} -20 150 0 0 {name=l014 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 180 0 0 {name=l015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l017 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 250 0 0 {name=l018 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 280 0 0 {name=l019 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 20 250 0 0 {name=l020 sig_type=std_logic lab=VDDD}
T {group 0: 1 unit} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MU1[1:0] l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l102 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 -200 0 0 {name=l106 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 -170 0 0 {name=l107 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 -200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Md1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l109 sig_type=std_logic lab=G1}
C {lab_pin.sym} 280 -100 0 0 {name=l110 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 320 -70 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l113 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 280 150 0 0 {name=l114 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 180 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l117 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 250 0 0 {name=l118 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 280 0 0 {name=l119 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 320 250 0 0 {name=l120 sig_type=std_logic lab=VDDD}
T {group 1: 2 units} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MU2[3:0] l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l201 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l202 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 30 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l205 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -200 0 0 {name=l206 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 -170 0 0 {name=l207 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 -200 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l209 sig_type=std_logic lab=G2}
C {lab_pin.sym} 580 -100 0 0 {name=l210 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 620 -70 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l213 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 580 150 0 0 {name=l214 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 180 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l217 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 250 0 0 {name=l218 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 280 0 0 {name=l219 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 620 250 0 0 {name=l220 sig_type=std_logic lab=VDDD}
T {group 2: 4 units} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MU3[7:0] l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l301 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l302 sig_type=std_logic lab=G3}
C {lab_pin.sym} 920 30 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Mn3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l305 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -200 0 0 {name=l306 sig_type=std_logic lab=D3}
C {lab_pin.sym} 920 -170 0 0 {name=l307 sig_type=std_logic lab=G3}
C {lab_pin.sym} 920 -200 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Md3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l309 sig_type=std_logic lab=G3}
C {lab_pin.sym} 880 -100 0 0 {name=l310 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 920 -70 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l313 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 880 150 0 0 {name=l314 sig_type=std_logic lab=D3}
C {lab_pin.sym} 920 180 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l317 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 880 250 0 0 {name=l318 sig_type=std_logic lab=D3}
C {lab_pin.sym} 920 280 0 0 {name=l319 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 920 250 0 0 {name=l320 sig_type=std_logic lab=VDDD}
T {group 3: 8 units} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU4[15:0] l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l401 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l402 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1220 30 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mn4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l405 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 -200 0 0 {name=l406 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1220 -170 0 0 {name=l407 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1220 -200 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Md4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l409 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1180 -100 0 0 {name=l410 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1220 -70 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=Mi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l413 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1180 150 0 0 {name=l414 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1220 180 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l416 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l417 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1180 250 0 0 {name=l418 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1220 280 0 0 {name=l419 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1220 250 0 0 {name=l420 sig_type=std_logic lab=VDDD}
T {group 4: 16 units} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MU5[31:0] l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l501 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l502 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1520 30 0 0 {name=l503 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l504 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=Mn5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l505 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 -200 0 0 {name=l506 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1520 -170 0 0 {name=l507 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1520 -200 0 0 {name=l508 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Md5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l509 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1480 -100 0 0 {name=l510 sig_type=std_logic lab=DN5}
C {lab_pin.sym} 1520 -70 0 0 {name=l511 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l512 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=Mi5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l513 sig_type=std_logic lab=DN5}
C {lab_pin.sym} 1480 150 0 0 {name=l514 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1520 180 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 150 0 0 {name=l516 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mip5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l517 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 250 0 0 {name=l518 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1520 280 0 0 {name=l519 sig_type=std_logic lab=DN5}
C {lab_pin.sym} 1520 250 0 0 {name=l520 sig_type=std_logic lab=VDDD}
T {group 5: 32 units (inverter doubled for the 4 um pull-down)} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MUD l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l601 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l602 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 30 0 0 {name=l603 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l604 sig_type=std_logic lab=VSS}
T {dummy unit at the array edge, all terminals on VSS} 1840 40 0 0 0.2 0.2 {}
