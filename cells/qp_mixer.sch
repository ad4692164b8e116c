v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -220 0 0 {name=p3 lab=LOA}
C {ipin.sym} -760 220 0 0 {name=p4 lab=LOB}
C {ipin.sym} -760 0 0 0 {name=p5 lab=IFP}
C {ipin.sym} 560 0 0 1 {name=p6 lab=IFN}
C {opin.sym} 760 -300 0 0 {name=p7 lab=RFP}
C {opin.sym} 760 300 0 0 {name=p8 lab=RFN}
T {Gate bias replica} -900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -560 -440 0 1 {name=RREP w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 -470 1 0 {name=l1 lab=VDD}
T {5.3 k, about 95 uA into MREP} -520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -320 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -290 1 1 {name=l2 lab=VSS}
C {lab_pin.sym} -560 -320 0 1 {name=l3 lab=VSS}
T {switch L, 0.17 V over V_T at tt (0.11 ss, 0.25 ff)} -460 -345 0 0 0.2 0.2 {}
N -560 -410 -560 -380 {lab=BIAS}
N -560 -380 -560 -350 {lab=BIAS}
N -560 -380 -640 -380 {lab=BIAS}
N -640 -380 -640 -320 {lab=BIAS}
N -640 -320 -600 -320 {lab=BIAS}
N -560 -380 -460 -380 {lab=BIAS}
C {lab_pin.sym} -460 -380 0 1 {name=l4 lab=BIAS}
T {Switches} -900 420 0 0 0.3 0.3 {}
T {Four identical 6u/0.13u devices in two fingers. The on-resistance is well under the 1 k IF source, and the LO feedthrough stays small. Each RF node has one LOA and one LOB switch, so the feedthrough is common mode.} -900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -120 2 1 {name=MA1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 120 0 0 {name=MB1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 -120 2 0 {name=MB2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 120 0 1 {name=MA2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -150 -120 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -150 120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 150 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 150 120 0 0 {name=l8 lab=VSS}
N -150 -90 -150 0 {lab=IFP}
N -150 0 -150 90 {lab=IFP}
N -760 0 -150 0 {lab=IFP}
N 150 -90 150 0 {lab=IFN}
N 150 0 150 90 {lab=IFN}
N 150 0 560 0 {lab=IFN}
N -150 -150 -150 -300 {lab=RFP}
N -150 -300 150 -300 {lab=RFP}
N 150 -300 150 -150 {lab=RFP}
N 150 -300 760 -300 {lab=RFP}
N -150 150 -150 300 {lab=RFN}
N -150 300 150 300 {lab=RFN}
N 150 300 150 150 {lab=RFN}
N 150 300 760 300 {lab=RFN}
T {Gate coupling and bias} -900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -310 -190 0 0 {name=CA1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -410 -90 2 0 {name=RA1 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -410 -60 1 1 {name=l9 lab=BIAS}
N -190 -120 -245 -120 {lab=GA1}
N -245 -120 -310 -120 {lab=GA1}
N -310 -120 -410 -120 {lab=GA1}
N -310 -120 -310 -160 {lab=GA1}
C {lab_wire.sym} -245 -120 3 0 {name=l10 lab=GA1}
N -760 -220 -310 -220 {lab=LOA}
C {sg13g2_pr/cap_cmim.sym} -310 190 2 1 {name=CB1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -410 90 0 1 {name=RB1 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -410 60 1 0 {name=l11 lab=BIAS}
N -190 120 -245 120 {lab=GB1}
N -245 120 -310 120 {lab=GB1}
N -310 120 -410 120 {lab=GB1}
N -310 120 -310 160 {lab=GB1}
C {lab_wire.sym} -245 120 1 0 {name=l12 lab=GB1}
N -760 220 -310 220 {lab=LOB}
C {sg13g2_pr/cap_cmim.sym} 310 -190 0 1 {name=CB2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 410 -90 2 1 {name=RB2 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 410 -60 1 1 {name=l13 lab=BIAS}
N 190 -120 245 -120 {lab=GB2}
N 245 -120 310 -120 {lab=GB2}
N 310 -120 410 -120 {lab=GB2}
N 310 -120 310 -160 {lab=GB2}
C {lab_wire.sym} 245 -120 3 0 {name=l14 lab=GB2}
C {lab_pin.sym} 310 -220 1 0 {name=l15 lab=LOB}
C {sg13g2_pr/cap_cmim.sym} 310 190 2 0 {name=CA2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 410 90 0 0 {name=RA2 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 410 60 1 0 {name=l16 lab=BIAS}
N 190 120 245 120 {lab=GA2}
N 245 120 310 120 {lab=GA2}
N 310 120 410 120 {lab=GA2}
N 310 120 310 160 {lab=GA2}
C {lab_wire.sym} 245 120 1 0 {name=l17 lab=GA2}
C {lab_pin.sym} 310 220 1 1 {name=l18 lab=LOA}
T {183 fF, 13x the gate node} -295 -260 0 0 0.2 0.2 {}
T {30 k, 6 ns with the coupling cap} -680 -85 0 0 0.2 0.2 {}
