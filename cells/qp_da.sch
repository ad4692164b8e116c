v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -700 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -670 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -640 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1200 -610 0 0 {name=p6 lab=OUTN}
T {Reference: Vgs(MNS)/RREF} -1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -460 0 0 {name=MPD l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, 66 uA in 12 um fingers} -1120 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -460 0 0 {name=MPR l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds RREF} -900 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -460 0 0 {name=MPS l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds MNS} -680 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -460 0 0 {name=MPT l=0.3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the tail diode, 1.5x for a faster TG} -460 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -460 0 0 {name=MPG l=0.3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the gate bias, 1.5x for a faster VG} -240 -480 0 0 0.2 0.2 {}
T {1.4 uA/um puts the mirror's Vdsat near 0.13 V at slow, where MPG is left about 0.2 V with VG at 0.88 V. pMOS fingers stay at 12 um, because the kit's pMOS model loses current in fingers wider than about 14 um.} -1200 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -300 0 0 {name=MNG l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds B at 0.4 to 0.6 V, so MPS stays saturated} -1120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -300 0 0 {name=MNS l=0.5u w=3.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA/um, where Vgs/R holds over temperature} -900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -740 -300 0 0 {name=RREF w=1u l=30.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 7.9 k, sets 69 uA} -710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -300 0 0 {name=CCOMP model=cap_cmim w=28.2u l=28.2u m=2 spiceprefix=X}
T {2.4 pF in two units, dominant pole, RZ adds a zero near the crossover} -570 -320 0 0 0.2 0.2 {}
T {Start-up} -1200 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -100 0 0 {name=MPU l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 1 uA} -1120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -100 0 0 {name=MNDET l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, holds the kick until A is near its final level} -900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -100 0 0 {name=MNKICK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {draws E down while A is low} -680 -120 0 0 0.2 0.2 {}
T {Tail} -1200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 100 0 0 {name=MND l=0.5u w=61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one finger, 1:88 with the wider tail fingers} -1120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 100 0 0 {name=MTAIL l=0.5u w=3600u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {9.6 mA in eight wide fingers, short and wide for a knee under 0.2 V at 85 C} -900 80 0 0 0.2 0.2 {}
T {Gate bias and input coupling} -1200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 300 0 0 {name=MNR l=0.15u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1/43 replica of one pair device} -1120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -960 300 0 0 {name=RX w=1u l=6.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 1.7 k, puts S at 0.17 to 0.22 V} -930 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -840 300 0 0 {name=CVG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.35 pF} -810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 300 0 0 {name=RBP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 5 k, 3.2 ns with the coupling} -670 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 300 0 0 {name=RBN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 5 k} -530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -420 300 0 0 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, sets the peak steering near 78% at typical} -390 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 300 0 0 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF} -250 280 0 0 0.2 0.2 {}
T {Pair and cascodes} -100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -460 0 0 {name=MCP l=0.13u w=360u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for a low Vgs, leaves the pair its Vds, 45 um fingers} -20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=MCN l=0.13u w=360u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MCP} 260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -300 0 0 {name=MINP l=0.15u w=115u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15 um for less threshold than 0.13 um, which leaves MPG its headroom} -20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MINN l=0.15u w=115u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MINP} 260 -320 0 0 0.2 0.2 {}
T {Cascode gate} -100 -140 0 0 0.3 0.3 {}
T {CBOOT lifts CG with the common mode on S, so the pair keeps its Vds during a pulse. RSB damps this path at the common-mode resonance of the tank. Without it CG follows S at 4.4 GHz and the driver shows about -2 mS per side to the coils.} -100 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -40 0 0 {name=RCG w=0.5u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 3 k to VDD, 2.5 ns} -50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 -40 0 0 {name=CBOOT model=cap_cmim w=25.4u l=25.4u m=2 spiceprefix=X}
T {1.9 pF in two units} 90 -60 0 0 0.2 0.2 {}
T {Output} -100 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -80 160 0 0 {name=R1 w=10u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 116, with the coil loss 100 diff} -50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 0 {name=CTP model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
T {tank, about 1 pF per side with the drains} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=CTN model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
T {tank} 230 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -1160 -490 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -1200 -460 0 0 {name=l2 lab=E}
C {lab_pin.sym} -1160 -430 0 1 {name=l3 lab=E}
C {lab_pin.sym} -1160 -460 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -940 -490 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -980 -460 0 0 {name=l6 lab=E}
C {lab_pin.sym} -940 -430 0 1 {name=l7 lab=A}
C {lab_pin.sym} -940 -460 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -720 -490 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -760 -460 0 0 {name=l10 lab=E}
C {lab_pin.sym} -720 -430 0 1 {name=l11 lab=B}
C {lab_pin.sym} -720 -460 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -500 -490 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -540 -460 0 0 {name=l14 lab=E}
C {lab_pin.sym} -500 -430 0 1 {name=l15 lab=TG}
C {lab_pin.sym} -500 -460 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -280 -490 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -320 -460 0 0 {name=l18 lab=E}
C {lab_pin.sym} -280 -430 0 1 {name=l19 lab=VG}
C {lab_pin.sym} -280 -460 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -1160 -330 0 1 {name=l21 lab=E}
C {lab_pin.sym} -1200 -300 0 0 {name=l22 lab=B}
C {lab_pin.sym} -1160 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -1160 -300 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -940 -330 0 1 {name=l25 lab=B}
C {lab_pin.sym} -980 -300 0 0 {name=l26 lab=A}
C {lab_pin.sym} -940 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -940 -300 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -740 -330 0 1 {name=l29 lab=A}
C {lab_pin.sym} -740 -270 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -600 -330 0 1 {name=l31 lab=B}
C {lab_pin.sym} -600 -270 0 1 {name=l32 lab=BCOMP}
C {lab_pin.sym} -1160 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -1200 -100 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -1160 -70 0 1 {name=l35 lab=SU}
C {lab_pin.sym} -1160 -100 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -940 -130 0 1 {name=l37 lab=SU}
C {lab_pin.sym} -980 -100 0 0 {name=l38 lab=A}
C {lab_pin.sym} -940 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -940 -100 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -720 -130 0 1 {name=l41 lab=E}
C {lab_pin.sym} -760 -100 0 0 {name=l42 lab=SU}
C {lab_pin.sym} -720 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -720 -100 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -1160 70 0 1 {name=l45 lab=TG}
C {lab_pin.sym} -1200 100 0 0 {name=l46 lab=TG}
C {lab_pin.sym} -1160 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -1160 100 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -940 70 0 1 {name=l49 lab=S}
C {lab_pin.sym} -980 100 0 0 {name=l50 lab=TG}
C {lab_pin.sym} -940 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -940 100 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -1160 270 0 1 {name=l53 lab=VG}
C {lab_pin.sym} -1200 300 0 0 {name=l54 lab=VG}
C {lab_pin.sym} -1160 330 0 1 {name=l55 lab=XR}
C {lab_pin.sym} -1160 300 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -960 270 0 1 {name=l57 lab=XR}
C {lab_pin.sym} -960 330 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -840 270 0 1 {name=l59 lab=VG}
C {lab_pin.sym} -840 330 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -700 270 0 1 {name=l61 lab=VG}
C {lab_pin.sym} -700 330 0 1 {name=l62 lab=GP}
C {lab_pin.sym} -560 270 0 1 {name=l63 lab=VG}
C {lab_pin.sym} -560 330 0 1 {name=l64 lab=GN}
C {lab_pin.sym} -420 270 0 1 {name=l65 lab=GP}
C {lab_pin.sym} -420 330 0 1 {name=l66 lab=INP}
C {lab_pin.sym} -280 270 0 1 {name=l67 lab=GN}
C {lab_pin.sym} -280 330 0 1 {name=l68 lab=INN}
C {lab_pin.sym} -60 -490 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} -100 -460 0 0 {name=l70 lab=CG}
C {lab_pin.sym} -60 -430 0 1 {name=l71 lab=YP}
C {lab_pin.sym} -60 -460 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 220 -490 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 180 -460 0 0 {name=l74 lab=CG}
C {lab_pin.sym} 220 -430 0 1 {name=l75 lab=YN}
C {lab_pin.sym} 220 -460 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -60 -330 0 1 {name=l77 lab=YP}
C {lab_pin.sym} -100 -300 0 0 {name=l78 lab=GP}
C {lab_pin.sym} -60 -270 0 1 {name=l79 lab=S}
C {lab_pin.sym} -60 -300 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 220 -330 0 1 {name=l81 lab=YN}
C {lab_pin.sym} 180 -300 0 0 {name=l82 lab=GN}
C {lab_pin.sym} 220 -270 0 1 {name=l83 lab=S}
C {lab_pin.sym} 220 -300 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} -80 -70 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -80 -10 0 1 {name=l86 lab=CG}
C {lab_pin.sym} 60 -70 0 1 {name=l87 lab=BOOT}
C {lab_pin.sym} 60 -10 0 1 {name=l88 lab=S}
C {lab_pin.sym} -80 130 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} -80 190 0 1 {name=l90 lab=OUTN}
C {lab_pin.sym} 60 130 0 1 {name=l91 lab=OUTP}
C {lab_pin.sym} 60 190 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 200 130 0 1 {name=l93 lab=OUTN}
C {lab_pin.sym} 200 190 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 200 -70 0 1 {name=l109 lab=BOOT}
C {lab_pin.sym} 200 -10 0 1 {name=l110 lab=CG}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=RSB w=2u l=2.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 320, sets the damping} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -230 0 0 {name=RZ w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 590, zero near 110 MHz} -570 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -260 0 1 {name=l111 lab=BCOMP}
C {lab_pin.sym} -600 -200 0 1 {name=l112 lab=VSS}
