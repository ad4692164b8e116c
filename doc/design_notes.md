# Design notes

Each design failure met so far, with its cause and its fix. Figures name the bench and corner that gave them. Runs by hand at crossings used the kit's corner sections directly in scratch decks.

## qp_pg, first cut

1. A starving current proportional to VDD over-corrected. The starved part of each stage's delay grows with VDD while the threshold-crossing part shrinks, so at constant current delta moved less than 7% from 1.08 to 1.32 V at each process corner. A threshold-cancelled current proportional to VDD gave 1.01 ns at ss and 1.08 V and 0.785 ns at ss and 1.32 V. The starving current was made independent of the supply instead.
2. At equal current ss was 10 to 15% slower than ff, and an rppd reference added its own 10% in the same direction. The current became (VGS_MX - VCTRL)/R3, which moved the worst cases from about 0.81 and 1.14 ns to 0.80 and 1.06 ns.
3. Inverters starved on both edges did not reset within the clock's low half. Only the pulse edge is starved now.
4. At 1.08 V the reference device M1 went into triode (VBP at 0.38 V), and a follower-type VGS/R reference needs more than 1.08 V at ss and -20 C. VCTRL was set to 0.3 V with wide diodes and the current-subtraction scheme.
5. A 24 um single-finger pMOS carried about the current of an 8 um one in simulation. It was split into 8 um fingers.
6. A 216u/0.5u output mirror device coupled the switch node's step into its gate and the peak fell to 0.14 V. The mirror is now 28u/0.2u with a replica of the switch drop and a decoupled gate.
7. A 0.2 uA always-on start-up trickle left the reference off after 60 ns at ss. The start-up is switched now.
8. A resistor-divider output gave 294 to 440 mV, out of range at ss, and was replaced by a current-mirror output.
9. The fourth pulse was 1 to 2.5% off the periodic level while the output bias recovered, so pg_timing measures after the sixteenth clock edge.
10. ngspice stopped with "timestep too small" at ff, 85 C and 1.08 V with a 5 ps maximum step. A 10 ps maximum step ran clean at all sixteen hand cases.

## qp_pg, second cut against the real mixer and driver

The first cut met its targets into an estimated load of 80 fF and 1.5 kohm. In tx_prbs at typ with the real mixer and driver on PULSE, the IF peak was 263 mV and the output 240 mV peak-to-peak, under the 300 mV limit, because the switched RF nodes load IFP like about 1 kohm. PULSE also decayed slowly after its 10% fall (RC through the resistive pull-down), so the output envelope 0.2 ns after that point was still 6% of its peak, and the phase flip came only 0.27 ns before the pulse. The bench now carries the real load, and the following failures were met on the way.

1. The mixer's charge sharing leaves an 8 GHz sawtooth of about 40 mV on PULSE, which gave false 90% crossings. pg_timing now takes the edge figures from PULSE averaged over one LO period.
2. The resistive pull-down decayed with the load's RC. PULSE is now pulled down by a switched, current-limited mirror sink followed by a late clamp.
3. A sink turned on right at the pulse end gave a 0.25 ns fall against a 0.45 ns rise. The sink turns on after a delay taken on a falling starved ramp.
4. Source and sink fought at the pulse start and the rise slowed to 0.57 ns. The sink gate is now fed from NORB, so it collapses as the source turns on.
5. After the source switch opened, its node discharged through the output device in subthreshold. MPSD now empties it, and the decoupling of PD was made four times larger against the kick that this causes.
6. The first front delay did not complete its swing within half a period, so it depended on the previous cycle. It is now four light stages that finish their swing.
7. The start moved 0.47 to 0.56 ns from fast to slow, from slow ramps crossing the thresholds of narrow switches. Every starved stage has wide switches now, and the spread is 0.23 ns.
8. delta ran from 0.74 to 1.07 ns over the crossings because the starving current leaned on the threshold. I0/3 is now fed straight into VBN, and the spread ratio fell from 1.44 to 1.32.
9. With a long delta, A fell before the delayed sink signal arrived and turned the sink on early. B1 now has a strong pull-up, so A stays high for about 1.4 ns.
10. The sink came about 40% later at slow. Its delay moved onto a falling ramp, with a wider reset and a stronger clamp path.
11. The bias nodes PD and VBP settle in 20 to 40 ns, so readings at 5 ns were wrong. The bench measures at 40 ns.

## qp_pg, third cut: a centred pulse and a held delta

The second cut's envelope sat at 1.22 ns, near the 1.1 ns floor, and its delta left 0.75 to 1.1 ns wherever process and the rppd corner moved apart (review case P1). Its starving current was (VGS - VCTRL)/R3 plus a share of I0, so it followed the rppd corner through both terms and the process through the first, and the current subtraction tripled its mismatch (P2).

In the third cut I0 is VCTRL times the sum of two conductances: R1 (60 kohm) and CSC (42 fF of cap_cmim switched at the 400 MHz clock between NS and ground on two non-overlapping phases). Each carries half of I0. In every corner that the project runs, the rppd and cap_cmim corners move together, so R1 loses about 9% where CSC gains 10%, and I0 holds within 1% over the passive corners (10.76, 10.84 and 10.81 uA at tt, 27 C and 1.2 V with typical, bcs and wcs passives, from a scratch run of qp_pg alone). Nothing is subtracted. The slow branch is one ramp: A switches a starver (MNC3, on its own 2 um long diode VBS) that discharges S3 from VDD at a constant current, and the NAND of A and S3 makes the NOR pulse. The starver sits between S3 and its switch, so S3 starts from VDD without charge sharing and ramps linearly. The front delay is two ramps starved on both edges, each squared by an inverter. The output source is enabled by one gate, NBB = not(A S3 + E1), where E1 is a short starved ramp that holds the source on about 0.15 ns past the NOR pulse. A second ramp, K1, delays the current-limited sink after the source turns off, and the clamp follows the sink.

VCTRL stays at 0.3 V. A higher VCTRL still lengthens the pulse. VCTRL now takes only MD's quarter of I0 (about 3 uA at typ with the clock running, 1.4 uA without it), against about 14 uA before. With the clock stopped, CSC carries nothing and I0 falls to the R1 half, so delta and the width depend on a running clock. At 500 MHz CSC carries 25% more and the envelope narrows to 1.24 ns at typ.

Figures of the third cut (signoff sim on the netlisted schematic):

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| delta_ns | 0.898 | 0.874 | 0.895 | pg_timing |
| PULSE width_ns | 1.332 | 1.411 | 1.279 | pg_timing |
| rise_ns, fall_ns | 0.436, 0.336 | 0.506, 0.436 | 0.407, 0.281 | pg_timing |
| peak_mv | 408 | 389 | 459 | pg_timing |
| idd_ma | 0.579 | 0.509 | 0.668 | pg_timing |
| envelope width_ns | 1.363 to 1.367 | 1.493 to 1.540 | 1.270 to 1.281 | tx_prbs |
| flip_trail_ns, least | 0.604 | 0.420 | 0.657 | tx_prbs |
| flip_lead_ns, least | 0.482 | 0.555 | 0.494 | tx_prbs |
| vpp_min_mv | 455 | 397 | 469 | tx_prbs |
| residual_lo_db | 50.6 | 42.1 | 51.7 | tx_prbs |
| power_mw | 13.55 | 11.39 | 15.72 | tx_prbs |
| delta_ns, 30 mismatch samples | 0.853 to 0.935, sigma 19 ps | | | pg_mismatch |
| reference_ratio | 1.00 | 1.00 | 1.00 | pg_ramp |
| settle_ns, both runs; end_vpp_mv | | 52, 157; 405.5 | | startup |
| correlation, 10 mismatch samples | 0.9975 least | | | tx_sym |

At 500 MHz and typ, tx_prbs gives no error, 484 mV least, an envelope of 1.24 ns and flip margins of at least 0.34 ns (trail) and 0.37 ns (lead).

The next table gives the crossings of benches/crossings.toml, each at its own supply, from signoff sim benches/crossings.toml with pg_timing and pg_ramp. The envelope and flip margins come from a scratch copy of tx_prbs cut to its eight DATA pulses and run by hand on the same netlist, with its figures taken by the project's measurement code.

| Crossing | delta_ns | PULSE width_ns | start_ns | envelope width_ns | flip trail, lead (ns) | reference_ratio |
|---|---|---|---|---|---|---|
| ss_hot_low | 0.899 | 1.433 | 1.284 | 1.450 to 1.480 | 0.523, 0.501 | 1.00 |
| ff_hot_low | 0.855 | 1.262 | 1.036 | 1.261 to 1.273 | 0.823, 0.377 | 1.00 |
| ff_cold_high | 0.859 | 1.248 | 1.004 | 1.289 to 1.298 | 0.641, 0.544 | 1.00 |
| fs_cold_low_wcs | 0.914 | 1.419 | 1.233 | 1.474 to 1.479 | 0.400, 0.592 | 1.00 |
| fs_hot_low_wcs | 0.937 | 1.424 | 1.196 | 1.435 to 1.446 | 0.531, 0.521 | 1.00 |
| sf_cold_high_bcs | 0.841 | 1.246 | 1.043 | 1.289 to 1.291 | 0.608, 0.579 | 1.00 |
| sf_hot_high_bcs | 0.879 | 1.273 | 1.027 | 1.264 to 1.276 | 0.700, 0.470 | 1.00 |
| ss_cold_low_bcs | 0.868 | 1.392 | 1.303 | 1.474 to 1.525 | 0.432, 0.575 | 1.00 |
| ss_hot_low_bcs | 0.886 | 1.405 | 1.268 | 1.423 to 1.450 | 0.547, 0.506 | 1.00 |
| ff_cold_high_wcs | 0.863 | 1.255 | 1.008 | 1.316 to 1.323 | 0.622, 0.551 | 1.00 |
| ff_hot_high_wcs | 0.908 | 1.296 | 1.016 | 1.291 to 1.306 | 0.659, 0.499 | 1.00 |

The pg_delta rows run each crossing at 1.08 and 1.32 V too, and delta stays within 0.820 to 0.968 ns over all 33 runs. In those shortened runs the output envelope 0.1 ns into the gap stays at or under 3.8% of its peak (ss_cold_low_bcs).

The failures met on the way, each with its cause and fix:

1. With an ideal starving current in a scratch copy of the second cut, delta ran from 0.81 ns (ff, 85 C, 1.08 V) to 1.00 ns (ss, -20 C, 1.08 V) over the crossings, against 0.72 to 1.15 ns with its own reference. Most of the difference came from R: at fixed process ff with wcs gave 1.10 to 1.14 ns and ss with bcs 0.84 to 0.86 ns, a 32% swing for a 22% change of rppd, because a lower I0 also lowered VGS of the sense diode. No current from an rppd alone can hold delta, so R1 got CSC in parallel.
2. With 0.5 um switches CSC did not charge fully at slow (CT reached 0.307 V against 0.321 V on NS), and its half of I0 moved 3% the wrong way. The switches are 1.5 um.
3. With R1 and CSC, delta still ran from 0.73 to 0.91 ns. The NOR fell only when S3 was down to 0.13 to 0.3 V, in the triode tail of the starver, because NORB also drove the 27 um source switch. NORB now drives only the NOR inverter, and the ratio of the longest to the shortest delta over the corners and crossings fell from 1.25 to 1.20.
4. Three ramps with an inverter between each pair gave 0.71 to 0.94 ns over the crossings. The ramps themselves held within 2%, but each inverter added 30 to 50 ps at slow. One ramp with a larger load replaced them, and the ratio of the longest to the shortest delta fell to 1.16.
5. A fell 1.0 ns after it rose, since the front delay's falling-edge ramps were faster than the rising ones, and it ended the NOR pulse before S3 did. MNB1 is now 0.4 um, so A stays high about 1.27 ns.
6. With a 1 um reset device S3 started its ramp at 0.94 V at slow, not at VDD, and delta at slow fell to 0.72 ns against 0.88 ns at typ. MPR3 is 2 um.
7. With the starver at the rail, S3 shared its charge with the empty starver drain when the switch closed, the ramp bent, and VBS stepped by 55 mV through the starver's gate. The starver now sits between S3 and the switch, and VBS has 10 um of decoupling, which leaves a 46 mV step that repeats every cycle.
8. The starver mirrored from the 1.5 um VBN diode gave a delta sigma of 3.9% in ten samples of MOS mismatch (0.78 to 0.90 ns). MNC3 now has its own diode, MNSL, and both are 2 um long: 30 samples give a sigma of 2.2% (pg_mismatch).
9. A 20 um single-finger pMOS fed VBN with far less than its share, and the start moved to 1.54 ns. Every device wider than 6 um is now split into fingers.
10. With the second cut's output stage, PULSE was only delta plus 0.3 ns wide. A starved hold on the source enable adds about 0.15 ns. As a chain of three gates after the NOR it made the start 0.37 ns later at slow than at typ. The source enable is now one AOI gate driven by A, S3 and E1, and the start moves 0.18 ns from typ to slow.
11. With 4 um pull-ups in that gate, NBB rose in about 0.25 ns at slow and the source current tailed off slowly. The output envelope 0.1 ns into the gap was then 6 to 9% of the peak in a shortened tx_prbs at slow, above the 5% that the width code accepts. The pull-ups are 8 um, and the sink follows shortly after the source turns off. The worst gap over the full PRBS period at slow is now 3.5% of the peak.
12. A weak sink right at the source turn-off with a separately delayed clamp gave a 0.29 ns fall and about 4% in the gap at slow. It was not kept. A strong sink after a short delay, with the clamp behind it, was kept, at the cost of a faster fall (0.34 ns at typ, 0.28 ns at fast) than the 0.4 ns aimed for.
13. The four ramps of the second cut's front delay each ended on the threshold of a narrow switch, and the start moved 0.31 ns from typ to slow. Two ramps, each squared by an inverter, now give 0.18 ns, which follows the later phase flip at slow.
14. The output mirror took its current from a 1.5 um VBN diode through a 2 um MPD, and the IF peak varied from 352 to 439 mV over twelve samples. MN2 and MPD are twice as wide with MPB and MOB to match, and 30 samples give 382 to 439 mV.
15. Without its start-up device the reference still started from leakage in the 10 us ramp at every corner and crossing, so pg_ramp could not show a stuck reference with that device removed alone. A scratch copy with the start-up device removed and 1 Mohm from NG to ground stayed off in the ramp at typ and slow and gave a reference_ratio below 0.001 at both, while its steady instance started. With the start-up device in place and the same 1 Mohm, the reference also stayed off at slow: MPB lifts VBN to 0.36 V by subthreshold current, which releases the start-up before I0 flows. The design as drawn starts at every corner and crossing. A start-up released by a node that only real current can lift would be more robust.

## qp_da

1. A split tail with 40 ohm of source degeneration steered only 58% of the tail and gave 248 mV at the port (da_tail, typ). At the pulse peak the conducting device sat near 1.26 V on its gate with its drain around 0.5 V, deep in triode, and the resistor cut the gain further. The degeneration was removed and the cascode widened.
2. With the cascode gate tied to VDD the first pulse of a burst after a pause was 346 mV and the last 387 mV at slow (da_tail), a 1 dB history. The half-pulse common mode lifts the tail node by about 0.13 V while the cascode source stays put, so the pair's Vds follows the burst's baseline. The cascode gate is now bootstrapped from the tail node through CBOOT with RCG to VDD, and first and last agree within 0.15 dB at slow.
3. The tail current rose 35 to 45% during each pulse. The tail node sat at 0.12 to 0.15 V, near the tail device's knee. The tail device is now 1 um long at 10 uA/um, with the tail node at 0.23 to 0.31 V. Its drain-to-gate capacitance still lifts the tail gate by 8 to 18 mV in each pulse, so the tail rises about 16% during a pulse, the same for every pulse.
4. The reference loop oscillated (phase margin -5 degrees at typ, -13 degrees at ss and ff cold) with 0.6 pF on node B. Above node A's pole the positive path through MPS dominates, and the pole at E sat near the crossover. MNG is now 3u/1u, the pMOS mirror 24u/0.3u, and CCOMP 2.4 pF, for at least 70 degrees over 11 corner sets (loop broken in a flat scratch copy of the reference).
5. The tail fell about 5% when the pMOS mirror was shortened to 0.3 um, from channel-length modulation. RREF was set again.
6. A floating port in the S11 deck made the operating point singular, and ngspice fell back to a transient operating point that left the reference half settled. The benches now give the port a 1 Mohm DC path.
7. With the start-up device disconnected, the reference stays at zero current on a 10 us ramp at slow, although it starts from leakage at typ and fast. Only the slow ramp (da_ramp) shows that the start-up device is needed.

## qp_da, second cut after review

An independent review of the first cut found that the bootstrap of the cascode gate gave the driver a negative common-mode output conductance (-1 to -2 mS per side at the 4.2 to 4.6 GHz common-mode resonance, against about +2 mS of coil loss), so a common-mode kick rang for up to 18 ns at ff and -20 C, and 200 fF more on the tail node made it oscillate. It also found the pMOS mirror out of saturation at 1.08 V and the tail under 6.4 mA at passives-against-transistors crossings.

1. The bootstrap made CG follow S at 4.4 GHz. CBOOT now reaches CG through RSB (about 320 ohm), and da_cm shows 3.2 to 3.9 mS of net damping and a 0.52 to 0.59 ns decay at typ, slow, fast and fast at -20 C. A capacitor from CG to VSS damped less and cost more swing.
2. RSB alone cost 8 to 12 mV of swing. A 2400u tail lets the tail node sit lower, and the tail now runs at 8.56 mA at typ, which won the swing back (da_tail: 448, 423 and 421 mV at typ, slow and fast).
3. MNG at 12u and 130 uA pushed the reference loop's crossover to 200 MHz with 49 degrees of phase margin at ff cold. The reference current was halved and MNG made 6u.
4. With the halved current and a 4.5 pF CCOMP the bias took 100 to 131 ns to settle after the ramp, since B slewed through CCOMP on about 40 uA while the start-up kick held A just under its final value. RZ now puts a zero near 110 MHz so CCOMP could return to 2.4 pF, MNDET is weak, and MPT and MPG run at twice the current.
5. The tail spread over the crossings could not be narrowed, because rppd's 10% and about 11% of MNS's Vgs add whatever MNS's size or density. The nominal tail was raised instead, so the weakest crossing (ff, 85 C, 1.32 V, wcs) gives 6.58 mA.

## qp_ps, qp_lobuf and qp_mixer

1. ngspice stopped with "timestep too small" at the top corner of a trapezoidal IF pulse in mixer_pass at slow and fast, under gear integration. Trapezoidal integration and a 30 ps shift of the corner both ran, so the cause is numerical. The bench's IF pulse is now built from tanh edges, which have no breakpoints.
2. The first estimate of the driver input in mixer_pass (0.5 pF in series with 50 fF) left a floating node and a singular operating point. The estimate now has 20 kohm to ground, which stands for the driver's gate bias resistor.
3. The first LO buffer (1u/2u, 1.5u/3u, 3u/6u) was too slow at slow. LOA swung only 0.34 to 1.0 V, the trip offsets were amplified, and ps_skew read 11 ps with duty cycles of 54% and 48%. The stages are now larger with a fanout of one and two.
4. With the always-on gate fed straight from the kit buffer, S rose in 300 to 400 ps while SB fell in 100 ps, so both pFETs of a pair conducted together and pulled OUT1 to the LO peak. The self-bias was upset, and at slow LOA lost its swing for about 1.5 ns (flip 1.39 ns). qp_ps now has its own two-inverter input buffer, and S and SB cross within 10 to 20 ps at typ, slow and fast.
5. LO gates of 3u/6u were too weak at mid-rail at ss and -20 C (about 52 kohm um), and the selected LO was distorted at its zero crossing. They are now 5u/7.5u. 8u/12u gave nothing more.
6. The duty cycle at slow depended strongly on the first stage's p/n ratio (36% at 2, 54% at 1.5). The first stage now has 1.5 and the later stages 1.7, with faster stages.
7. The two windows of ps_skew were unequal, because the D = 0 window had never followed a flip. Both windows now start 3 ns after a flip.
8. In tx_prbs at slow the pulse right after a phase flip was up to 24% smaller than the others (301 mV against 378 mV in a short run, 289 mV least over the PRBS period), so output_vpp missed 300 mV there. Each flip connects an OUT node that holds one LO pin's instantaneous voltage to the other pin, which kicks both pin biases apart by tens of millivolts (9 ns to recover through 4.4 kohm and the 2 pF coupling). The LO buffer's self-bias followed that step with its 8 ns time constant, so LOA and LOB ran at duty cycles of 61% and 29% during the next pulse. RF is now 5.2 kohm, which makes that time constant 1.4 ns, and the same short run gives 366 to 387 mV. A lower pin bias resistance (1.3 kohm Thevenin) made it worse (340 mV least) and was not kept. The buffer loop's phase margin rose to 96 to 113 degrees, and the duty cycle at slow is 48%.
