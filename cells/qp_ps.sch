v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 600 0 0 {name=p3 lab=D}
C {ipin.sym} -1000 -400 0 0 {name=p4 lab=LOP}
C {ipin.sym} -1000 -200 0 0 {name=p5 lab=LON}
C {opin.sym} 1800 200 0 0 {name=p6 lab=OUT1}
C {opin.sym} 1800 140 0 0 {name=p7 lab=OUT2}
T {LO pin bias} -1000 -700 0 0 0.3 0.3 {}
T {Trip-point replica} -1000 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -960 0 0 {name=MRP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -840 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -990 1 0 {name=l40 lab=VDD}
C {lab_pin.sym} -780 -960 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -780 -810 1 1 {name=l42 lab=VSS}
C {lab_pin.sym} -780 -840 0 1 {name=l43 lab=VSS}
T {one finger of qp_lobuf's first stage, so VM sits at its trip point and LOA and LOB run at 50 to 54% duty; less duty gives more pulse but a larger common-mode kick at each flip} -700 -1040 0 0 0.2 0.2 {}
N -780 -930 -780 -900 {lab=XR}
N -780 -900 -780 -870 {lab=XR}
N -820 -960 -820 -900 {lab=VM}
N -820 -900 -820 -840 {lab=VM}
N -780 -900 -650 -900 {lab=XR}
C {lab_wire.sym} -720 -900 1 0 {name=l44 lab=XR}
C {sg13g2_pr/rppd.sym} -650 -870 0 1 {name=RR w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -650 -840 -650 -760 {lab=VM}
N -820 -900 -900 -900 {lab=VM}
N -900 -900 -900 -760 {lab=VM}
N -900 -760 -650 -760 {lab=VM}
N -650 -760 -550 -760 {lab=VM}
C {sg13g2_pr/cap_cmim.sym} -550 -730 0 0 {name=CM model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -550 -700 1 1 {name=l45 lab=VSS}
C {lab_wire.sym} -750 -760 1 0 {name=l46 lab=VM}
T {5.2 k and 256 fF filter the replica, so VM carries no LO} -530 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -460 0 1 {name=RPT w=0.5u l=4.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -620 -460 0 1 {name=RPB w=0.5u l=4.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -490 1 0 {name=l1 lab=VM}
C {lab_pin.sym} -620 -490 1 0 {name=l2 lab=VM}
N -700 -430 -700 -400 {lab=LOP}
N -620 -430 -620 -400 {lab=LOP}
T {2.2 k each, LOP at VM through 1.1 k: a flip's charge is gone by the pulse after next} -685 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 -260 0 1 {name=RNT w=0.5u l=4.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -370 -260 0 1 {name=RNB w=0.5u l=4.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 -290 1 0 {name=l3 lab=VM}
C {lab_pin.sym} -370 -290 1 0 {name=l4 lab=VM}
N -450 -230 -450 -200 {lab=LON}
N -370 -230 -370 -200 {lab=LON}
T {same for LON} -355 -310 0 0 0.2 0.2 {}
T {LO transmission gates} -100 -620 0 0 0.3 0.3 {}
T {D = 1 connects LOP to OUT1 and LON to OUT2. All four are 5u/7.5u. Their mid-rail conduction at ss and -20 C sets the size, and wider only adds select load.} -100 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=M1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 1 {name=M1P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=VDD}
N -100 -30 -100 -60 {lab=LOP}
N -100 -60 0 -60 {lab=LOP}
N 0 -60 100 -60 {lab=LOP}
N 100 -60 100 -30 {lab=LOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M4N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 1 {name=M4P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l8 lab=VDD}
N 360 -30 360 -60 {lab=LON}
N 360 -60 460 -60 {lab=LON}
N 460 -60 560 -60 {lab=LON}
N 560 -60 560 -30 {lab=LON}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 1 {name=M2P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VDD}
N 820 -30 820 -60 {lab=LON}
N 820 -60 920 -60 {lab=LON}
N 920 -60 1020 -60 {lab=LON}
N 1020 -60 1020 -30 {lab=LON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M3N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 1 {name=M3P l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=VDD}
N 1280 -30 1280 -60 {lab=LOP}
N 1280 -60 1380 -60 {lab=LOP}
N 1380 -60 1480 -60 {lab=LOP}
N 1480 -60 1480 -30 {lab=LOP}
N 0 -60 0 -400 {lab=LOP}
N 460 -60 460 -200 {lab=LON}
N 920 -60 920 -200 {lab=LON}
N 1380 -60 1380 -400 {lab=LOP}
N -1000 -400 -700 -400 {lab=LOP}
N -700 -400 -620 -400 {lab=LOP}
N -620 -400 0 -400 {lab=LOP}
N 0 -400 1380 -400 {lab=LOP}
N -1000 -200 -450 -200 {lab=LON}
N -450 -200 -370 -200 {lab=LON}
N -370 -200 460 -200 {lab=LON}
N 460 -200 920 -200 {lab=LON}
N -100 30 -100 60 {lab=OUT1}
N -100 60 0 60 {lab=OUT1}
N 0 60 100 60 {lab=OUT1}
N 100 60 100 30 {lab=OUT1}
N 0 60 0 200 {lab=OUT1}
N 360 30 360 60 {lab=OUT1}
N 360 60 460 60 {lab=OUT1}
N 460 60 560 60 {lab=OUT1}
N 560 60 560 30 {lab=OUT1}
N 460 60 460 200 {lab=OUT1}
N 820 30 820 60 {lab=OUT2}
N 820 60 920 60 {lab=OUT2}
N 920 60 1020 60 {lab=OUT2}
N 1020 60 1020 30 {lab=OUT2}
N 920 60 920 140 {lab=OUT2}
N 1280 30 1280 60 {lab=OUT2}
N 1280 60 1380 60 {lab=OUT2}
N 1380 60 1480 60 {lab=OUT2}
N 1480 60 1480 30 {lab=OUT2}
N 1380 60 1380 140 {lab=OUT2}
N 0 200 460 200 {lab=OUT1}
N 460 200 1800 200 {lab=OUT1}
N 920 140 1380 140 {lab=OUT2}
N 1380 140 1800 140 {lab=OUT2}
C {lab_pin.sym} -140 0 0 0 {name=l13 lab=S}
N 140 0 230 0 {lab=SB}
N 230 0 320 0 {lab=SB}
C {lab_wire.sym} 230 0 1 0 {name=l14 lab=SB}
N 600 0 690 0 {lab=S}
N 690 0 780 0 {lab=S}
C {lab_wire.sym} 690 0 1 0 {name=l15 lab=S}
N 1060 0 1150 0 {lab=SB}
N 1150 0 1240 0 {lab=SB}
C {lab_wire.sym} 1150 0 1 0 {name=l16 lab=SB}
C {lab_pin.sym} 1520 0 0 1 {name=l17 lab=S}
T {Select driver} -1000 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 540 0 0 {name=MIAP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 660 0 0 {name=MIAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 510 1 0 {name=l18 lab=VDD}
C {lab_pin.sym} -780 540 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -780 690 1 1 {name=l20 lab=VSS}
C {lab_pin.sym} -780 660 0 1 {name=l21 lab=VSS}
N -820 540 -820 600 {lab=D}
N -820 600 -820 660 {lab=D}
N -780 570 -780 600 {lab=DN}
N -780 600 -780 630 {lab=DN}
T {fast DN for both halves} -700 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 540 0 0 {name=MIBP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 660 0 0 {name=MIBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 510 1 0 {name=l22 lab=VDD}
C {lab_pin.sym} -430 540 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -430 690 1 1 {name=l24 lab=VSS}
C {lab_pin.sym} -430 660 0 1 {name=l25 lab=VSS}
N -470 540 -470 600 {lab=DN}
N -470 600 -470 660 {lab=DN}
N -430 570 -430 600 {lab=DB}
N -430 600 -430 630 {lab=DB}
T {stands for the gate's delay on the SB side} -350 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MSBP l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MSBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 1 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 690 1 1 {name=l28 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l29 lab=VSS}
N -20 540 -20 600 {lab=DB}
N -20 600 -20 660 {lab=DB}
N 20 570 20 600 {lab=SB}
N 20 600 20 630 {lab=SB}
T {S and SB cross within 10 ps at slow, edges under 60 ps} 100 515 0 0 0.2 0.2 {}
T {SB inverter} 100 635 0 0 0.2 0.2 {}
N -1000 600 -820 600 {lab=D}
N -780 600 -620 600 {lab=DN}
N -620 600 -470 600 {lab=DN}
C {lab_wire.sym} -620 600 1 0 {name=l30 lab=DN}
N -430 600 -340 600 {lab=DB}
N -340 600 -250 600 {lab=DB}
N -250 600 -20 600 {lab=DB}
C {lab_wire.sym} -340 600 1 0 {name=l31 lab=DB}
N 20 600 300 600 {lab=SB}
C {lab_pin.sym} 300 600 0 1 {name=l32 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 900 0 0 {name=MTN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 900 0 1 {name=MTP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 900 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -100 900 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 140 900 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 100 900 0 0 {name=l36 lab=VDD}
N -100 870 -100 840 {lab=DN}
N -100 840 0 840 {lab=DN}
N 0 840 100 840 {lab=DN}
N 100 840 100 870 {lab=DN}
N -620 600 -620 780 {lab=DN}
N -620 780 0 780 {lab=DN}
N 0 780 0 840 {lab=DN}
N -100 930 -100 960 {lab=DT}
N -100 960 0 960 {lab=DT}
N 0 960 100 960 {lab=DT}
N 100 960 100 930 {lab=DT}
N 0 960 0 1000 {lab=DT}
N 0 1000 380 1000 {lab=DT}
C {lab_wire.sym} 200 1000 1 0 {name=l37 lab=DT}
T {always-on gate, the delay of MIB} 160 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 940 0 0 {name=MSP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 910 1 0 {name=l38 lab=VDD}
C {lab_pin.sym} 420 940 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 1090 1 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 1060 0 1 {name=l48 lab=VSS}
N 380 940 380 1000 {lab=DT}
N 380 1000 380 1060 {lab=DT}
N 420 970 420 1000 {lab=S}
N 420 1000 420 1030 {lab=S}
N 420 1000 600 1000 {lab=S}
C {lab_pin.sym} 600 1000 0 1 {name=l49 lab=S}
T {S inverter, stronger nFET for the weak rise of DT} 500 915 0 0 0.2 0.2 {}
