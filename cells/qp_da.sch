v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3000 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -3000 -970 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1600 -110 0 0 {name=p3 lab=INP}
C {ipin.sym} -1600 140 0 0 {name=p4 lab=INN}
C {opin.sym} 1300 -600 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1300 -700 0 0 {name=p6 lab=OUTN}
T {Reference: Vgs(MNS)/RREF} -3000 -920 0 0 0.3 0.3 {}
T {1.4 uA/um puts the mirror's Vdsat near 0.13 V at slow, where MPG is left about 0.2 V with VG at 0.88 V. pMOS fingers stay at 12 um, because the kit's pMOS model loses current in fingers wider than about 14 um.} -3000 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2920 -700 0 0 {name=MPR l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2900 -730 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} -2900 -700 0 1 {name=l2 lab=VDD}
N -2940 -700 -2960 -700 {lab=E}
N -2960 -700 -2960 -800 {lab=E}
T {feeds RREF} -2810 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2640 -700 0 0 {name=MPS l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2620 -730 1 0 {name=l3 lab=VDD}
C {lab_pin.sym} -2620 -700 0 1 {name=l4 lab=VDD}
N -2660 -700 -2680 -700 {lab=E}
N -2680 -700 -2680 -800 {lab=E}
T {feeds MNS} -2530 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2120 -700 0 0 {name=MPD l=0.3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2100 -730 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} -2100 -700 0 1 {name=l6 lab=VDD}
N -2140 -700 -2160 -700 {lab=E}
N -2160 -700 -2160 -800 {lab=E}
T {mirror diode, 66 uA in 12 um fingers} -2010 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1780 -700 0 0 {name=MPT l=0.3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1760 -730 1 0 {name=l7 lab=VDD}
C {lab_pin.sym} -1760 -700 0 1 {name=l8 lab=VDD}
N -1800 -700 -1820 -700 {lab=E}
N -1820 -700 -1820 -800 {lab=E}
T {feeds the tail diode, 1.5x for a faster TG} -1670 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 -700 0 0 {name=MPG l=0.3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1360 -730 1 0 {name=l9 lab=VDD}
C {lab_pin.sym} -1360 -700 0 1 {name=l10 lab=VDD}
N -1400 -700 -1420 -700 {lab=E}
N -1420 -700 -1420 -800 {lab=E}
T {feeds the gate bias, 1.5x for a faster VG} -1270 -660 0 0 0.2 0.2 {}
N -3060 -800 -2960 -800 {lab=E}
N -2960 -800 -2680 -800 {lab=E}
N -2680 -800 -2160 -800 {lab=E}
N -2160 -800 -1820 -800 {lab=E}
N -1820 -800 -1420 -800 {lab=E}
C {lab_pin.sym} -3060 -800 0 0 {name=l11 lab=E}
N -2160 -700 -2160 -640 {lab=E}
N -2160 -640 -2100 -640 {lab=E}
N -2100 -670 -2100 -640 {lab=E}
C {lab_pin.sym} -1760 -670 1 1 {name=l12 lab=TG}
C {lab_pin.sym} -1360 -670 1 1 {name=l13 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} -2120 -560 0 0 {name=MNG l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2100 -530 1 1 {name=l14 lab=VSS}
C {lab_pin.sym} -2100 -560 0 1 {name=l15 lab=VSS}
N -2100 -640 -2100 -590 {lab=E}
T {holds B at 0.4 to 0.6 V, so MPS stays saturated} -2010 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2640 -320 0 0 {name=MNS l=0.5u w=3.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2620 -290 1 1 {name=l16 lab=VSS}
C {lab_pin.sym} -2620 -320 0 1 {name=l17 lab=VSS}
T {20 uA/um, where Vgs/R holds over temperature} -2530 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2900 -230 0 1 {name=RREF w=1u l=30.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2900 -200 1 1 {name=l18 lab=VSS}
T {about 7.9 k, sets 69 uA} -3150 -300 0 0 0.2 0.2 {}
N -2900 -670 -2900 -420 {lab=A}
N -2900 -420 -2900 -320 {lab=A}
N -2900 -320 -2900 -260 {lab=A}
N -2900 -320 -2660 -320 {lab=A}
C {lab_wire.sym} -2900 -420 0 0 {name=l19 lab=A}
N -2620 -670 -2620 -560 {lab=B}
N -2620 -560 -2620 -460 {lab=B}
N -2620 -460 -2620 -350 {lab=B}
N -2620 -560 -2500 -560 {lab=B}
N -2500 -560 -2140 -560 {lab=B}
C {lab_wire.sym} -2620 -460 0 0 {name=l20 lab=B}
C {sg13g2_pr/cap_cmim.sym} -2500 -500 0 1 {name=CCOMP model=cap_cmim w=28.2u l=28.2u m=2 spiceprefix=X}
N -2500 -560 -2500 -530 {lab=B}
C {sg13g2_pr/rppd.sym} -2500 -390 0 0 {name=RZ w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -2500 -445 -2500 -420 {lab=BCOMP}
N -2500 -470 -2500 -445 {lab=BCOMP}
C {lab_wire.sym} -2500 -445 2 0 {name=l21 lab=BCOMP}
C {lab_pin.sym} -2500 -360 1 1 {name=l22 lab=VSS}
T {2.4 pF in two units, dominant pole, RZ adds a zero near the crossover} -2600 -615 0 0 0.2 0.2 {}
T {about 590, zero near 110 MHz} -2470 -335 0 0 0.2 0.2 {}
T {Start-up} -3000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2720 -20 0 0 {name=MPU l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2700 -50 1 0 {name=l23 lab=VDD}
C {lab_pin.sym} -2700 -20 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -2740 -20 0 0 {name=l25 lab=VSS}
T {weak pull-up, about 1 uA} -2610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2720 120 0 0 {name=MNDET l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2700 150 1 1 {name=l26 lab=VSS}
C {lab_pin.sym} -2700 120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -2740 120 0 0 {name=l28 lab=A}
T {weak, holds the kick until A is near its final level} -2610 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 50 0 0 {name=MNKICK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 20 1 0 {name=l29 lab=E}
C {lab_pin.sym} -2380 80 1 1 {name=l30 lab=VSS}
C {lab_pin.sym} -2380 50 0 1 {name=l31 lab=VSS}
T {draws E down while A is low} -2290 75 0 0 0.2 0.2 {}
N -2700 10 -2700 50 {lab=SU}
N -2700 50 -2700 90 {lab=SU}
N -2700 50 -2560 50 {lab=SU}
C {lab_wire.sym} -2560 50 1 0 {name=l32 lab=SU}
N -2560 50 -2420 50 {lab=SU}
T {Pair and cascodes} -420 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -200 0 0 {name=MINP l=0.15u w=115u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -200 0 1 {name=MINN l=0.15u w=115u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 1 {name=MCP l=0.13u w=360u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MCN l=0.13u w=360u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -320 -380 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 -380 0 1 {name=l36 lab=VSS}
T {0.15 um for less threshold than 0.13 um, which leaves MPG its headroom} -760 -60 0 0 0.2 0.2 {}
T {matches MINP} 345 -250 0 0 0.2 0.2 {}
T {wide for a low Vgs, leaves the pair its Vds, 45 um fingers} -720 -440 0 0 0.2 0.2 {}
T {matches MCP} 410 -420 0 0 0.2 0.2 {}
N -320 -350 -320 -330 {lab=YP}
N -320 -330 -320 -230 {lab=YP}
C {lab_wire.sym} -320 -330 0 0 {name=l37 lab=YP}
N 320 -350 320 -330 {lab=YN}
N 320 -330 320 -230 {lab=YN}
C {lab_wire.sym} 320 -330 2 0 {name=l38 lab=YN}
N -320 -170 -320 -100 {lab=S}
N -320 -100 0 -100 {lab=S}
N 0 -100 200 -100 {lab=S}
N 200 -100 320 -100 {lab=S}
N 320 -100 320 -170 {lab=S}
C {lab_wire.sym} 200 -100 1 0 {name=l39 lab=S}
T {Tail} -520 10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MTAIL l=0.5u w=3600u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 30 1 1 {name=l40 lab=VSS}
C {lab_pin.sym} 0 0 0 1 {name=l41 lab=VSS}
N 0 -100 0 -30 {lab=S}
T {9.6 mA in eight wide fingers, short and wide for a knee under 0.2 V at 85 C} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 1 {name=MND l=0.5u w=61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 30 1 1 {name=l42 lab=VSS}
C {lab_pin.sym} -160 0 0 0 {name=l43 lab=VSS}
N -160 -30 -160 -45 {lab=TG}
N -160 -45 -160 -60 {lab=TG}
C {lab_pin.sym} -160 -60 1 0 {name=l44 lab=TG}
N -160 -45 -70 -45 {lab=TG}
N -70 -45 -70 0 {lab=TG}
N -120 0 -70 0 {lab=TG}
N -70 0 -40 0 {lab=TG}
T {one finger, 1:88 with the wider tail fingers} -520 60 0 0 0.2 0.2 {}
T {Cascode gate} -420 -1010 0 0 0.3 0.3 {}
T {CBOOT lifts CG with the common mode on S, so the pair keeps its Vds during a pulse. RSB damps this path at the common-mode resonance of the tank. Without it CG follows S at 4.4 GHz and the driver shows about -2 mS per side to the coils.} -420 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -160 0 0 {name=CBOOT model=cap_cmim w=25.4u l=25.4u m=2 spiceprefix=X}
N 0 -100 0 -130 {lab=S}
C {sg13g2_pr/rppd.sym} 0 -250 2 1 {name=RSB w=2u l=2.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -190 0 -205 {lab=BOOT}
N 0 -205 0 -220 {lab=BOOT}
C {lab_wire.sym} 0 -205 0 0 {name=l45 lab=BOOT}
N 0 -280 0 -380 {lab=CG}
N -280 -380 -80 -380 {lab=CG}
N -80 -380 0 -380 {lab=CG}
N 0 -380 280 -380 {lab=CG}
C {lab_wire.sym} -80 -380 1 0 {name=l46 lab=CG}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RCG w=0.5u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -380 0 -450 {lab=CG}
C {lab_pin.sym} 0 -510 1 0 {name=l47 lab=VDD}
T {1.9 pF in two units} 15 -120 0 0 0.2 0.2 {}
T {about 320, sets the damping} 15 -205 0 0 0.2 0.2 {}
T {about 3 k to VDD, 2.5 ns} 15 -540 0 0 0.2 0.2 {}
T {Gate bias and input coupling} -1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -540 -140 0 0 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -450 -260 0 1 {name=RBP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -360 -200 -450 -200 {lab=GP}
N -450 -200 -540 -200 {lab=GP}
N -540 -200 -540 -170 {lab=GP}
N -450 -230 -450 -200 {lab=GP}
C {lab_wire.sym} -450 -200 1 0 {name=l48 lab=GP}
C {lab_pin.sym} -450 -290 1 0 {name=l49 lab=VG}
N -1600 -110 -540 -110 {lab=INP}
C {sg13g2_pr/cap_cmim.sym} 540 -140 0 1 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 -260 0 0 {name=RBN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 -200 450 -200 {lab=GN}
N 450 -200 540 -200 {lab=GN}
N 540 -200 540 -170 {lab=GN}
N 450 -230 450 -200 {lab=GN}
C {lab_wire.sym} 450 -200 1 0 {name=l50 lab=GN}
C {lab_pin.sym} 450 -290 1 0 {name=l51 lab=VG}
N -1600 140 540 140 {lab=INN}
N 540 140 540 -110 {lab=INN}
T {0.5 pF, sets the peak steering near 78% at typical} -830 -95 0 0 0.2 0.2 {}
T {0.5 pF} 555 -90 0 0 0.2 0.2 {}
T {about 5 k, 3.2 ns with the coupling} -800 -300 0 0 0.2 0.2 {}
T {about 5 k} 465 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -300 0 0 {name=MNR l=0.15u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1300 -300 0 1 {name=l52 lab=VSS}
N -1300 -400 -1300 -350 {lab=VG}
N -1300 -350 -1300 -330 {lab=VG}
C {lab_pin.sym} -1300 -400 1 0 {name=l53 lab=VG}
N -1300 -350 -1360 -350 {lab=VG}
N -1360 -350 -1360 -300 {lab=VG}
N -1360 -300 -1340 -300 {lab=VG}
C {sg13g2_pr/cap_cmim.sym} -1470 -320 0 0 {name=CVG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N -1360 -350 -1470 -350 {lab=VG}
C {lab_pin.sym} -1470 -290 1 1 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} -1300 -200 0 1 {name=RX w=1u l=6.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1300 -270 -1300 -250 {lab=XR}
N -1300 -250 -1300 -230 {lab=XR}
C {lab_wire.sym} -1300 -250 2 0 {name=l55 lab=XR}
C {lab_pin.sym} -1300 -170 1 1 {name=l56 lab=VSS}
T {about 1/43 replica of one pair device} -1210 -330 0 0 0.2 0.2 {}
T {about 1.7 k, puts S at 0.17 to 0.22 V} -1280 -205 0 0 0.2 0.2 {}
T {1.35 pF} -1540 -400 0 0 0.2 0.2 {}
T {Output} 560 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -760 2 0 {name=CTN model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -540 0 0 {name=CTP model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -650 2 1 {name=R1 w=10u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -320 -410 -320 -700 {lab=OUTN}
N -320 -700 700 -700 {lab=OUTN}
N 700 -700 1000 -700 {lab=OUTN}
N 1000 -700 1300 -700 {lab=OUTN}
N 320 -410 320 -600 {lab=OUTP}
N 320 -600 700 -600 {lab=OUTP}
N 700 -600 1000 -600 {lab=OUTP}
N 1000 -600 1300 -600 {lab=OUTP}
N 700 -700 700 -730 {lab=OUTN}
N 700 -600 700 -570 {lab=OUTP}
N 1000 -700 1000 -680 {lab=OUTN}
N 1000 -600 1000 -620 {lab=OUTP}
C {lab_pin.sym} 700 -510 1 1 {name=l57 lab=VSS}
C {lab_pin.sym} 700 -790 1 0 {name=l58 lab=VSS}
T {about 116, with the coil loss 100 diff} 1020 -620 0 0 0.2 0.2 {}
T {tank, about 1 pF per side with the drains} 720 -500 0 0 0.2 0.2 {}
T {tank} 720 -800 0 0 0.2 0.2 {}
