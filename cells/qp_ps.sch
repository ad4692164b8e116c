v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -840 0 0 {name=p3 lab=D}
C {ipin.sym} -1400 -810 0 0 {name=p4 lab=LOP}
C {ipin.sym} -1400 -780 0 0 {name=p5 lab=LON}
C {opin.sym} -1400 -750 0 0 {name=p6 lab=OUT1}
C {opin.sym} -1400 -720 0 0 {name=p7 lab=OUT2}
T {LO pin bias} -1400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1400 -500 0 0 {name=RPT w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -530 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -1400 -470 0 1 {name=l9 lab=LOP}
T {8.9 k each, LOP at VDD/2 through 4.4 k (4.9 k at wcs)} -1340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1400 -380 0 0 {name=RPB w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -410 0 1 {name=l10 lab=LOP}
C {lab_pin.sym} -1400 -350 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/rppd.sym} -900 -500 0 0 {name=RNT w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -530 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -900 -470 0 1 {name=l13 lab=LON}
T {same for LON} -840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -380 0 0 {name=RNB w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -410 0 1 {name=l14 lab=LON}
C {lab_pin.sym} -900 -350 0 1 {name=l15 lab=VSS}
T {Select driver} -1400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -120 0 0 {name=MIAP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -150 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -1420 -120 0 0 {name=l17 lab=D}
C {lab_pin.sym} -1380 -90 0 1 {name=l18 lab=DN}
C {lab_pin.sym} -1380 -120 0 1 {name=l19 lab=VDD}
T {light load on the kit buffer} -1340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 0 0 0 {name=MIAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -30 0 1 {name=l20 lab=DN}
C {lab_pin.sym} -1420 0 0 0 {name=l21 lab=D}
C {lab_pin.sym} -1380 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -1380 0 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -120 0 0 {name=MIBP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -150 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -1020 -120 0 0 {name=l25 lab=DN}
C {lab_pin.sym} -980 -90 0 1 {name=l26 lab=DB}
C {lab_pin.sym} -980 -120 0 1 {name=l27 lab=VDD}
T {drives both select halves} -940 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=MIBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l28 lab=DB}
C {lab_pin.sym} -1020 0 0 0 {name=l29 lab=DN}
C {lab_pin.sym} -980 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -980 0 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -120 0 0 {name=MSBP l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -150 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -620 -120 0 0 {name=l33 lab=DB}
C {lab_pin.sym} -580 -90 0 1 {name=l34 lab=SB}
C {lab_pin.sym} -580 -120 0 1 {name=l35 lab=VDD}
T {wide pFET so SB rises as S falls} -540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MSBN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l36 lab=SB}
C {lab_pin.sym} -620 0 0 0 {name=l37 lab=DB}
C {lab_pin.sym} -580 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -580 0 0 1 {name=l39 lab=VSS}
T {SB inverter} -540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MTN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l40 lab=DB}
C {lab_pin.sym} -220 -120 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -180 -90 0 1 {name=l42 lab=S}
C {lab_pin.sym} -180 -120 0 1 {name=l43 lab=VSS}
T {always-on gate, sized so S flips with SB} -140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MTP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l44 lab=DB}
C {lab_pin.sym} -220 0 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -180 30 0 1 {name=l46 lab=S}
C {lab_pin.sym} -180 0 0 1 {name=l47 lab=VDD}
T {LO transmission gates} -1400 380 0 0 0.3 0.3 {}
T {D = 1 connects LOP to OUT1 and LON to OUT2. All four are 5u/7.5u. Their mid-rail conduction at ss and -20 C sets the size, and wider only adds select load.} -1400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 520 0 0 {name=M1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 490 0 1 {name=l58 lab=LOP}
C {lab_pin.sym} -1420 520 0 0 {name=l59 lab=S}
C {lab_pin.sym} -1380 550 0 1 {name=l60 lab=OUT1}
C {lab_pin.sym} -1380 520 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 680 0 0 {name=M1P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 650 0 1 {name=l62 lab=LOP}
C {lab_pin.sym} -1420 680 0 0 {name=l63 lab=SB}
C {lab_pin.sym} -1380 710 0 1 {name=l64 lab=OUT1}
C {lab_pin.sym} -1380 680 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 520 0 0 {name=M4N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 490 0 1 {name=l66 lab=LON}
C {lab_pin.sym} -1020 520 0 0 {name=l67 lab=SB}
C {lab_pin.sym} -980 550 0 1 {name=l68 lab=OUT1}
C {lab_pin.sym} -980 520 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 680 0 0 {name=M4P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 650 0 1 {name=l70 lab=LON}
C {lab_pin.sym} -1020 680 0 0 {name=l71 lab=S}
C {lab_pin.sym} -980 710 0 1 {name=l72 lab=OUT1}
C {lab_pin.sym} -980 680 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 520 0 0 {name=M2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 490 0 1 {name=l74 lab=LON}
C {lab_pin.sym} -620 520 0 0 {name=l75 lab=S}
C {lab_pin.sym} -580 550 0 1 {name=l76 lab=OUT2}
C {lab_pin.sym} -580 520 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 680 0 0 {name=M2P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 650 0 1 {name=l78 lab=LON}
C {lab_pin.sym} -620 680 0 0 {name=l79 lab=SB}
C {lab_pin.sym} -580 710 0 1 {name=l80 lab=OUT2}
C {lab_pin.sym} -580 680 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 520 0 0 {name=M3N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 490 0 1 {name=l82 lab=LOP}
C {lab_pin.sym} -220 520 0 0 {name=l83 lab=SB}
C {lab_pin.sym} -180 550 0 1 {name=l84 lab=OUT2}
C {lab_pin.sym} -180 520 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 680 0 0 {name=M3P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 650 0 1 {name=l86 lab=LOP}
C {lab_pin.sym} -220 680 0 0 {name=l87 lab=S}
C {lab_pin.sym} -180 710 0 1 {name=l88 lab=OUT2}
C {lab_pin.sym} -180 680 0 1 {name=l89 lab=VDD}
