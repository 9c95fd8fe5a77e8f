v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rot_mirror.sch: bias of the DAC units and follower tails
--------------------------------------------------------} -40 -600 0 0 0.35 0.35 {}
T {IREF in, 50 uA: an NMOS diode, so the input sits one V_GS (about VBN) above VSS and a PMOS mirror can feed it.
Its copy comes back through the PMOS mirror Mpd/Mps into SNS, the loop's sense node.} -40 -510 0 0 0.25 0.25 {}
T {Loop: SNS -> follower Mf -> VBN -> Mref, whose drain XREF sits under a replica of the on-switch (Mcas, gate at VDDA),
so the reference drain follows the DAC node NA. Mct makes SNS the loop's dominant pole.} -40 -470 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=IREF}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VBSF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mcas l=0.13u w=3.06u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=SNS}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=XREF}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {replica of the on-switch (W 44 um at 0.72 mA, 45 LSB) scaled to 50 uA: same current density, so XREF ~ NA} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mref l=2u w=9.375u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=XREF}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {3.125 units (fingers of 3.125 um, L 2 um like the unit): 50 uA -> 16 uA a unit} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mf l=5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 20 -70 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=VBN}
T {follower: body on source and L 5 um for a low V_GS (0.32 V at ss_cold), so SNS = VBN + V_GS leaves Mps 0.25 V;
weak inversion at 64 uA, gm ~1.9 mS drives VBN} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mfs l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {follower bias: 4 units as a diode, 64 uA} 60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mct l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 20 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MOS capacitor, ~0.6 pF at SNS: with the PMOS and follower capacitance the loop's dominant pole, small enough for VBN to recover from a full weight change well inside 100 ns} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=Mb1 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 sig_type=std_logic lab=P1}
C {lab_pin.sym} 480 -300 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {tail bias reference: 2 units, 32 uA} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mp1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -200 0 0 {name=l26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 520 -170 0 0 {name=l27 sig_type=std_logic lab=P1}
C {lab_pin.sym} 520 -200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {PMOS mirror diode, L 0.5 um for r_o} 560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=Mp2 l=0.5u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.9 x Mp1: 28.8 uA, tails 300 uA at tt} 560 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 520 -70 0 0 {name=l31 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 520 -100 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mbd l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l33 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 480 0 0 0 {name=l34 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 520 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tail diode: one of a tail's ten 4 um / 1 um fingers} 560 -30 0 0 0.2 0.2 {}
T {Tail boost from a replica of the idle buffer and its mixer device (MS devices)} 860 -440 0 0 0.25 0.25 {}
T {MSr on MSt, a tenth of an idle buffer, and MSx, a copy of the mixer device, see what the idle mixer side sees; while MSx carries more than MSn's one DAC unit, TRK sits near VDDA and MSb adds nothing. Where the PMOS is slow against the NMOS (fs, cold), TRK falls and MSb raises the tails until the idle side's V_SG is back.} 860 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MSr l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=lMSrd sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -300 0 0 {name=lMSrg sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 -270 0 0 {name=lMSrs sig_type=std_logic lab=SFR}
C {lab_pin.sym} 920 -300 0 0 {name=lMSrb sig_type=std_logic lab=SFR}
T {follower replica: Msf / 10} 960 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 -300 0 0 {name=MSiso model=isolbox l=5.6u w=5.565u spiceprefix=X}
C {lab_pin.sym} 1200 -360 0 0 {name=lMSisoi sig_type=std_logic lab=SFR}
C {lab_pin.sym} 1200 -300 0 0 {name=lMSison sig_type=std_logic lab=SFR}
C {lab_pin.sym} 1200 -240 0 0 {name=lMSisos sig_type=std_logic lab=VSS}
T {MSr's isolated p-well, as Msf's; w, l: the deep n-well as drawn} 1230 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSt l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=lMStd sig_type=std_logic lab=SFR}
C {lab_pin.sym} 880 -200 0 0 {name=lMStg sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 920 -170 0 0 {name=lMSts sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=lMStb sig_type=std_logic lab=VSS}
T {tail replica: one tail finger} 960 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MSx l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=lMSxs sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=lMSxg sig_type=std_logic lab=SFR}
C {lab_pin.sym} 920 -70 0 0 {name=lMSxd sig_type=std_logic lab=TRK}
C {lab_pin.sym} 920 -100 0 0 {name=lMSxb sig_type=std_logic lab=VDDA}
T {mixer device replica: W 24 um, 8 fingers, L 0.13 um} 960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSn l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=lMSnd sig_type=std_logic lab=TRK}
C {lab_pin.sym} 880 0 0 0 {name=lMSng sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 30 0 0 {name=lMSns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=lMSnb sig_type=std_logic lab=VSS}
T {floor: one DAC unit, 16 uA} 960 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MSc l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=lMScs sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 -200 0 0 {name=lMScg sig_type=std_logic lab=P1}
C {lab_pin.sym} 1420 -170 0 0 {name=lMScd sig_type=std_logic lab=LIM}
C {lab_pin.sym} 1420 -200 0 0 {name=lMScb sig_type=std_logic lab=VDDA}
T {boost limit: half of Mp1's current} 1460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MSb l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=lMSbs sig_type=std_logic lab=LIM}
C {lab_pin.sym} 1380 -100 0 0 {name=lMSbg sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1420 -70 0 0 {name=lMSbd sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 1420 -100 0 0 {name=lMSbb sig_type=std_logic lab=VDDA}
T {boost into the tail diode} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 300 -100 0 0 {name=Dfiso model=isolbox l=26.15u w=59.4u spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=lfi1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 -100 0 0 {name=lfi2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 -40 0 0 {name=lfi3 sig_type=std_logic lab=VSS}
T {Mf's isolated p-well, n-well on VBN too: only its deep n-well junction loads VBN, where capacitance helps.
w, l: the deep n-well as drawn round two rows of ten fingers and their taps} 330 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=Min l=2u w=9.375u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=lin1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -520 -300 0 0 {name=lin2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -480 -270 0 0 {name=lin3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -300 0 0 {name=lin4 sig_type=std_logic lab=VSS}
T {input diode: Mref's size, so V(IREF) ~ VBN (0.43 to 0.51 V)} -440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=Mn1 l=2u w=9.375u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=ln11 sig_type=std_logic lab=PR}
C {lab_pin.sym} -520 -200 0 0 {name=ln12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -480 -170 0 0 {name=ln13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -200 0 0 {name=ln14 sig_type=std_logic lab=VSS}
T {1:1 copy of the input, 50 uA} -440 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=Mpd l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=lpd1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 -100 0 0 {name=lpd2 sig_type=std_logic lab=PR}
C {lab_pin.sym} -480 -70 0 0 {name=lpd3 sig_type=std_logic lab=PR}
C {lab_pin.sym} -480 -100 0 0 {name=lpd4 sig_type=std_logic lab=VDDA}
T {PMOS diode; W/L 40, weak inversion: V_DSAT ~0.1 V} -440 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=Mps l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=lps1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 0 0 0 {name=lps2 sig_type=std_logic lab=PR}
C {lab_pin.sym} -480 30 0 0 {name=lps3 sig_type=std_logic lab=SNS}
C {lab_pin.sym} -480 0 0 0 {name=lps4 sig_type=std_logic lab=VDDA}
T {50 uA into SNS; 3% short at V_SD 0.25 V (ss_cold), common to both DACs} -440 -30 0 0 0.2 0.2 {}
