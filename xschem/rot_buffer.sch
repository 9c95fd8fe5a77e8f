v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rot_buffer.sch: source follower driving one mixer-pair gate
--------------------------------------------------------} -40 -330 0 0 0.35 0.35 {}
T {Body on source in an isolated p-well: no body effect, gain flat over the level.} -40 -240 0 0 0.25 0.25 {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VBSF}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=IN}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Msf l=0.35u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=OUT}
T {follower: L 0.35 um, W 25 um (not 0.3 and 28) for a flatter gain against level: the idle side's V_DS is only its V_GS, where the output conductance runs high at ff_hot, and the longer L and the narrower W's higher V_GS both lower it, with the gate area (input capacitance, V_GS matching) about as before; V_GS sits between the idle mixer side's need and the full-scale tail's headroom} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 400 -100 0 0 {name=Diso model=isolbox l=9.39u w=5.7u spiceprefix=X}
C {lab_pin.sym} 400 -160 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -100 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -40 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {Msf's isolated p-well. Its n-well is tied to OUT as well, so the p-well junction carries no signal and only the deep n-well's junction to the substrate loads OUT.
l, w: the drawn deep n-well, 9.39 x 5.7 um, the least enclosure (1.24 um) of Msf and of its p-well tap} 430 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mt l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail: 10 fingers of the mirror's 4 um / 1 um diode, 300 uA; L 1 um for output resistance, W 40 um for low V_DSAT and drain capacitance.
A longer L barely lowers this kit's output conductance and a cascode lacks headroom at ss_cold, so the tail still follows OUT by about 5%.} 60 -30 0 0 0.2 0.2 {}
