v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -200 -180 0 0 {name=p5 lab=PULSE}
T {Reference, I0 = VCTRL (1/R1 + f CSC)} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {I0 diode, wide for headroom at 1.08 V} 120 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=PA}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VSS}
T {long L against DIBL} 120 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R1 w=0.5e-6 l=121.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 1 {name=l9 lab=NS}
C {lab_pin.sym} 0 310 0 1 {name=l10 lab=VSS}
T {62.5 kohm, half of I0} 120 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CSC model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l11 lab=CT}
C {lab_pin.sym} 0 450 0 1 {name=l12 lab=VSS}
T {40.4 fF at 400 MHz, the other half; its corner moves against R1's} 120 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=NS}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=PH1}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=CT}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VSS}
T {charges CSC to NS, settles within a phase at slow} 120 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=CT}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=PH2}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=VSS}
T {empties CSC} 120 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MCNS l=10u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l22 lab=NS}
C {lab_pin.sym} 20 870 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l24 lab=VDD}
T {holds NS while CSC takes its charge} 120 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 980 0 0 {name=l26 lab=PA}
C {lab_pin.sym} 20 1010 0 1 {name=l27 lab=NG}
C {lab_pin.sym} 20 980 0 1 {name=l28 lab=VDD}
T {quarter copy feeds MD} 120 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=NG}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=VCTRL}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
T {quarter of M1 at quarter current, cancels its V_T} 120 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MSUP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1260 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1290 0 1 {name=l35 lab=SU}
C {lab_pin.sym} 20 1260 0 1 {name=l36 lab=VDD}
T {weak pull-up, 0.3 uA} 120 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSUN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l37 lab=SU}
C {lab_pin.sym} -20 1400 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 20 1430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l40 lab=VSS}
T {releases start-up once VBN is up} 120 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MSU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l41 lab=PA}
C {lab_pin.sym} -20 1540 0 0 {name=l42 lab=SU}
C {lab_pin.sym} 20 1570 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l44 lab=VSS}
T {start-up, pulls PA low} 120 1530 0 0 0.25 0.25 {}
T {Phases for CSC} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MKBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l45 lab=CB}
C {lab_pin.sym} 500 0 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 540 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l48 lab=VSS}
T {small load on the 50 ohm clock} 640 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=MKBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 500 140 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 540 170 0 1 {name=l51 lab=CB}
C {lab_pin.sym} 540 140 0 1 {name=l52 lab=VDD}
T {as MKBN} 640 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=MKCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l53 lab=CC}
C {lab_pin.sym} 500 280 0 0 {name=l54 lab=CB}
C {lab_pin.sym} 540 310 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 280 0 1 {name=l56 lab=VSS}
T {true clock for PH2} 640 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MKCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 500 420 0 0 {name=l58 lab=CB}
C {lab_pin.sym} 540 450 0 1 {name=l59 lab=CC}
C {lab_pin.sym} 540 420 0 1 {name=l60 lab=VDD}
T {as MKCN} 640 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l61 lab=PH1}
C {lab_pin.sym} 500 560 0 0 {name=l62 lab=CB}
C {lab_pin.sym} 540 590 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 540 560 0 1 {name=l64 lab=VSS}
T {PH1 = NOR(CB, PH2), high with CLK} 640 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l65 lab=PH1}
C {lab_pin.sym} 500 700 0 0 {name=l66 lab=PH2}
C {lab_pin.sym} 540 730 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 540 700 0 1 {name=l68 lab=VSS}
T {cross-coupled, keeps PH1 and PH2 apart} 640 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=MP1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 500 840 0 0 {name=l70 lab=CB}
C {lab_pin.sym} 540 870 0 1 {name=l71 lab=Y1}
C {lab_pin.sym} 540 840 0 1 {name=l72 lab=VDD}
T {series pull-up} 640 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=MP1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l73 lab=Y1}
C {lab_pin.sym} 500 980 0 0 {name=l74 lab=PH2}
C {lab_pin.sym} 540 1010 0 1 {name=l75 lab=PH1}
C {lab_pin.sym} 540 980 0 1 {name=l76 lab=VDD}
T {series pull-up} 640 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l77 lab=PH2}
C {lab_pin.sym} 500 1120 0 0 {name=l78 lab=CC}
C {lab_pin.sym} 540 1150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 1120 0 1 {name=l80 lab=VSS}
T {PH2 = NOR(CC, PH1), high while CLK is low} 640 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l81 lab=PH2}
C {lab_pin.sym} 500 1260 0 0 {name=l82 lab=PH1}
C {lab_pin.sym} 540 1290 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 540 1260 0 1 {name=l84 lab=VSS}
T {cross-coupled} 640 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MP2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l86 lab=CC}
C {lab_pin.sym} 540 1430 0 1 {name=l87 lab=Y2}
C {lab_pin.sym} 540 1400 0 1 {name=l88 lab=VDD}
T {series pull-up} 640 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1540 0 0 {name=MP2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l89 lab=Y2}
C {lab_pin.sym} 500 1540 0 0 {name=l90 lab=PH1}
C {lab_pin.sym} 540 1570 0 1 {name=l91 lab=PH2}
C {lab_pin.sym} 540 1540 0 1 {name=l92 lab=VDD}
T {series pull-up} 640 1530 0 0 0.25 0.25 {}
T {Starving bias} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l94 lab=PA}
C {lab_pin.sym} 1060 30 0 1 {name=l95 lab=VBN}
C {lab_pin.sym} 1060 0 0 1 {name=l96 lab=VDD}
T {2.5 x I0 into the VBN diode} 1160 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=MN2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l97 lab=VBN}
C {lab_pin.sym} 1020 140 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 1060 170 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1060 140 0 1 {name=l100 lab=VSS}
T {VBN diode, n starvers run 4/3 of it} 1160 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=MN3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 1020 280 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 1060 310 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1060 280 0 1 {name=l104 lab=VSS}
T {copy for the p side} 1160 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MPO l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1020 420 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 1060 450 0 1 {name=l107 lab=VBP}
C {lab_pin.sym} 1060 420 0 1 {name=l108 lab=VDD}
T {VBP diode, p starvers run 8/6 of it} 1160 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MCBN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1020 560 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1060 590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1060 560 0 1 {name=l112 lab=VSS}
T {VBN decoupling} 1160 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=MCBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1020 700 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 1060 730 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1060 700 0 1 {name=l116 lab=VDD}
T {VBP decoupling} 1160 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 840 0 0 {name=MPSL l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1020 840 0 0 {name=l118 lab=PA}
C {lab_pin.sym} 1060 870 0 1 {name=l119 lab=VBS}
C {lab_pin.sym} 1060 840 0 1 {name=l120 lab=VDD}
T {1.25 x I0 into the slow-ramp diode} 1160 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=MNSL l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l121 lab=VBS}
C {lab_pin.sym} 1020 980 0 0 {name=l122 lab=VBS}
C {lab_pin.sym} 1060 1010 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l124 lab=VSS}
T {own diode for MNC3, 2 um long for matching} 1160 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=MCSL l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1020 1120 0 0 {name=l126 lab=VBS}
C {lab_pin.sym} 1060 1150 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1060 1120 0 1 {name=l128 lab=VSS}
T {holds VBS against the step on the MNC3 source} 1160 1110 0 0 0.25 0.25 {}
T {Output bias} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MOB l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l129 lab=PD}
C {lab_pin.sym} 1540 0 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 1580 30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l132 lab=VSS}
T {1.6 x the VBN current into PD} 1680 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=MPD l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l133 lab=PR}
C {lab_pin.sym} 1540 140 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 1580 170 0 1 {name=l135 lab=PD}
C {lab_pin.sym} 1580 140 0 1 {name=l136 lab=VDD}
T {1/11 of MOUT} 1680 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 280 0 0 {name=MREP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1540 280 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1580 310 0 1 {name=l139 lab=PR}
C {lab_pin.sym} 1580 280 0 1 {name=l140 lab=VDD}
T {1/11 of MSW, copies its drop} 1680 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=MCPD l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1540 420 0 0 {name=l142 lab=PD}
C {lab_pin.sym} 1580 450 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1580 420 0 1 {name=l144 lab=VDD}
T {holds PD against the MOUT gate kick} 1680 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 560 0 0 {name=MPN l=0.5u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1540 560 0 0 {name=l146 lab=PA}
C {lab_pin.sym} 1580 590 0 1 {name=l147 lab=ND}
C {lab_pin.sym} 1580 560 0 1 {name=l148 lab=VDD}
T {2.6 x I0 into the sink diode} 1680 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MND l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l149 lab=ND}
C {lab_pin.sym} 1540 700 0 0 {name=l150 lab=ND}
C {lab_pin.sym} 1580 730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1580 700 0 1 {name=l152 lab=VSS}
T {1/22 of MNOUT, low overdrive for a low sink resistance} 1680 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 840 0 0 {name=MCND l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1540 840 0 0 {name=l154 lab=ND}
C {lab_pin.sym} 1580 870 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1580 840 0 1 {name=l156 lab=VSS}
T {holds ND against the MNOUT drain kick} 1680 830 0 0 0.25 0.25 {}
T {Front delay, two ramps starved on both edges} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MFC1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 2100 30 0 1 {name=l159 lab=FX1}
C {lab_pin.sym} 2100 0 0 1 {name=l160 lab=VDD}
T {p starver, ramp after the clock falls} 2200 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=MFS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l161 lab=FX1}
C {lab_pin.sym} 2060 140 0 0 {name=l162 lab=CLK}
C {lab_pin.sym} 2100 170 0 1 {name=l163 lab=F1}
C {lab_pin.sym} 2100 140 0 1 {name=l164 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 2200 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 280 0 0 {name=MFN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l165 lab=F1}
C {lab_pin.sym} 2060 280 0 0 {name=l166 lab=CLK}
C {lab_pin.sym} 2100 310 0 1 {name=l167 lab=FZ1}
C {lab_pin.sym} 2100 280 0 1 {name=l168 lab=VSS}
T {as MFS} 2200 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 420 0 0 {name=MFD1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l169 lab=FZ1}
C {lab_pin.sym} 2060 420 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 2100 450 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2100 420 0 1 {name=l172 lab=VSS}
T {n starver, ramp after the clock rises} 2200 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 560 0 0 {name=MFL1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2060 560 0 0 {name=l174 lab=F1}
C {lab_pin.sym} 2100 590 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2100 560 0 1 {name=l176 lab=VSS}
T {ramp load, sets the start} 2200 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 700 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l177 lab=G1}
C {lab_pin.sym} 2060 700 0 0 {name=l178 lab=F1}
C {lab_pin.sym} 2100 730 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2100 700 0 1 {name=l180 lab=VSS}
T {squares the F1 ramp} 2200 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2060 840 0 0 {name=l182 lab=F1}
C {lab_pin.sym} 2100 870 0 1 {name=l183 lab=G1}
C {lab_pin.sym} 2100 840 0 1 {name=l184 lab=VDD}
T {as MNG1} 2200 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 980 0 0 {name=MFC2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 950 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2060 980 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} 2100 1010 0 1 {name=l187 lab=FX2}
C {lab_pin.sym} 2100 980 0 1 {name=l188 lab=VDD}
T {p starver, ramp after the clock falls} 2200 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1120 0 0 {name=MFS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l189 lab=FX2}
C {lab_pin.sym} 2060 1120 0 0 {name=l190 lab=G1}
C {lab_pin.sym} 2100 1150 0 1 {name=l191 lab=F2}
C {lab_pin.sym} 2100 1120 0 1 {name=l192 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 2200 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1260 0 0 {name=MFN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l193 lab=F2}
C {lab_pin.sym} 2060 1260 0 0 {name=l194 lab=G1}
C {lab_pin.sym} 2100 1290 0 1 {name=l195 lab=FZ2}
C {lab_pin.sym} 2100 1260 0 1 {name=l196 lab=VSS}
T {as MFS} 2200 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MFD2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l197 lab=FZ2}
C {lab_pin.sym} 2060 1400 0 0 {name=l198 lab=VBN}
C {lab_pin.sym} 2100 1430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2100 1400 0 1 {name=l200 lab=VSS}
T {n starver, ramp after the clock rises} 2200 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1540 0 0 {name=MFL2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1510 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2060 1540 0 0 {name=l202 lab=F2}
C {lab_pin.sym} 2100 1570 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2100 1540 0 1 {name=l204 lab=VSS}
T {ramp load, sets the start} 2200 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1680 0 0 {name=MNB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1650 0 1 {name=l205 lab=A}
C {lab_pin.sym} 2060 1680 0 0 {name=l206 lab=F2}
C {lab_pin.sym} 2100 1710 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2100 1680 0 1 {name=l208 lab=VSS}
T {weak, so A stays high past the longest delta} 2200 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1820 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 2060 1820 0 0 {name=l210 lab=F2}
C {lab_pin.sym} 2100 1850 0 1 {name=l211 lab=A}
C {lab_pin.sym} 2100 1820 0 1 {name=l212 lab=VDD}
T {drives the NAND, the AOI and the slow ramp} 2200 1810 0 0 0.25 0.25 {}
T {Slow branch, one ramp, and NOR} 2560 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l214 lab=A}
C {lab_pin.sym} 2620 30 0 1 {name=l215 lab=S3}
C {lab_pin.sym} 2620 0 0 1 {name=l216 lab=VDD}
T {resets S3 within the low half of A at slow} 2720 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 140 0 0 {name=MNC3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l217 lab=S3}
C {lab_pin.sym} 2580 140 0 0 {name=l218 lab=VBS}
C {lab_pin.sym} 2620 170 0 1 {name=l219 lab=Z3}
C {lab_pin.sym} 2620 140 0 1 {name=l220 lab=VSS}
T {starver next to S3, so S3 ramps from VDD with no charge sharing} 2720 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 280 0 0 {name=MNS3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l221 lab=Z3}
C {lab_pin.sym} 2580 280 0 0 {name=l222 lab=A}
C {lab_pin.sym} 2620 310 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2620 280 0 1 {name=l224 lab=VSS}
T {switch at the rail} 2720 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 420 0 0 {name=MCL3 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 2580 420 0 0 {name=l226 lab=S3}
C {lab_pin.sym} 2620 450 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2620 420 0 1 {name=l228 lab=VSS}
T {ramp load, sets delta} 2720 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 560 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 1 {name=l229 lab=NORB}
C {lab_pin.sym} 2580 560 0 0 {name=l230 lab=A}
C {lab_pin.sym} 2620 590 0 1 {name=l231 lab=NY}
C {lab_pin.sym} 2620 560 0 1 {name=l232 lab=VSS}
T {NAND of A and S3} 2720 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l233 lab=NY}
C {lab_pin.sym} 2580 700 0 0 {name=l234 lab=S3}
C {lab_pin.sym} 2620 730 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l236 lab=VSS}
T {as MNA1} 2720 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2580 840 0 0 {name=l238 lab=A}
C {lab_pin.sym} 2620 870 0 1 {name=l239 lab=NORB}
C {lab_pin.sym} 2620 840 0 1 {name=l240 lab=VDD}
T {as MNA1} 2720 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 980 0 0 {name=MPA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 950 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2580 980 0 0 {name=l242 lab=S3}
C {lab_pin.sym} 2620 1010 0 1 {name=l243 lab=NORB}
C {lab_pin.sym} 2620 980 0 1 {name=l244 lab=VDD}
T {puts the S3 threshold near mid-supply} 2720 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=MNNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l245 lab=NOR}
C {lab_pin.sym} 2580 1120 0 0 {name=l246 lab=NORB}
C {lab_pin.sym} 2620 1150 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l248 lab=VSS}
T {NOR output, light load} 2720 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1260 0 0 {name=MPNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2580 1260 0 0 {name=l250 lab=NORB}
C {lab_pin.sym} 2620 1290 0 1 {name=l251 lab=NOR}
C {lab_pin.sym} 2620 1260 0 1 {name=l252 lab=VDD}
T {as MNNR} 2720 1250 0 0 0.25 0.25 {}
T {Source enable, NBB = not(A S3 + E1)} 3080 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 3100 0 0 0 {name=l254 lab=NORB}
C {lab_pin.sym} 3140 30 0 1 {name=l255 lab=E1}
C {lab_pin.sym} 3140 0 0 1 {name=l256 lab=VDD}
T {sets E1 at the pulse start} 3240 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 140 0 0 {name=MNSE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 110 0 1 {name=l257 lab=E1}
C {lab_pin.sym} 3100 140 0 0 {name=l258 lab=NORB}
C {lab_pin.sym} 3140 170 0 1 {name=l259 lab=ZE}
C {lab_pin.sym} 3140 140 0 1 {name=l260 lab=VSS}
T {switch} 3240 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 280 0 0 {name=MNCE l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 250 0 1 {name=l261 lab=ZE}
C {lab_pin.sym} 3100 280 0 0 {name=l262 lab=VBN}
C {lab_pin.sym} 3140 310 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 3140 280 0 1 {name=l264 lab=VSS}
T {E1 ramps down after NORB rises and holds the source on a little longer} 3240 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 420 0 0 {name=MNBA l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l265 lab=NBB}
C {lab_pin.sym} 3100 420 0 0 {name=l266 lab=A}
C {lab_pin.sym} 3140 450 0 1 {name=l267 lab=NBX}
C {lab_pin.sym} 3140 420 0 1 {name=l268 lab=VSS}
T {pulls NBB down at A rise} 3240 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 560 0 0 {name=MNBS l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 530 0 1 {name=l269 lab=NBX}
C {lab_pin.sym} 3100 560 0 0 {name=l270 lab=S3}
C {lab_pin.sym} 3140 590 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 3140 560 0 1 {name=l272 lab=VSS}
T {as MNBA} 3240 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 700 0 0 {name=MNBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 670 0 1 {name=l273 lab=NBB}
C {lab_pin.sym} 3100 700 0 0 {name=l274 lab=E1}
C {lab_pin.sym} 3140 730 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 3140 700 0 1 {name=l276 lab=VSS}
T {holds NBB low while E1 is high} 3240 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 840 0 0 {name=MPBA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 810 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 3100 840 0 0 {name=l278 lab=A}
C {lab_pin.sym} 3140 870 0 1 {name=l279 lab=NBY}
C {lab_pin.sym} 3140 840 0 1 {name=l280 lab=VDD}
T {strong, so NBB rises fast and the source stops sharply} 3240 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 980 0 0 {name=MPBS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 950 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 3100 980 0 0 {name=l282 lab=S3}
C {lab_pin.sym} 3140 1010 0 1 {name=l283 lab=NBY}
C {lab_pin.sym} 3140 980 0 1 {name=l284 lab=VDD}
T {as MPBA} 3240 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1120 0 0 {name=MPBE l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1090 0 1 {name=l285 lab=NBY}
C {lab_pin.sym} 3100 1120 0 0 {name=l286 lab=E1}
C {lab_pin.sym} 3140 1150 0 1 {name=l287 lab=NBB}
C {lab_pin.sym} 3140 1120 0 1 {name=l288 lab=VDD}
T {as MPBA} 3240 1110 0 0 0.25 0.25 {}
T {Sink and clamp} 3600 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MPRK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l290 lab=NBB}
C {lab_pin.sym} 3660 30 0 1 {name=l291 lab=K1}
C {lab_pin.sym} 3660 0 0 1 {name=l292 lab=VDD}
T {sets K1 while the source is on} 3760 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 140 0 0 {name=MNSK l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 1 {name=l293 lab=K1}
C {lab_pin.sym} 3620 140 0 0 {name=l294 lab=NBB}
C {lab_pin.sym} 3660 170 0 1 {name=l295 lab=ZK}
C {lab_pin.sym} 3660 140 0 1 {name=l296 lab=VSS}
T {switch} 3760 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 280 0 0 {name=MNCK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 250 0 1 {name=l297 lab=ZK}
C {lab_pin.sym} 3620 280 0 0 {name=l298 lab=VBN}
C {lab_pin.sym} 3660 310 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 3660 280 0 1 {name=l300 lab=VSS}
T {K1 ramps down after NBB rises and delays the sink} 3760 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 420 0 0 {name=MCLK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 390 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 3620 420 0 0 {name=l302 lab=K1}
C {lab_pin.sym} 3660 450 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 3660 420 0 1 {name=l304 lab=VSS}
T {ramp load, sets the sink delay} 3760 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 560 0 0 {name=MNGK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 530 0 1 {name=l305 lab=GN}
C {lab_pin.sym} 3620 560 0 0 {name=l306 lab=K1}
C {lab_pin.sym} 3660 590 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 3660 560 0 1 {name=l308 lab=VSS}
T {GN = NOR(K1, NOR)} 3760 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 700 0 0 {name=MNGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 670 0 1 {name=l309 lab=GN}
C {lab_pin.sym} 3620 700 0 0 {name=l310 lab=NOR}
C {lab_pin.sym} 3660 730 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3660 700 0 1 {name=l312 lab=VSS}
T {sink off during the pulse} 3760 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 840 0 0 {name=MPGK l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 810 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 3620 840 0 0 {name=l314 lab=K1}
C {lab_pin.sym} 3660 870 0 1 {name=l315 lab=GY}
C {lab_pin.sym} 3660 840 0 1 {name=l316 lab=VDD}
T {series pull-up} 3760 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 980 0 0 {name=MPGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 950 0 1 {name=l317 lab=GY}
C {lab_pin.sym} 3620 980 0 0 {name=l318 lab=NOR}
C {lab_pin.sym} 3660 1010 0 1 {name=l319 lab=GN}
C {lab_pin.sym} 3660 980 0 1 {name=l320 lab=VDD}
T {series pull-up} 3760 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1120 0 0 {name=MNKB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1090 0 1 {name=l321 lab=KB}
C {lab_pin.sym} 3620 1120 0 0 {name=l322 lab=GN}
C {lab_pin.sym} 3660 1150 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 3660 1120 0 1 {name=l324 lab=VSS}
T {clamp follows the sink} 3760 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1260 0 0 {name=MPKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1230 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 3620 1260 0 0 {name=l326 lab=GN}
C {lab_pin.sym} 3660 1290 0 1 {name=l327 lab=KB}
C {lab_pin.sym} 3660 1260 0 1 {name=l328 lab=VDD}
T {as MNKB} 3760 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1400 0 0 {name=MPCG l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1370 0 1 {name=l329 lab=NBB}
C {lab_pin.sym} 3620 1400 0 0 {name=l330 lab=KB}
C {lab_pin.sym} 3660 1430 0 1 {name=l331 lab=GK}
C {lab_pin.sym} 3660 1400 0 1 {name=l332 lab=VDD}
T {clamp gate from NBB, off while the source is on} 3760 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1540 0 0 {name=MNCG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1510 0 1 {name=l333 lab=GK}
C {lab_pin.sym} 3620 1540 0 0 {name=l334 lab=KB}
C {lab_pin.sym} 3660 1570 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 3660 1540 0 1 {name=l336 lab=VSS}
T {clamp off} 3760 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1680 0 0 {name=MNCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1650 0 1 {name=l337 lab=GK}
C {lab_pin.sym} 3620 1680 0 0 {name=l338 lab=NOR}
C {lab_pin.sym} 3660 1710 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 3660 1680 0 1 {name=l340 lab=VSS}
T {clamp off during the pulse} 3760 1670 0 0 0.25 0.25 {}
T {Output stage} 4120 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 0 0 0 {name=MSW l=0.13u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -30 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 4140 0 0 0 {name=l342 lab=NBB}
C {lab_pin.sym} 4180 30 0 1 {name=l343 lab=PS}
C {lab_pin.sym} 4180 0 0 1 {name=l344 lab=VDD}
T {source switch} 4280 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 140 0 0 {name=MPSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 110 0 1 {name=l345 lab=PS}
C {lab_pin.sym} 4140 140 0 0 {name=l346 lab=NBB}
C {lab_pin.sym} 4180 170 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 4180 140 0 1 {name=l348 lab=VSS}
T {empties PS when the source is off} 4280 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 280 0 0 {name=MOUT l=0.2u w=44u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 250 0 1 {name=l349 lab=PS}
C {lab_pin.sym} 4140 280 0 0 {name=l350 lab=PD}
C {lab_pin.sym} 4180 310 0 1 {name=l351 lab=PULSE}
C {lab_pin.sym} 4180 280 0 1 {name=l352 lab=VDD}
T {about 0.5 mA source, 0.4 V peak into the mixer} 4280 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 420 0 0 {name=MNSW l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 390 0 1 {name=l353 lab=PULSE}
C {lab_pin.sym} 4140 420 0 0 {name=l354 lab=GN}
C {lab_pin.sym} 4180 450 0 1 {name=l355 lab=NK}
C {lab_pin.sym} 4180 420 0 1 {name=l356 lab=VSS}
T {sink switch} 4280 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 560 0 0 {name=MNOUT l=0.2u w=88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 530 0 1 {name=l357 lab=NK}
C {lab_pin.sym} 4140 560 0 0 {name=l358 lab=ND}
C {lab_pin.sym} 4180 590 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 4180 560 0 1 {name=l360 lab=VSS}
T {current-limited sink, ends the fall} 4280 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 700 0 0 {name=MNCL l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 670 0 1 {name=l361 lab=PULSE}
C {lab_pin.sym} 4140 700 0 0 {name=l362 lab=GK}
C {lab_pin.sym} 4180 730 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 4180 700 0 1 {name=l364 lab=VSS}
T {clamp, holds PULSE at ground in the gap} 4280 690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4160 840 0 0 {name=CO model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4160 810 0 1 {name=l365 lab=PULSE}
C {lab_pin.sym} 4160 870 0 1 {name=l366 lab=VSS}
T {0.13 pF, with the mixer load gives 0.43 ns edges} 4280 830 0 0 0.25 0.25 {}
T {Wire loads} 4640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4680 0 0 0 {name=CWCLK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4680 -30 0 1 {name=l367 lab=CLK}
C {lab_pin.sym} 4680 30 0 1 {name=l368 lab=VSS}
T {estimated wire} 4800 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 140 0 0 {name=CWA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 110 0 1 {name=l369 lab=A}
C {lab_pin.sym} 4680 170 0 1 {name=l370 lab=VSS}
T {estimated wire} 4800 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 280 0 0 {name=CWS3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4680 250 0 1 {name=l371 lab=S3}
C {lab_pin.sym} 4680 310 0 1 {name=l372 lab=VSS}
T {estimated wire} 4800 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 420 0 0 {name=CWNOR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4680 390 0 1 {name=l373 lab=NOR}
C {lab_pin.sym} 4680 450 0 1 {name=l374 lab=VSS}
T {estimated wire} 4800 410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 560 0 0 {name=CWNORB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4680 530 0 1 {name=l375 lab=NORB}
C {lab_pin.sym} 4680 590 0 1 {name=l376 lab=VSS}
T {estimated wire} 4800 550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 700 0 0 {name=CWNBB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 670 0 1 {name=l377 lab=NBB}
C {lab_pin.sym} 4680 730 0 1 {name=l378 lab=VSS}
T {estimated wire} 4800 690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 840 0 0 {name=CWPULSE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4680 810 0 1 {name=l379 lab=PULSE}
C {lab_pin.sym} 4680 870 0 1 {name=l380 lab=VSS}
T {estimated wire} 4800 830 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 980 0 0 {name=CWVBN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 950 0 1 {name=l381 lab=VBN}
C {lab_pin.sym} 4680 1010 0 1 {name=l382 lab=VSS}
T {estimated wire} 4800 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1120 0 0 {name=CWVBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 1090 0 1 {name=l383 lab=VBP}
C {lab_pin.sym} 4680 1150 0 1 {name=l384 lab=VSS}
T {estimated wire} 4800 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1260 0 0 {name=CWPA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 1230 0 1 {name=l385 lab=PA}
C {lab_pin.sym} 4680 1290 0 1 {name=l386 lab=VSS}
T {estimated wire} 4800 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1400 0 0 {name=CWPD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 1370 0 1 {name=l387 lab=PD}
C {lab_pin.sym} 4680 1430 0 1 {name=l388 lab=VSS}
T {estimated wire} 4800 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1540 0 0 {name=CWND model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4680 1510 0 1 {name=l389 lab=ND}
C {lab_pin.sym} 4680 1570 0 1 {name=l390 lab=VSS}
T {estimated wire} 4800 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1680 0 0 {name=CWGN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4680 1650 0 1 {name=l391 lab=GN}
C {lab_pin.sym} 4680 1710 0 1 {name=l392 lab=VSS}
T {estimated wire} 4800 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4680 1820 0 0 {name=CWGK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4680 1790 0 1 {name=l393 lab=GK}
C {lab_pin.sym} 4680 1850 0 1 {name=l394 lab=VSS}
T {estimated wire} 4800 1810 0 0 0.25 0.25 {}
