v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rot_load.sch: the four matched load resistors
--------------------------------------------------------} -40 -320 0 0 0.35 0.35 {}
T {Each rppd 11.6 um x 9.15 um: 260 ohm/sq x 0.79 sq + 2 x 35 ohm.um / 11.6 um of contact = 211 ohm:} -40 -230 0 0 0.25 0.25 {}
T {full-scale drop 1.06 mA x 211 ohm = 0.22 V at tt and 0.245 V with worst-case passives (budget 0.25 V).} -40 -205 0 0 0.25 0.25 {}
T {Area 106 um2 a load, wide and short for matching: the rppd mismatch (1.5 %.um) falls as 1/sqrt(area), and the I/Q match of the summed loads must stay under its 0.49 % share in each of 20 samples} -40 -180 0 0 0.25 0.25 {}
T {whichever way the extraction numbers the row's six resistors (at 28 um2 one sample read 0.61 %, at 55 um2 up to 0.61 % when the numbering changed; at 106 um2 at most 0.43 %).} -40 -155 0 0 0.25 0.25 {}
T {The larger body adds about 4 fF to each output node; the pole R_L.C(OIx) stays far above 4 GHz.} -40 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=OIP}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=OIM}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=OQP}
C {iopin.sym} -200 10 0 0 {name=p6 lab=OQM}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIP w=11.6e-6 l=9.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OIP}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RIM w=11.6e-6 l=9.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 150 30 0 0 {name=l4 sig_type=std_logic lab=OIM}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RQP w=11.6e-6 l=9.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=OQP}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RQM w=11.6e-6 l=9.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 450 30 0 0 {name=l8 sig_type=std_logic lab=OQM}
