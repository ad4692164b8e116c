v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -840 0 0 {name=p3 lab=LOA}
C {ipin.sym} -1400 -810 0 0 {name=p4 lab=LOB}
C {ipin.sym} -1400 -780 0 0 {name=p5 lab=IFP}
C {ipin.sym} -1400 -750 0 0 {name=p6 lab=IFN}
C {opin.sym} -1400 -720 0 0 {name=p7 lab=RFP}
C {opin.sym} -1400 -690 0 0 {name=p8 lab=RFN}
T {Gate bias replica} -1400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1400 -500 0 0 {name=RREP w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -1400 -470 0 1 {name=l10 lab=BIAS}
T {5.3 k, about 95 uA into MREP} -1340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -500 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -530 0 1 {name=l11 lab=BIAS}
C {lab_pin.sym} -1020 -500 0 0 {name=l12 lab=BIAS}
C {lab_pin.sym} -980 -470 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -980 -500 0 1 {name=l14 lab=VSS}
T {switch L, 0.17 V over V_T at tt (0.11 ss, 0.25 ff)} -940 -520 0 0 0.2 0.2 {}
T {Gate coupling and bias} -1400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -260 0 0 {name=CA1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -290 0 1 {name=l15 lab=LOA}
C {lab_pin.sym} -1400 -230 0 1 {name=l16 lab=GA1}
T {183 fF, 13x the gate node} -1340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1400 -100 0 0 {name=RA1 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -130 0 1 {name=l17 lab=BIAS}
C {lab_pin.sym} -1400 -70 0 1 {name=l18 lab=GA1}
T {30 k, 6 ns with the coupling cap} -1340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -260 0 0 {name=CA2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -290 0 1 {name=l19 lab=LOA}
C {lab_pin.sym} -1000 -230 0 1 {name=l20 lab=GA2}
C {sg13g2_pr/rppd.sym} -1000 -100 0 0 {name=RA2 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -130 0 1 {name=l21 lab=BIAS}
C {lab_pin.sym} -1000 -70 0 1 {name=l22 lab=GA2}
C {sg13g2_pr/cap_cmim.sym} -600 -260 0 0 {name=CB1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -600 -290 0 1 {name=l23 lab=LOB}
C {lab_pin.sym} -600 -230 0 1 {name=l24 lab=GB1}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=RB1 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -130 0 1 {name=l25 lab=BIAS}
C {lab_pin.sym} -600 -70 0 1 {name=l26 lab=GB1}
C {sg13g2_pr/cap_cmim.sym} -200 -260 0 0 {name=CB2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -290 0 1 {name=l27 lab=LOB}
C {lab_pin.sym} -200 -230 0 1 {name=l28 lab=GB2}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=RB2 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 1 {name=l29 lab=BIAS}
C {lab_pin.sym} -200 -70 0 1 {name=l30 lab=GB2}
T {Switches} -1400 40 0 0 0.3 0.3 {}
T {Four identical 6u/0.13u devices in two fingers. The on-resistance is well under the 1 k IF source, and the LO feedthrough stays small. Each RF node has one LOA and one LOB switch, so the feedthrough is common mode.} -1400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=MA1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 170 0 1 {name=l31 lab=IFP}
C {lab_pin.sym} -1420 200 0 0 {name=l32 lab=GA1}
C {lab_pin.sym} -1380 230 0 1 {name=l33 lab=RFP}
C {lab_pin.sym} -1380 200 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 200 0 0 {name=MA2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 170 0 1 {name=l35 lab=IFN}
C {lab_pin.sym} -1020 200 0 0 {name=l36 lab=GA2}
C {lab_pin.sym} -980 230 0 1 {name=l37 lab=RFN}
C {lab_pin.sym} -980 200 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MB1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 1 {name=l39 lab=IFP}
C {lab_pin.sym} -620 200 0 0 {name=l40 lab=GB1}
C {lab_pin.sym} -580 230 0 1 {name=l41 lab=RFN}
C {lab_pin.sym} -580 200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MB2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l43 lab=IFN}
C {lab_pin.sym} -220 200 0 0 {name=l44 lab=GB2}
C {lab_pin.sym} -180 230 0 1 {name=l45 lab=RFP}
C {lab_pin.sym} -180 200 0 1 {name=l46 lab=VSS}
