v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -420 -390 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=IN}
C {opin.sym} 1100 0 0 0 {name=p4 lab=OUT}
T {Input stage} -420 -330 0 0 0.3 0.3 {}
T {DC-coupled: qp_ps biases the LO pins at this stage's trip point, so a phase flip leaves no bias to recover} -420 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 90 1 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
T {p/n 1.5, matched by qp_ps's replica} 100 -85 0 0 0.2 0.2 {}
T {4u keeps X1 near rail to rail at ss and -20 C} 100 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=M2P l=0.13u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -90 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} 440 -60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 90 1 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=VSS}
T {p/n 1.7 evens rise and fall} 520 -85 0 0 0.2 0.2 {}
T {fanout 1 from the first stage} 520 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=M3P l=0.13u w=13.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M3N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -90 1 0 {name=l9 lab=VDD}
C {lab_pin.sym} 860 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 860 90 1 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 60 0 1 {name=l12 lab=VSS}
T {fanout 2} 940 -85 0 0 0.2 0.2 {}
T {drives two mixer gate couplings} 940 35 0 0 0.2 0.2 {}
T {Output stages} 400 -330 0 0 0.3 0.3 {}
N -400 -60 -200 -60 {lab=IN}
N -200 -60 -200 0 {lab=IN}
N -200 0 -20 0 {lab=IN}
N -20 -60 -20 0 {lab=IN}
N -20 0 -20 60 {lab=IN}
N 20 -30 20 0 {lab=X1}
N 20 0 20 30 {lab=X1}
N 400 -60 400 0 {lab=X1}
N 400 0 400 60 {lab=X1}
N 20 0 230 0 {lab=X1}
N 230 0 400 0 {lab=X1}
C {lab_wire.sym} 230 0 1 0 {name=l14 lab=X1}
N 440 -30 440 0 {lab=X2}
N 440 0 440 30 {lab=X2}
N 820 -60 820 0 {lab=X2}
N 820 0 820 60 {lab=X2}
N 440 0 650 0 {lab=X2}
N 650 0 820 0 {lab=X2}
C {lab_wire.sym} 650 0 1 0 {name=l15 lab=X2}
N 860 -30 860 0 {lab=OUT}
N 860 0 860 30 {lab=OUT}
N 860 0 1100 0 {lab=OUT}
