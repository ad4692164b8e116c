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
T {Reference, I0 = VCTRL/R1} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {I0 diode, wide for headroom at 1.08 V} 120 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=PA}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VSS}
T {long L against DIBL} 120 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 1 {name=l9 lab=NS}
C {lab_pin.sym} 0 310 0 1 {name=l10 lab=VSS}
T {30 kohm, I0 about 11 uA} 120 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=NG}
C {lab_pin.sym} -20 420 0 0 {name=l12 lab=PA}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=VDD}
T {quarter copy feeds MD} 120 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=NG}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=NG}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=VCTRL}
C {lab_pin.sym} 20 560 0 1 {name=l18 lab=VSS}
T {quarter of M1 at quarter current, cancels its V_T} 120 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MSUP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=SU}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l22 lab=VDD}
T {weak pull-up, 0.3 uA} 120 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MSUN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l23 lab=SU}
C {lab_pin.sym} -20 840 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l26 lab=VSS}
T {releases start-up once VBN is up} 120 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MSU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l27 lab=PA}
C {lab_pin.sym} -20 980 0 0 {name=l28 lab=SU}
C {lab_pin.sym} 20 1010 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l30 lab=VSS}
T {start-up, pulls PA low} 120 970 0 0 0.25 0.25 {}
T {Starving current, (VGS - VCTRL)/R3 plus a share of I0} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPA l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l31 lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l32 lab=PA}
C {lab_pin.sym} 540 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l34 lab=VDD}
T {3 x I0 into the sense diode} 640 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MX l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l35 lab=X}
C {lab_pin.sym} 500 140 0 0 {name=l36 lab=X}
C {lab_pin.sym} 540 170 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 540 140 0 1 {name=l38 lab=VSS}
T {sense diode near its zero-TC density} 640 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=R3 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 1 {name=l39 lab=X}
C {lab_pin.sym} 520 310 0 1 {name=l40 lab=VCTRL}
T {24 kohm, the V_T-weighted two thirds of the starving current} 640 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MPI l=0.5u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 500 420 0 0 {name=l42 lab=PA}
C {lab_pin.sym} 540 390 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 540 420 0 1 {name=l44 lab=VDD}
T {I0/3 straight into VBN, so the starving current leans less on V_T} 640 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MPB l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 500 560 0 0 {name=l46 lab=PA}
C {lab_pin.sym} 540 530 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 540 560 0 1 {name=l48 lab=VDD}
T {same 3 x I0 as MPA} 640 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MSUB l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 500 700 0 0 {name=l50 lab=X}
C {lab_pin.sym} 540 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 540 700 0 1 {name=l52 lab=VSS}
T {takes the MX current back out} 640 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=MN2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 500 840 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 540 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 840 0 1 {name=l56 lab=VSS}
T {VBN diode, n starvers run 8/3 of it} 640 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MN3 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 500 980 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 540 1010 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 540 980 0 1 {name=l60 lab=VSS}
T {copy for the p side} 640 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MPO l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 500 1120 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 540 1090 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 540 1120 0 1 {name=l64 lab=VDD}
T {VBP diode, p starvers run 8/3 of it} 640 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MCBN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 500 1260 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 540 1290 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 540 1260 0 1 {name=l68 lab=VSS}
T {VBN decoupling} 640 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MCBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 540 1370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 1400 0 1 {name=l72 lab=VDD}
T {VBP decoupling} 640 1390 0 0 0.25 0.25 {}
T {Output bias} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MOB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l73 lab=PD}
C {lab_pin.sym} 1020 0 0 0 {name=l74 lab=NG}
C {lab_pin.sym} 1060 30 0 1 {name=l75 lab=NSB}
C {lab_pin.sym} 1060 0 0 1 {name=l76 lab=VSS}
T {twice M1, with R1B runs 2 x I0} 1160 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 140 0 0 {name=R1B w=1e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 110 0 1 {name=l77 lab=NSB}
C {lab_pin.sym} 1040 170 0 1 {name=l78 lab=VSS}
T {R1 at double width} 1160 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 280 0 0 {name=MPD l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l79 lab=PD}
C {lab_pin.sym} 1020 280 0 0 {name=l80 lab=PD}
C {lab_pin.sym} 1060 250 0 1 {name=l81 lab=PR}
C {lab_pin.sym} 1060 280 0 1 {name=l82 lab=VDD}
T {1/27 of MOUT} 1160 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MREP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l83 lab=PR}
C {lab_pin.sym} 1020 420 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1060 390 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1060 420 0 1 {name=l86 lab=VDD}
T {1/27 of MSW, copies its drop} 1160 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 560 0 0 {name=MCPD l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1020 560 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 1060 530 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1060 560 0 1 {name=l90 lab=VDD}
T {holds PD against the MOUT gate kick} 1160 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=MPN l=0.5u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l91 lab=ND}
C {lab_pin.sym} 1020 700 0 0 {name=l92 lab=PA}
C {lab_pin.sym} 1060 670 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1060 700 0 1 {name=l94 lab=VDD}
T {2.6 x I0 into the sink diode} 1160 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 840 0 0 {name=MND l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l95 lab=ND}
C {lab_pin.sym} 1020 840 0 0 {name=l96 lab=ND}
C {lab_pin.sym} 1060 870 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1060 840 0 1 {name=l98 lab=VSS}
T {1/22 of MNOUT, low overdrive for a low sink resistance} 1160 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=MCND l=5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 980 0 0 {name=l100 lab=ND}
C {lab_pin.sym} 1060 1010 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l102 lab=VSS}
T {holds ND against the MNOUT drain kick} 1160 970 0 0 0.25 0.25 {}
T {Front delay} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l103 lab=F0}
C {lab_pin.sym} 1540 0 0 0 {name=l104 lab=CLK}
C {lab_pin.sym} 1580 30 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l106 lab=VSS}
T {small load on the 50 ohm clock} 1680 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=MPF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l107 lab=F0}
C {lab_pin.sym} 1540 140 0 0 {name=l108 lab=CLK}
C {lab_pin.sym} 1580 110 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 140 0 1 {name=l110 lab=VDD}
T {2 x nMOS for equal edges} 1680 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 280 0 0 {name=MFC1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l111 lab=FX1}
C {lab_pin.sym} 1540 280 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 1580 250 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 280 0 1 {name=l114 lab=VDD}
T {starver, same as the slow branch} 1680 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=MFS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l115 lab=F1}
C {lab_pin.sym} 1540 420 0 0 {name=l116 lab=F0}
C {lab_pin.sym} 1580 390 0 1 {name=l117 lab=FX1}
C {lab_pin.sym} 1580 420 0 1 {name=l118 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 1680 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MFN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l119 lab=F1}
C {lab_pin.sym} 1540 560 0 0 {name=l120 lab=F0}
C {lab_pin.sym} 1580 590 0 1 {name=l121 lab=FZ1}
C {lab_pin.sym} 1580 560 0 1 {name=l122 lab=VSS}
T {as MFS} 1680 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MFD1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l123 lab=FZ1}
C {lab_pin.sym} 1540 700 0 0 {name=l124 lab=VBN}
C {lab_pin.sym} 1580 730 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1580 700 0 1 {name=l126 lab=VSS}
T {starver, same as the slow branch} 1680 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 840 0 0 {name=MFL1 l=1u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1540 840 0 0 {name=l128 lab=F1}
C {lab_pin.sym} 1580 870 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1580 840 0 1 {name=l130 lab=VSS}
T {load, four light stages settle within half a period} 1680 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 980 0 0 {name=MFC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l131 lab=FX2}
C {lab_pin.sym} 1540 980 0 0 {name=l132 lab=VBP}
C {lab_pin.sym} 1580 950 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1580 980 0 1 {name=l134 lab=VDD}
T {starver, same as the slow branch} 1680 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1120 0 0 {name=MFS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1150 0 1 {name=l135 lab=F2}
C {lab_pin.sym} 1540 1120 0 0 {name=l136 lab=F1}
C {lab_pin.sym} 1580 1090 0 1 {name=l137 lab=FX2}
C {lab_pin.sym} 1580 1120 0 1 {name=l138 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 1680 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=MFN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l139 lab=F2}
C {lab_pin.sym} 1540 1260 0 0 {name=l140 lab=F1}
C {lab_pin.sym} 1580 1290 0 1 {name=l141 lab=FZ2}
C {lab_pin.sym} 1580 1260 0 1 {name=l142 lab=VSS}
T {as MFS} 1680 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MFD2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l143 lab=FZ2}
C {lab_pin.sym} 1540 1400 0 0 {name=l144 lab=VBN}
C {lab_pin.sym} 1580 1430 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1580 1400 0 1 {name=l146 lab=VSS}
T {starver, same as the slow branch} 1680 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=MFL2 l=1u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1540 1540 0 0 {name=l148 lab=F2}
C {lab_pin.sym} 1580 1570 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1580 1540 0 1 {name=l150 lab=VSS}
T {load, four light stages settle within half a period} 1680 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1680 0 0 {name=MFC3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1710 0 1 {name=l151 lab=FX3}
C {lab_pin.sym} 1540 1680 0 0 {name=l152 lab=VBP}
C {lab_pin.sym} 1580 1650 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 1680 0 1 {name=l154 lab=VDD}
T {starver, same as the slow branch} 1680 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1820 0 0 {name=MFS3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1850 0 1 {name=l155 lab=F3}
C {lab_pin.sym} 1540 1820 0 0 {name=l156 lab=F2}
C {lab_pin.sym} 1580 1790 0 1 {name=l157 lab=FX3}
C {lab_pin.sym} 1580 1820 0 1 {name=l158 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 1680 1810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1960 0 0 {name=MFN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l159 lab=F3}
C {lab_pin.sym} 1540 1960 0 0 {name=l160 lab=F2}
C {lab_pin.sym} 1580 1990 0 1 {name=l161 lab=FZ3}
C {lab_pin.sym} 1580 1960 0 1 {name=l162 lab=VSS}
T {as MFS} 1680 1950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MFD3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 1 {name=l163 lab=FZ3}
C {lab_pin.sym} 1540 2100 0 0 {name=l164 lab=VBN}
C {lab_pin.sym} 1580 2130 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1580 2100 0 1 {name=l166 lab=VSS}
T {starver, same as the slow branch} 1680 2090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2240 0 0 {name=MFL3 l=1u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2210 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1540 2240 0 0 {name=l168 lab=F3}
C {lab_pin.sym} 1580 2270 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1580 2240 0 1 {name=l170 lab=VSS}
T {load, four light stages settle within half a period} 1680 2230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2380 0 0 {name=MFC4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2410 0 1 {name=l171 lab=FX4}
C {lab_pin.sym} 1540 2380 0 0 {name=l172 lab=VBP}
C {lab_pin.sym} 1580 2350 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1580 2380 0 1 {name=l174 lab=VDD}
T {starver, same as the slow branch} 1680 2370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2520 0 0 {name=MFS4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2550 0 1 {name=l175 lab=F4}
C {lab_pin.sym} 1540 2520 0 0 {name=l176 lab=F3}
C {lab_pin.sym} 1580 2490 0 1 {name=l177 lab=FX4}
C {lab_pin.sym} 1580 2520 0 1 {name=l178 lab=VDD}
T {wide switch, so the starver and not V_T sets the edge} 1680 2510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2660 0 0 {name=MFN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2630 0 1 {name=l179 lab=F4}
C {lab_pin.sym} 1540 2660 0 0 {name=l180 lab=F3}
C {lab_pin.sym} 1580 2690 0 1 {name=l181 lab=FZ4}
C {lab_pin.sym} 1580 2660 0 1 {name=l182 lab=VSS}
T {as MFS} 1680 2650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=MFD4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l183 lab=FZ4}
C {lab_pin.sym} 1540 2800 0 0 {name=l184 lab=VBN}
C {lab_pin.sym} 1580 2830 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1580 2800 0 1 {name=l186 lab=VSS}
T {starver, same as the slow branch} 1680 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2940 0 0 {name=MFL4 l=1u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2910 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1540 2940 0 0 {name=l188 lab=F4}
C {lab_pin.sym} 1580 2970 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1580 2940 0 1 {name=l190 lab=VSS}
T {load, four light stages settle within half a period} 1680 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3080 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3050 0 1 {name=l191 lab=A}
C {lab_pin.sym} 1540 3080 0 0 {name=l192 lab=F4}
C {lab_pin.sym} 1580 3110 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1580 3080 0 1 {name=l194 lab=VSS}
T {weak pull-down, A falls late} 1680 3070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3220 0 0 {name=MPB1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3250 0 1 {name=l195 lab=A}
C {lab_pin.sym} 1540 3220 0 0 {name=l196 lab=F4}
C {lab_pin.sym} 1580 3190 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1580 3220 0 1 {name=l198 lab=VDD}
T {strong pull-up, A rises early, so A stays high past the sink turn-on} 1680 3210 0 0 0.25 0.25 {}
T {Slow branch} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l199 lab=S1}
C {lab_pin.sym} 2060 0 0 0 {name=l200 lab=A}
C {lab_pin.sym} 2100 -30 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l202 lab=VDD}
T {fast reset} 2200 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 140 0 0 {name=MNS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l203 lab=S1}
C {lab_pin.sym} 2060 140 0 0 {name=l204 lab=A}
C {lab_pin.sym} 2100 170 0 1 {name=l205 lab=Z1}
C {lab_pin.sym} 2100 140 0 1 {name=l206 lab=VSS}
T {wide series switch, so the starver sets the edge} 2200 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 280 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l207 lab=Z1}
C {lab_pin.sym} 2060 280 0 0 {name=l208 lab=VBN}
C {lab_pin.sym} 2100 310 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2100 280 0 1 {name=l210 lab=VSS}
T {starver, 8/3 of MN2} 2200 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 420 0 0 {name=MPC2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l211 lab=X2}
C {lab_pin.sym} 2060 420 0 0 {name=l212 lab=VBP}
C {lab_pin.sym} 2100 390 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2100 420 0 1 {name=l214 lab=VDD}
T {starver, 8/3 of MN2} 2200 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 560 0 0 {name=MPS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 590 0 1 {name=l215 lab=S2}
C {lab_pin.sym} 2060 560 0 0 {name=l216 lab=S1}
C {lab_pin.sym} 2100 530 0 1 {name=l217 lab=X2}
C {lab_pin.sym} 2100 560 0 1 {name=l218 lab=VDD}
T {wide series switch, so the starver sets the edge} 2200 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 700 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l219 lab=S2}
C {lab_pin.sym} 2060 700 0 0 {name=l220 lab=S1}
C {lab_pin.sym} 2100 730 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2100 700 0 1 {name=l222 lab=VSS}
T {fast reset} 2200 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l223 lab=S3}
C {lab_pin.sym} 2060 840 0 0 {name=l224 lab=S2}
C {lab_pin.sym} 2100 810 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2100 840 0 1 {name=l226 lab=VDD}
T {fast reset} 2200 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 980 0 0 {name=MNS3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 950 0 1 {name=l227 lab=S3}
C {lab_pin.sym} 2060 980 0 0 {name=l228 lab=S2}
C {lab_pin.sym} 2100 1010 0 1 {name=l229 lab=Z3}
C {lab_pin.sym} 2100 980 0 1 {name=l230 lab=VSS}
T {wide series switch, so the starver sets the edge} 2200 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=MNC3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l231 lab=Z3}
C {lab_pin.sym} 2060 1120 0 0 {name=l232 lab=VBN}
C {lab_pin.sym} 2100 1150 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2100 1120 0 1 {name=l234 lab=VSS}
T {starver, 8/3 of MN2} 2200 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1260 0 0 {name=MCL1 l=1u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2060 1260 0 0 {name=l236 lab=S1}
C {lab_pin.sym} 2100 1290 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2100 1260 0 1 {name=l238 lab=VSS}
T {load, sets delta} 2200 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MCL2 l=1u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2060 1400 0 0 {name=l240 lab=S2}
C {lab_pin.sym} 2100 1430 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2100 1400 0 1 {name=l242 lab=VSS}
T {load, sets delta} 2200 1390 0 0 0.25 0.25 {}
T {Pulse gate} 2560 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNA1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l243 lab=NORB}
C {lab_pin.sym} 2580 0 0 0 {name=l244 lab=A}
C {lab_pin.sym} 2620 30 0 1 {name=l245 lab=NY}
C {lab_pin.sym} 2620 0 0 1 {name=l246 lab=VSS}
T {A last, next to the output} 2720 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 140 0 0 {name=MNA2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l247 lab=NY}
C {lab_pin.sym} 2580 140 0 0 {name=l248 lab=S3}
C {lab_pin.sym} 2620 170 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 2620 140 0 1 {name=l250 lab=VSS}
T {series pair pulls the MSW gate down fast} 2720 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 280 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l251 lab=NORB}
C {lab_pin.sym} 2580 280 0 0 {name=l252 lab=A}
C {lab_pin.sym} 2620 250 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 2620 280 0 1 {name=l254 lab=VDD}
T {pulls NORB up if A falls first} 2720 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 420 0 0 {name=MPA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l255 lab=NORB}
C {lab_pin.sym} 2580 420 0 0 {name=l256 lab=S3}
C {lab_pin.sym} 2620 390 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 2620 420 0 1 {name=l258 lab=VDD}
T {ends the pulse, turns MSW off} 2720 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 560 0 0 {name=MNNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 1 {name=l259 lab=NOR}
C {lab_pin.sym} 2580 560 0 0 {name=l260 lab=NORB}
C {lab_pin.sym} 2620 590 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 2620 560 0 1 {name=l262 lab=VSS}
T {active-high copy for the sink logic} 2720 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MPNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l263 lab=NOR}
C {lab_pin.sym} 2580 700 0 0 {name=l264 lab=NORB}
C {lab_pin.sym} 2620 670 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 2620 700 0 1 {name=l266 lab=VDD}
T {2 x nMOS for equal edges} 2720 690 0 0 0.25 0.25 {}
T {Sink timing} 3080 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MPC4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=l267 lab=X4}
C {lab_pin.sym} 3100 0 0 0 {name=l268 lab=VBP}
C {lab_pin.sym} 3140 -30 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 3140 0 0 1 {name=l270 lab=VDD}
T {starver, 8/3 of MN2} 3240 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 140 0 0 {name=MPS4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 1 {name=l271 lab=S4}
C {lab_pin.sym} 3100 140 0 0 {name=l272 lab=S3}
C {lab_pin.sym} 3140 110 0 1 {name=l273 lab=X4}
C {lab_pin.sym} 3140 140 0 1 {name=l274 lab=VDD}
T {wide series switch, so the starver sets the edge} 3240 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 280 0 0 {name=MNR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 250 0 1 {name=l275 lab=S4}
C {lab_pin.sym} 3100 280 0 0 {name=l276 lab=S3}
C {lab_pin.sym} 3140 310 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 3140 280 0 1 {name=l278 lab=VSS}
T {wider reset, holds S4 until S3 is well down} 3240 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 420 0 0 {name=MPR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 450 0 1 {name=l279 lab=S5}
C {lab_pin.sym} 3100 420 0 0 {name=l280 lab=S4}
C {lab_pin.sym} 3140 390 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 3140 420 0 1 {name=l282 lab=VDD}
T {fast reset} 3240 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 560 0 0 {name=MNS5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 530 0 1 {name=l283 lab=S5}
C {lab_pin.sym} 3100 560 0 0 {name=l284 lab=S4}
C {lab_pin.sym} 3140 590 0 1 {name=l285 lab=Z5}
C {lab_pin.sym} 3140 560 0 1 {name=l286 lab=VSS}
T {wide series switch, so the starver sets the edge} 3240 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 700 0 0 {name=MNC5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 670 0 1 {name=l287 lab=Z5}
C {lab_pin.sym} 3100 700 0 0 {name=l288 lab=VBN}
C {lab_pin.sym} 3140 730 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 3140 700 0 1 {name=l290 lab=VSS}
T {starver, 8/3 of MN2} 3240 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 840 0 0 {name=MCL5 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 810 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 3100 840 0 0 {name=l292 lab=S5}
C {lab_pin.sym} 3140 870 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 3140 840 0 1 {name=l294 lab=VSS}
T {load, sets the sink delay after the pulse gate} 3240 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 980 0 0 {name=MNS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 950 0 1 {name=l295 lab=S6}
C {lab_pin.sym} 3100 980 0 0 {name=l296 lab=S5}
C {lab_pin.sym} 3140 1010 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 3140 980 0 1 {name=l298 lab=VSS}
T {squares the S5 ramp} 3240 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1120 0 0 {name=MPS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1150 0 1 {name=l299 lab=S6}
C {lab_pin.sym} 3100 1120 0 0 {name=l300 lab=S5}
C {lab_pin.sym} 3140 1090 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 3140 1120 0 1 {name=l302 lab=VDD}
T {drives the GC gate} 3240 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1260 0 0 {name=MNAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1230 0 1 {name=l303 lab=AB}
C {lab_pin.sym} 3100 1260 0 0 {name=l304 lab=A}
C {lab_pin.sym} 3140 1290 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 3140 1260 0 1 {name=l306 lab=VSS}
T {inverted A} 3240 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1400 0 0 {name=MPAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1430 0 1 {name=l307 lab=AB}
C {lab_pin.sym} 3100 1400 0 0 {name=l308 lab=A}
C {lab_pin.sym} 3140 1370 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 3140 1400 0 1 {name=l310 lab=VDD}
T {2 x nMOS for equal edges} 3240 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1540 0 0 {name=MPGA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1570 0 1 {name=l311 lab=GY}
C {lab_pin.sym} 3100 1540 0 0 {name=l312 lab=AB}
C {lab_pin.sym} 3140 1510 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 3140 1540 0 1 {name=l314 lab=VDD}
T {series pair} 3240 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1680 0 0 {name=MPGB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1710 0 1 {name=l315 lab=GC}
C {lab_pin.sym} 3100 1680 0 0 {name=l316 lab=S6}
C {lab_pin.sym} 3140 1650 0 1 {name=l317 lab=GY}
C {lab_pin.sym} 3140 1680 0 1 {name=l318 lab=VDD}
T {as MPGA} 3240 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1820 0 0 {name=MNGA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1790 0 1 {name=l319 lab=GC}
C {lab_pin.sym} 3100 1820 0 0 {name=l320 lab=AB}
C {lab_pin.sym} 3140 1850 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 3140 1820 0 1 {name=l322 lab=VSS}
T {GC low once A falls} 3240 1810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1960 0 0 {name=MNGB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1930 0 1 {name=l323 lab=GC}
C {lab_pin.sym} 3100 1960 0 0 {name=l324 lab=S6}
C {lab_pin.sym} 3140 1990 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 3140 1960 0 1 {name=l326 lab=VSS}
T {strong, GC falls fast once S6 rises} 3240 1950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2100 0 0 {name=MPG l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 2130 0 1 {name=l327 lab=GN}
C {lab_pin.sym} 3100 2100 0 0 {name=l328 lab=GC}
C {lab_pin.sym} 3140 2070 0 1 {name=l329 lab=NORB}
C {lab_pin.sym} 3140 2100 0 1 {name=l330 lab=VDD}
T {fed from NORB, so GN drops with NORB at the pulse start} 3240 2090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2240 0 0 {name=MNGC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2210 0 1 {name=l331 lab=GN}
C {lab_pin.sym} 3100 2240 0 0 {name=l332 lab=GC}
C {lab_pin.sym} 3140 2270 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 3140 2240 0 1 {name=l334 lab=VSS}
T {holds GN low until GC falls} 3240 2230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2380 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2350 0 1 {name=l335 lab=GN}
C {lab_pin.sym} 3100 2380 0 0 {name=l336 lab=NOR}
C {lab_pin.sym} 3140 2410 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 3140 2380 0 1 {name=l338 lab=VSS}
T {finishes the sink turn-off} 3240 2370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2520 0 0 {name=MNKB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2490 0 1 {name=l339 lab=KB}
C {lab_pin.sym} 3100 2520 0 0 {name=l340 lab=GN}
C {lab_pin.sym} 3140 2550 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 3140 2520 0 1 {name=l342 lab=VSS}
T {delays the clamp about 80 ps behind the sink} 3240 2510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2660 0 0 {name=MPKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 2690 0 1 {name=l343 lab=KB}
C {lab_pin.sym} 3100 2660 0 0 {name=l344 lab=GN}
C {lab_pin.sym} 3140 2630 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 3140 2660 0 1 {name=l346 lab=VDD}
T {reset only} 3240 2650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2800 0 0 {name=MPCG l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 2830 0 1 {name=l347 lab=GK}
C {lab_pin.sym} 3100 2800 0 0 {name=l348 lab=KB}
C {lab_pin.sym} 3140 2770 0 1 {name=l349 lab=NORB}
C {lab_pin.sym} 3140 2800 0 1 {name=l350 lab=VDD}
T {fed from NORB, as MPG} 3240 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2940 0 0 {name=MNCG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2910 0 1 {name=l351 lab=GK}
C {lab_pin.sym} 3100 2940 0 0 {name=l352 lab=KB}
C {lab_pin.sym} 3140 2970 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 3140 2940 0 1 {name=l354 lab=VSS}
T {holds GK low until KB falls} 3240 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3080 0 0 {name=MNCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3050 0 1 {name=l355 lab=GK}
C {lab_pin.sym} 3100 3080 0 0 {name=l356 lab=NOR}
C {lab_pin.sym} 3140 3110 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 3140 3080 0 1 {name=l358 lab=VSS}
T {clamp off as soon as the pulse starts} 3240 3070 0 0 0.25 0.25 {}
T {Output stage} 3600 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MSW l=0.13u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l359 lab=PS}
C {lab_pin.sym} 3620 0 0 0 {name=l360 lab=NORB}
C {lab_pin.sym} 3660 -30 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 3660 0 0 1 {name=l362 lab=VDD}
T {switch, its drop is copied by MREP} 3760 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 140 0 0 {name=MPSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 1 {name=l363 lab=PS}
C {lab_pin.sym} 3620 140 0 0 {name=l364 lab=NORB}
C {lab_pin.sym} 3660 170 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 3660 140 0 1 {name=l366 lab=VSS}
T {empties PS between pulses, so MOUT stops at once} 3760 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 280 0 0 {name=MOUT l=0.2u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 310 0 1 {name=l367 lab=PULSE}
C {lab_pin.sym} 3620 280 0 0 {name=l368 lab=PD}
C {lab_pin.sym} 3660 250 0 1 {name=l369 lab=PS}
C {lab_pin.sym} 3660 280 0 1 {name=l370 lab=VDD}
T {27 x MPD, sets the peak near 0.4 V} 3760 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 420 0 0 {name=MNSW l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 390 0 1 {name=l371 lab=PULSE}
C {lab_pin.sym} 3620 420 0 0 {name=l372 lab=GN}
C {lab_pin.sym} 3660 450 0 1 {name=l373 lab=NK}
C {lab_pin.sym} 3660 420 0 1 {name=l374 lab=VSS}
T {sink switch, small beside MNOUT} 3760 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 560 0 0 {name=MNOUT l=0.2u w=88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 530 0 1 {name=l375 lab=NK}
C {lab_pin.sym} 3620 560 0 0 {name=l376 lab=ND}
C {lab_pin.sym} 3660 590 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 3660 560 0 1 {name=l378 lab=VSS}
T {22 x MND, about 0.6 mA, limits the fall slope} 3760 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 700 0 0 {name=MNCL l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 670 0 1 {name=l379 lab=PULSE}
C {lab_pin.sym} 3620 700 0 0 {name=l380 lab=GK}
C {lab_pin.sym} 3660 730 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 3660 700 0 1 {name=l382 lab=VSS}
T {clamp, no current limit, ends the fall sharply and holds PULSE at ground} 3760 690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3640 840 0 0 {name=CO model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3640 810 0 1 {name=l383 lab=PULSE}
C {lab_pin.sym} 3640 870 0 1 {name=l384 lab=VSS}
T {0.22 pF, with the mixer load gives 0.43 ns edges} 3760 830 0 0 0.25 0.25 {}
T {Wire loads} 4120 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4160 0 0 0 {name=CWCLK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4160 -30 0 1 {name=l385 lab=CLK}
C {lab_pin.sym} 4160 30 0 1 {name=l386 lab=VSS}
T {estimated wire} 4280 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 140 0 0 {name=CWA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 110 0 1 {name=l387 lab=A}
C {lab_pin.sym} 4160 170 0 1 {name=l388 lab=VSS}
T {estimated wire} 4280 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 280 0 0 {name=CWS3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4160 250 0 1 {name=l389 lab=S3}
C {lab_pin.sym} 4160 310 0 1 {name=l390 lab=VSS}
T {estimated wire} 4280 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 420 0 0 {name=CWNOR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4160 390 0 1 {name=l391 lab=NOR}
C {lab_pin.sym} 4160 450 0 1 {name=l392 lab=VSS}
T {estimated wire} 4280 410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 560 0 0 {name=CWNORB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 530 0 1 {name=l393 lab=NORB}
C {lab_pin.sym} 4160 590 0 1 {name=l394 lab=VSS}
T {estimated wire} 4280 550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 700 0 0 {name=CWPULSE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4160 670 0 1 {name=l395 lab=PULSE}
C {lab_pin.sym} 4160 730 0 1 {name=l396 lab=VSS}
T {estimated wire} 4280 690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 840 0 0 {name=CWVBN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 810 0 1 {name=l397 lab=VBN}
C {lab_pin.sym} 4160 870 0 1 {name=l398 lab=VSS}
T {estimated wire} 4280 830 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 980 0 0 {name=CWVBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 950 0 1 {name=l399 lab=VBP}
C {lab_pin.sym} 4160 1010 0 1 {name=l400 lab=VSS}
T {estimated wire} 4280 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1120 0 0 {name=CWPA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 1090 0 1 {name=l401 lab=PA}
C {lab_pin.sym} 4160 1150 0 1 {name=l402 lab=VSS}
T {estimated wire} 4280 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1260 0 0 {name=CWPD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 1230 0 1 {name=l403 lab=PD}
C {lab_pin.sym} 4160 1290 0 1 {name=l404 lab=VSS}
T {estimated wire} 4280 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1400 0 0 {name=CWND model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4160 1370 0 1 {name=l405 lab=ND}
C {lab_pin.sym} 4160 1430 0 1 {name=l406 lab=VSS}
T {estimated wire} 4280 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1540 0 0 {name=CWGN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4160 1510 0 1 {name=l407 lab=GN}
C {lab_pin.sym} 4160 1570 0 1 {name=l408 lab=VSS}
T {estimated wire} 4280 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1680 0 0 {name=CWGK model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4160 1650 0 1 {name=l409 lab=GK}
C {lab_pin.sym} 4160 1710 0 1 {name=l410 lab=VSS}
T {estimated wire} 4280 1670 0 0 0.25 0.25 {}
