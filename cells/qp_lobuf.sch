v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -640 0 0 {name=p3 lab=IN}
C {opin.sym} -1000 -610 0 0 {name=p4 lab=OUT}
T {Self-biased input stage} -1000 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -400 0 0 {name=CIN model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -430 0 1 {name=l5 lab=IN}
C {lab_pin.sym} -1000 -370 0 1 {name=l6 lab=G}
T {256 fF, over ten times the G node} -940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=RF w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -430 0 1 {name=l7 lab=X1}
C {lab_pin.sym} -600 -370 0 1 {name=l8 lab=G}
T {5.2 k, 1.4 ns with CIN: G must recover within a pulse after a phase flip} -540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -200 0 0 {name=M1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -1020 -200 0 0 {name=l10 lab=G}
C {lab_pin.sym} -980 -170 0 1 {name=l11 lab=X1}
C {lab_pin.sym} -980 -200 0 1 {name=l12 lab=VDD}
T {p/n 1.5 trips at VDD/2 at every corner} -940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -80 0 0 {name=M1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -110 0 1 {name=l13 lab=X1}
C {lab_pin.sym} -1020 -80 0 0 {name=l14 lab=G}
C {lab_pin.sym} -980 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -980 -80 0 1 {name=l16 lab=VSS}
T {4u keeps X1 near rail to rail at ss and -20 C} -940 -100 0 0 0.2 0.2 {}
T {Output stages} -1000 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M2P l=0.13u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -620 -200 0 0 {name=l18 lab=X1}
C {lab_pin.sym} -580 -170 0 1 {name=l19 lab=X2}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=VDD}
T {p/n 1.7 evens rise and fall} -540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -80 0 0 {name=M2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -110 0 1 {name=l21 lab=X2}
C {lab_pin.sym} -620 -80 0 0 {name=l22 lab=X1}
C {lab_pin.sym} -580 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -580 -80 0 1 {name=l24 lab=VSS}
T {fanout 1 from the first stage} -540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M3P l=0.13u w=13.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l26 lab=X2}
C {lab_pin.sym} -180 -170 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} -180 -200 0 1 {name=l28 lab=VDD}
T {fanout 2} -140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=M3N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} -220 -80 0 0 {name=l30 lab=X2}
C {lab_pin.sym} -180 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -180 -80 0 1 {name=l32 lab=VSS}
T {drives two mixer gate couplings} -140 -100 0 0 0.2 0.2 {}
