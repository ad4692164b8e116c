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

In the third cut I0 is VCTRL times the sum of two conductances: R1 (60 kohm, now 62.5 kohm; Integration of the drawn core, item 7) and CSC (42 fF, now 40.4 fF, of cap_cmim switched at the 400 MHz clock between NS and ground on two non-overlapping phases). Each carries half of I0. In every corner that the project runs, the rppd and cap_cmim corners move together, so R1 loses about 9% where CSC gains 10%, and I0 holds within 1% over the passive corners (10.76, 10.84 and 10.81 uA at tt, 27 C and 1.2 V with typical, bcs and wcs passives, from a scratch run of qp_pg alone). Nothing is subtracted. The slow branch is one ramp: A switches a starver (MNC3, on its own 2 um long diode VBS) that discharges S3 from VDD at a constant current, and the NAND of A and S3 makes the NOR pulse. The starver sits between S3 and its switch, so S3 starts from VDD without charge sharing and ramps linearly. The front delay is two ramps starved on both edges, each squared by an inverter. The output source is enabled by one gate, NBB = not(A S3 + E1), where E1 is a short starved ramp that holds the source on about 0.15 ns past the NOR pulse. A second ramp, K1, delays the current-limited sink after the source turns off, and the clamp follows the sink.

VCTRL stays at 0.3 V. A higher VCTRL shortens the pulse, since I0 grows with it and the slow branch's ramp ends sooner. VCTRL now takes only MD's quarter of I0 (about 3 uA at typ with the clock running, 1.4 uA without it), against about 14 uA before. With the clock stopped, CSC carries nothing and I0 falls to the R1 half, so delta and the width depend on a running clock. At 500 MHz CSC carries 25% more and the envelope narrows to 1.24 ns at typ.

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

## qp_da, third cut: fingers, steering, headroom and the reference loop

Magic extracts one device per finger, so the 308 MOS fingers of the second cut (128 in the tail, 48 in each cascode) would have made tx_prbs on the extracted core about three times slower. The third cut has 63, so the core has 124 MOS fingers against about 370, and tx_prbs would simulate 238 devices against the 164 schematic instances of the first cut. Scaled by device count from the first cut's 600 s at fast, that is an estimate of about 15 minutes, not a run. The tail and the bias mirrors are DC devices and take wide fingers (eight of 450 um in the tail). The pair and cascodes carry 4 GHz, so they keep fingers of 29 and 45 um, an even count each for interdigitation with dummies and a shared inner drain. The steering and headroom cases D2 and D3 were closed in the same pass, and the reference loop got its own bench. Figures marked scratch come from operating points of single devices or copies of the cell, run by hand.

1. The kit's pMOS model loses current in fingers wider than about 14 um. At typ and L = 0.3 um a single 48 um finger carried 1.6 uA/um where 6 um fingers carry 13.3 uA/um (scratch). Every pMOS finger is now 12 um or less, which is why the mirror still needs 24 fingers.
2. nMOS fingers carry more current per um the wider they are (at L = 1 um and typ, 38.7 uA/um in 10 um fingers against 52.8 uA/um in 300 um fingers, scratch). With the tail in eight fingers and MND unchanged, the tail rose from 8.56 to 12.5 mA (da_tail, typ), so MND was resized. MND is one 61 um finger against the tail's 450 um fingers, so the mirror ratio now rests on this width effect. Over the crossings the tail runs from 7.36 mA (ff, 85 C, 1.32 V, wcs) to 12.1 mA (ss, -20 C, 1.08 V, bcs), against 6.58 to 10.85 mA in the second cut.
3. Steering (D2). At a fixed drive the steered share follows the tail current, which the Vgs/R reference moves by about 25% each way with rppd and with the Vgs of MNS. Fast devices with wcs resistors are the worst case, 97.7% at ff, -20 C, 1.32 V, wcs (da_tail). Three attempts were not kept:
   - CCP and CCN from 19 to 15 um gave 91.6% there, and the swing at slow fell from 423 to 400 mV (da_tail).
   - The tail at 9.5 mA with the new 4-finger pair gave 94.2%, since the wider pair fingers also raise the pair's gm.
   - The tail at 10.4 mA with CCP at 16 um gave 87.8%, but the tail went 16 mV and MPG 48 mV out of saturation at ss, 85 C, 1.08 V, bcs.
   The third cut runs the tail at 9.6 mA at typ with CCP at 18 um, and the worst crossing steers 87.7%. A larger tail is the useful lever, because it lowers the steered share and raises the swing at once. It costs about 1.2 mW at typ.
4. Headroom (D3). The gate bias is VG = S + Vgs(pair), so at 1.08 V on ss MPG had only 0.10 to 0.12 V against a Vdsat of 0.13 to 0.18 V, and was 58 mV short at ss, 85 C, 1.08 V, bcs. Lowering the mirror's current density enough would cost about four times the pMOS width and fingers, so VG was lowered instead:
   - A pair of 138u/0.18u lowered VG by 73 mV, but its gate load took the typical swing from 448 to 365 mV (da_tail). Not kept.
   - A pair of 115u/0.15u has about 24 mV less threshold than 0.13 um, and its wider fingers give about 24 mV more. The larger gate loads the mixer, whose pass level fell from 191 to 174 mV at typ (mixer_pass). Kept.
   - A tail of 3600u/0.5u in place of 2400u/1u lowers the knee at 12 mA and 85 C from 0.219 to 0.169 V (scratch), so S can sit at 0.17 to 0.22 V and take VG down with it. Kept.
   da_tail now prints vds - vdsat of every biased device at the quiescent point and the least of them (sat_min_mv). The least over the crossings is 9.4 mV (MPG at ss, 85 C, 1.08 V, bcs). Rows driver_steering and driver_saturation hold both cases at the three corners.
5. The shorter tail has less output resistance and couples more of S into TG, so the first pulse of a burst is now larger than the last by up to 0.46 dB (ff, -20 C, 1.32 V, wcs, da_tail), against 0.28 dB before. In the transmitter a pulse comes in every period, so only the first pulses after start-up see this.
6. With less compression the envelope is narrower. tx_prbs gives 1.201 to 1.204 ns at typ (1.223 to 1.226 ns before) and 1.400 to 1.437 ns at slow (1.433 to 1.468 ns before). The least pulse is 442.5 mV at typ and 378.3 mV at slow (448 and 366 mV before), and power at typ is 14.7 mW.
7. The reference loop's margin had only been taken on a flat copy. ref_loop now takes it on the netlisted cell with nothing cut, from test currents at B and E. The return path from E to B runs through MPR and MNS and is active, so the split that lobuf_loop uses (a reciprocal rest and one transconductance) does not hold here. Applied to this loop it gave a loop gain of the wrong sign. The element is instead the whole transadmittance from B to E, and the loop gain is -y12 y21 / (y11 y22). On the third cut this gives 84.6, 85.5 and 83.5 degrees at typ, slow and fast. As a scratch check, the loop broken at MNG's gate with a 1 GH inductor and a 1 F capacitor gave 85.2, 85.8 and 84.0 degrees, and with CCOMP shrunk to 6 fF ref_loop read -69, -75 and -58 degrees.
8. CCOMP and CBOOT are larger than the 30 um cap_cmim that Magic's generator draws, so each is written as two units (m = 2).

Crossings of the third cut, from `signoff sim` on the crossing corners with da_tail (drive estimate of the mixer) and ref_loop:

| Corner | Tail (mA) | Steering (%) | Least vds - vdsat (mV) | Swing (mV) | Reference margin (deg) |
|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 9.56 | 77.8 | 52.6 (MTAIL) | 474 | 84.6 |
| ss, -20 C, 1.08 V, wcs | 9.69 | 74.3 | 62.1 (MTAIL) | 465 | 85.5 |
| ff, 85 C, 1.32 V, bcs | 9.48 | 74.6 | 31.5 (MTAIL) | 426 | 83.5 |
| ss, 85 C, 1.08 V, wcs | 9.01 | 70.5 | 34.9 (MTAIL) | 398 | 90.4 |
| ff, 85 C, 1.08 V, bcs | 9.40 | 71.6 | 16.7 (MTAIL) | 401 | 83.7 |
| ff, -20 C, 1.32 V, bcs | 10.18 | 79.4 | 61.6 (MTAIL) | 508 | 77.2 |
| fs, -20 C, 1.08 V, wcs | 8.46 | 82.9 | 48.1 (MTAIL) | 478 | 85.3 |
| fs, 85 C, 1.08 V, wcs | 7.71 | 79.5 | 17.8 (MTAIL) | 401 | 89.0 |
| sf, -20 C, 1.32 V, bcs | 11.74 | 74.4 | 82.7 (MTAIL) | 532 | 77.1 |
| sf, 85 C, 1.32 V, bcs | 11.11 | 69.0 | 55.0 (MTAIL) | 449 | 83.5 |
| ss, -20 C, 1.08 V, bcs | 12.10 | 63.6 | 27.7 (MPG) | 444 | 81.2 |
| ss, 85 C, 1.08 V, bcs | 11.50 | 58.8 | 9.4 (MPG) | 381 | 85.7 |
| ff, -20 C, 1.32 V, wcs | 8.10 | 87.7 | 56.7 (MTAIL) | 500 | 83.1 |
| ff, 85 C, 1.32 V, wcs | 7.36 | 84.0 | 24.6 (MTAIL) | 413 | 89.5 |

The steering and margins hold on da_tail's drive estimate. The transmitter benches were run at typ and slow only (and tx_s11 at the three corners), not at the crossings.

## qp_ps, qp_lobuf and qp_mixer

1. ngspice stopped with "timestep too small" at the top corner of a trapezoidal IF pulse in mixer_pass at slow and fast, under gear integration. Trapezoidal integration and a 30 ps shift of the corner both ran, so the cause is numerical. The bench's IF pulse is now built from tanh edges, which have no breakpoints.
2. The first estimate of the driver input in mixer_pass (0.5 pF in series with 50 fF) left a floating node and a singular operating point. The estimate now has 20 kohm to ground, which stands for the driver's gate bias resistor.
3. The first LO buffer (1u/2u, 1.5u/3u, 3u/6u) was too slow at slow. LOA swung only 0.34 to 1.0 V, the trip offsets were amplified, and ps_skew read 11 ps with duty cycles of 54% and 48%. The stages are now larger with a fanout of one and two.
4. With the always-on gate fed straight from the kit buffer, S rose in 300 to 400 ps while SB fell in 100 ps, so both pFETs of a pair conducted together and pulled OUT1 to the LO peak. The self-bias was upset, and at slow LOA lost its swing for about 1.5 ns (flip 1.39 ns). qp_ps now has its own two-inverter input buffer, and S and SB cross within 10 to 20 ps at typ, slow and fast.
5. LO gates of 3u/6u were too weak at mid-rail at ss and -20 C (about 52 kohm um), and the selected LO was distorted at its zero crossing. They are now 5u/7.5u. 8u/12u gave nothing more.
6. The duty cycle at slow depended strongly on the first stage's p/n ratio (36% at 2, 54% at 1.5). The first stage now has 1.5 and the later stages 1.7, with faster stages.
7. The two windows of ps_skew were unequal, because the D = 0 window had never followed a flip. Both windows now start 3 ns after a flip.
8. In tx_prbs at slow the pulse right after a phase flip was up to 24% smaller than the others (301 mV against 378 mV in a short run, 289 mV least over the PRBS period), so output_vpp missed 300 mV there. Each flip connects an OUT node that holds one LO pin's instantaneous voltage to the other pin, which kicks both pin biases apart by tens of millivolts (9 ns to recover through 4.4 kohm and the 2 pF coupling). The LO buffer's self-bias followed that step with its 8 ns time constant, so LOA and LOB ran at duty cycles of 61% and 29% during the next pulse. RF is now 5.2 kohm, which makes that time constant 1.4 ns, and the same short run gives 366 to 387 mV. A lower pin bias resistance (1.3 kohm Thevenin) made it worse (340 mV least) and was not kept. The buffer loop's phase margin rose to 96 to 113 degrees, and the duty cycle at slow is 48%.

## qp_ps and qp_lobuf, second cut: both symbols alike after a phase flip

At slow on the extracted core the pulse right after a phase flip differed between the symbols (review cases X1 and Y1): over one PRBS period the least correlation of a '1' frame with a '0' frame was 0.951, against 0.9996 at typ. tx_flip (benches/tx_flip.sp) was written for this. It sends the first flip after reset, seven '1' bits (PRBS-7's longest run), six '0' bits and then single bits, and prints the step of each flip's pulse against the steady pulses of the same symbol.

### Cause

A copy of tx_flip at slow on the extracted core of f730e5b, with S, SB, OUT1, OUT2, the LO pins, both buffer gates G and first-stage outputs X1, DRT, the mixer gates and LOA and LOB written out, gave:

| Figure | After a 0-to-1 flip | After a 1-to-0 flip | Steady |
|---|---|---|---|
| S, 10-90% edge | 163 ps | 111 ps | |
| SB, 10-90% edge | 59 ps | 62 ps | |
| S against SB at 50% | 5 ps later | 28 ps earlier | |
| LOA and LOB both high during the flip | 88 to 90 ps | 0 ps | never |
| LOA + LOB duty over the next pulse | 74.8 to 78.1% | 90.9 to 93.5% | 89.5 to 90.3% |
| LOA / LOB duty, first flip after reset | 43.5 / 33.7% | | 45.2 / 45.1% |
| Step of the next pulse | +0.44 dB worst, +0.36 dB first flip | +0.13 dB worst | |

S reaches the gates through the always-on gate from DB, so it inherits DB's slow slew, and on a 0-to-1 flip it takes 163 ps while SB falls in 59 ps. For about 150 ps the nFETs of the new path are not yet on and the pFETs of the old one not yet off, so OUT1 is held by the pFETs alone and sits at 0.65 to 0.75 V instead of following either pin, and OUT2 sits near 0.15 V. The buffers pass that as a 90 ps stretch with both outputs high. The first stage of each buffer is self-biased through RF from X1 into G behind CIN, with a 1.4 ns time constant, so the stretch moves G: over the pulse after the first flip G of buffer B sat 21 mV above its steady level and G of A 5 mV below, which split the duty cycles 43.5 / 33.7%. The flip also moves charge onto the LO pins. Every flip at this LO phase pushed LOP up and LON down, whatever its direction, because each OUT node carries one pin's voltage across to the other pin, and the pins' means stood 43 mV apart after three flips in a row. Behind CIN that offset only reaches G as a step that decays with the same 1.4 ns.

### Fix

The cause is removed in both places where the flip entered:

1. The LO buffers are DC-coupled (CIN and RF are gone), so no node in a buffer remembers a flip. qp_ps biases the LO pins on VM from a self-biased replica of the buffers' first stage (MRP and MRN with RR from XR back to VM and CM on VM), so the pins sit at the buffers' trip point at every corner. The bias loop is now the replica's, which lobuf_loop measures with nothing cut, and VM is a bias node of the startup bench.
2. S comes from its own inverter behind the always-on gate, which now carries DN, so both select lines have an inverter's edge. S and SB cross within 8 ps of each other at typ, slow and fast, with edges of 24 to 58 ps (a short scratch deck of qp_ps into its buffers and mixer, on the schematics).
3. Each pin's bias resistance fell from 4.4 to 1.1 kohm (two 2.2 kohm rppd in parallel from VM), so the charge of one flip has decayed by the pulse after next (2.2 ns with the bench's 2 pF coupling), where 4.4 kohm let it pile up over several flips.

Attempts, each by signoff sim of tx_flip at slow on the schematics (no wiring, so the figures read better than the extraction):

| Attempt | Correlation | Worst step, 0-to-1 / 1-to-0 / first flip (dB) | Pin means apart, most |
|---|---|---|---|
| f730e5b as it was | 0.9942 | +0.22 / +0.01 / +0.16 | 34 mV |
| DC-coupled buffers and the replica, 4.4 kohm | 0.9962 | -0.02 / -0.02 / -0.04 | 64 mV |
| and the new driver | 0.9940 | -0.03 / -0.06 / -0.04 | 74 mV |
| and 1.1 kohm pin bias | 0.9988 | +0.01 / -0.02 / -0.04 | 35 mV |

The DC-coupled buffers took away the step, but not all of the split: with nothing to high-pass the pin offset, buffer A and B ran up to 20 points apart in duty after three flips, and with the faster driver the pins ended up further apart still (74 against 64 mV). Only the shorter pin time constant brought the correlation back. The lower resistance loads the pins, and the differential LO at the pins fell by 3% (1.193 to 1.159 V peak at slow, schematics).

4. With the replica a whole finger of the first stage, LOA and LOB run at 53 to 54% duty at slow on the extraction and 50 to 51% at typ and fast, so the two halves of the ring overlap a little and the least pulse at slow is 370 mV (tx_prbs), against 393 mV in the first cut. A narrower MRN puts VM over the stage's trip point and the duty under 50%. At 1 um (duty 46 to 49%, tx_flip on the schematics) tx_flip on the extraction gave 396, 433 and 430 mV at slow, typ and fast with the same correlation. It was not kept: while both halves are off, each flip leaves a longer stretch with LOA and LOB low, and the output common mode in a gap that holds a flip rose from 13 to 16 mV to 22 to 27 mV at fast and to 29 mV at typ with the LO 62.5 ps later (tx_flip), and tx_prbs at fast with the LO a quarter or three quarters of a cycle later reached 30.4 and 31.0 mV against the output_cm_gap row's 25 mV (make corners on that design). At 1.6 um one gap still reached 25.5 mV at typ with the LO 62.5 ps later. MRN stays at 2 um.

### Result on the extracted core

From `make test` at 9bec97a (the clean-clone CI run), against the same benches before this cut where there is a figure:

| Figure | typ | slow | fast | Before, slow |
|---|---|---|---|---|
| tx_prbs correlation over the PRBS period | 0.9996 | 0.9960 | 0.9991 | 0.951 |
| tx_prbs worst step, 0-to-1 / 1-to-0 / first flip (dB) | -0.02 / -0.03 / -0.01 | -0.08 / -0.11 / -0.07 | -0.02 / +0.02 / +0.01 | |
| tx_flip correlation | 0.9996 | 0.9965 | 0.9993 | 0.9589 |
| tx_flip worst step, 0-to-1 / 1-to-0 / first flip (dB) | +0.02 / -0.02 / +0.01 | +0.01 / -0.05 / -0.04 | 0.00 / -0.01 / +0.01 | +0.44 / +0.13 / +0.36 |
| tx_flip at slow with the LO 62.5 ps later, correlation and worst steps | | 0.9994; +0.02 / -0.01 / -0.05 dB | | |
| Least flip margin, tx_prbs (after, before the pulse) | 0.577, 0.504 ns | 0.567, 0.417 ns | 0.637, 0.515 ns | 0.506, 0.446 ns |
| Least pulse, tx_prbs | 414 mV | 370 mV | 409 mV | 393 mV |
| Power, tx_prbs | 14.4 mW | | | 14.6 mW at typ |
| lobuf_loop phase margin | 112.3 deg | 99.7 deg | 121.9 deg | 102.7 deg |
| startup settle, LO at once and at 150 ns | 72, 155 ns | 77, 157 ns | 85, 150 ns | 70, 157 ns |
| model against the transistors | 0.35 dB | 0.66 dB | 0.18 dB | 0.80 dB |

The flip lands about 30 ps later at slow, since S now passes one more inverter, so the margin before the pulse fell from 0.446 to 0.417 ns. The LO path draws less (ps_skew idd_ma 1.41 mA at typ, by hand, against 1.57 mA), and the transmitter's power at typ fell by 0.2 mW.

tx_flip's four runs took 634 s of ngspice analysis time in that run. The core has 9 more MOS fingers than before, and the same deck took 10 to 30% longer on the second cut than on the first in two comparisons by hand (205 to 212 s against 179 to 193 s at fast with the LO later, 135 against 102 s at slow, the latter with other runs on the machine); the cause of the difference was not looked into. `make test` took 38.6 minutes and 217 CPU minutes. The 500 MHz run of tx_prbs started only after 1033 s, when the scheduler reached it, and ended the simulations at 1620 s.

## Layout

The four leaves and qp_core are drawn by layout/core.tcl in Magic, from the kit's device generators and a few painting helpers, with one file for each cell (layout/CELL.tcl). `make gds` runs Magic once for each cell and writes build/layout/CELL.gds, then layout/extblock.py adds the EXTBlock layer that Magic leaves out of rppd. qp_core.gds holds the four leaves as subcells. signoff/qp_core.toml checks the five cells against their netlisted schematics and spice/qp_core.spice, and runs core_pulse on the extracted core. `make layout` builds the GDS, makes that whole run and draws doc/plots/core_layout.png with layout/plot_layout.py.

| Cell | Size | MOS fingers drawn | Extracted devices |
|---|---|---|---|
| qp_lobuf | 7.2 x 15.4 um | 12 | 12 MOS |
| qp_mixer | 47.0 x 41.8 um | 9 | 9 MOS, 4 cap_cmim, 13 rppd |
| qp_ps | 24.0 x 45.6 um | 38 | 38 MOS, 5 rppd, 1 cap_cmim |
| qp_da | 456.0 x 112.5 um | 73, of which 10 dummies | 73 MOS, 9 cap_cmim, 8 rppd |
| qp_core | 456.0 x 234.85 um | 144 | 144 MOS, 14 cap_cmim, 26 rppd |

![qp_core as drawn, from build/layout/qp_core.gds](plots/core_layout.png)

qp_lobuf is the three inverters in a row, VSS along the bottom and VDD along the top on metal1. IN is on metal5 right over the first stage's input via and OUT on metal2 at the right edge, so qp_core can place a mirrored copy for LOB. Every two-finger device uses its shared middle strip as the drain. (Until the second cut of qp_ps and qp_lobuf the cell also held its input capacitor on top and the feedback resistor, 14.2 x 31.8 um.)

In qp_mixer the four switches are one row of eight 3 um fingers, gated A1 B2 A2 B1 B1 A2 B2 A1, so all four share one centroid and every RF strip lies between one A gate and one B gate. The IF and RF strips go down to buses below the row, and the gate pairs are joined above it on metal1 to metal4. The coupling capacitors form a 2 x 2 array with A on the left and B on the right, and each 58 um bias resistor is three segments of 19.33 um in series, in columns outside the capacitors. RFP and RFN leave at the bottom edge on metal4, one on each side of the axis, and LOA and LOB come in on TopMetal1 at the left and right edges, far from the RF wiring. The extraction gives RFP 0.091 fF to the A gates and 0.096 fF to the B gates, RFN 0.083 fF and 0.069 fF, and no coupling from LOA or LOB to either RF net.

qp_ps has the driver in a row at the bottom and the transmission gates above it, one pMOS and one nMOS of four fingers on each side of the axis, with strips LOP OUT1 LON OUT1 LOP on the left and their mirror image on the right. The LO pin bias resistors stand at the sides, each side's pair in parallel. Since the second cut the driver row holds the S and SB inverters as mirror images 1.15 um either side of the axis, so both select lines run up side by side on metal2 and along metal3 to the gates, and the replica, RR and CM sit on top, CM on the axis with its TopMetal1 plate as VM reaching both sides' resistors. MTN was changed from one finger to two (still 4 um), so that its strips line up with those of MTP.

The four leaf schematics have lost their estimated wire loads (qp_da's XCW1 to XCW7 went with its layout). signoff/quoin_pulse.toml carries layout keys for qp_ps, qp_lobuf and qp_mixer only, so until qp_da and qp_core get theirs the transmitter benches simulate the driver with no wiring and leave out the wiring between the blocks.

### Extracted leaves against the schematics

Each bench was run once with `signoff sim` on a scratch copy of signoff/quoin_pulse.toml that adds the three layout keys, and on the schematics with their wire estimates as they stood before this work.

| Figure | Bench, corner | Schematic | Extracted |
|---|---|---|---|
| skew_ps, skew_lob_ps | ps_skew, typ | 0.01, -0.22 ps | -0.14, -0.82 ps |
| duty_pct, duty_lob_pct | ps_skew, typ | 50.25, 50.23 % | 49.73, 49.65 % |
| skew_ps, skew_lob_ps | ps_skew, slow | 0.00, -0.48 ps | -0.45, -1.43 ps |
| duty_pct, duty_lob_pct | ps_skew, slow | 47.98, 47.34 % | 46.48, 46.07 % |
| flip_ns | ps_skew, typ | 0.418 | 0.349 |
| idd_ma | ps_skew, typ | 1.586 | 1.572 |
| pm_deg | lobuf_loop, typ | 112.5 | 110.3 |
| resid_db | mixer_pass, typ | 36.1 | 37.3 |
| overdrive_mv | mixer_pass, typ | 540.7 | 515.3 |
| pass_mv | mixer_pass, typ | 190.6 | 193.3 |

flip_ns counts whole LO edges, so it moves in steps. Magic extracts one device per finger, which takes the three leaves in ps_skew from 37 MOS instances to 62. With the coupling capacitors of the extraction, ps_skew at typ took 97 s of CPU time against 67 s, and mixer_pass 96 s against 58 s.

### qp_da

The tail sets the floorplan. Its eight fingers of 450 um lie along the bottom of the cell, turned so that the strips run across it, with MND (one 61 um finger) under it on the axis and the TG bus below both. TG reaches the tail's gates at both ends. The strips are metal1 only, and metal3 bars cross them every 15 um, S and VSS in turn, so no point of a strip is more than 7.5 um from its bar. The S bars join on a metal4 bus above the tail and the VSS bars run down to the rail at the bottom edge.

The pair and the cascodes stand on the axis above the middle of the tail. The pair is one row of ten 28.75 um fingers with the gates below: a dummy, MINP twice, MINN four times, MINP twice and a dummy, so both devices have their centroid on the axis. The cascodes are three islands of 45 um fingers, four of MCP on each side and eight of MCN in the middle, with a dummy at both ends of each island. Every dummy has gate, source and drain on one net (S in the pair, the island's source in the cascodes), and LVS drops it. R1 lies across the axis above the cascodes, between the OUTP and OUTN buses.

Each side has one column of capacitors: CBOOT at the bottom with its bottom plate on the S bus, the input coupling capacitor in the middle and the tank capacitor at the top. The two columns are mirror images. INN, CCN and CTP are on the left and INP, CCP and CTN on the right, because the RF pair crosses once on its way down from the mixer. RBN and RBP stand in the channels between the columns and the cascodes with VG coming down from the top, and substrate ties run up both channels. RSB and RCG stand left and right of R1 and reach CG on metal4 at the same offsets, and BOOT comes up to RSB on metal4 along the axis. OUTP and OUTN are the TopMetal1 top plates of CTP and CTN.

The bias reference is on the left. The pMOS mirror is one row of 24 fingers of 12 um with a dummy at each end, draining in the order VG TG E A B VG TG B A E TG VG so that every output keeps its centroid near the middle of the row. MNG, MNS, MNDET and MNKICK stand in a row below it with their own tap, RREF right of the mirror, CCOMP in two units below the row, and MPU in its own well above the VDD rail. CVG, MNR and RX are on the right. TG goes down to its bus on metal5.

The extraction gives 1166 fF of wiring in qp_da. S carries the largest part, 240 fF to VSS and 81 fF to TG, most of it between the side walls of the 450 um strips. OUTN has 73.3 fF to YP and OUTP 68.2 fF to YN, the cascodes' own drain-to-source wiring. The 5 fF between them comes from the metal2 that the generator puts on the outer dummy strips, which all four OUTN strips face and only two of the OUTP strips. In all OUTP has 82.4 fF and OUTN 87.8 fF (in qp_core), against about 0.7 pF of tank capacitor on each.

### qp_core

qp_core places the driver along the bottom, the mixer above the driver's axis, the two LO buffers above the mixer as mirror images about the axis (xlba is flipped, so that both outputs face outward) and the phase selector on top. OUT1 and OUT2 go straight down from the phase selector on metal5 onto the buffer inputs, 28 um each and mirror images (17.0 and 16.9 fF in the extraction, against 18.6 and 18.4 fF with the first cut's jogged routes). LOA and LOB leave the outer edges of the buffers on TopMetal1, run down outside the mixer and enter its LO pins at the sides. D comes in from the left under the phase selector. PULSE comes in from the left into the mixer's IFP over 16.6 um, between VSS shields on metal3 and under a VSS plate on metal4, and LOA comes no closer than 16.5 um above it. IFN is tied to VSS on the mixer's ring. A VDD and a VSS strap on metal3 right of the mixer take the rails of every leaf.

RFP and RFN leave the mixer 2.6 um left and right of the axis. They cross once, RFP on metal4 over RFN on metal3, and then run out on metal4 arms to INP on the right and INN on the left. Each net is 54.5 um long, half of it on each side of the axis. VSS shields on metal4 flank the pair from the mixer down to the arms, one more runs between the two nets down to the crossing, and one runs above each arm.

The nets that the transmitter benches probe inside the core are labelled on metal in qp_core's top cell, with the names that the matched extraction gives them, so that they keep these names when a layout fault breaks the match:

| Nets | Names in build/extracted/qp_core.spice |
|---|---|
| core nets | out1, out2, loa, lob, rfp, rfn |
| LO buffer bias (the replica's VM) | xps_vm |
| mixer gates and replica | xmix_ga1, xmix_ga2, xmix_gb1, xmix_gb2, xmix_bias |
| driver | xda_gp, xda_gn, xda_s, xda_tg, xda_cg, xda_vg, xda_e, xda_a |

`signoff extract signoff/qp_core.toml qp_core` gives 144 MOS (the 134 fingers of the schematic and the driver's 10 dummies), 14 cap_cmim and 26 rppd, and the run gives qp_core.wiring_fF = 1422 fF. The extraction lists no capacitor at all between LOA or LOB and any of RFP, RFN, OUTP and OUTN. Its smallest listed capacitor is 0.006 fF. The LO reaches the RF nets only inside the mixer, through its gates:

| Net | LOA, LOB | A gates | B gates |
|---|---|---|---|
| RFP | none | 0.091 fF | 0.096 fF |
| RFN | none | 0.083 fF | 0.069 fF |
| OUTP, OUTN | none | none | none |

These are the mixer's own figures and did not move in qp_core. RFP and RFN have 1.32 and 1.35 fF to PULSE, also inside the mixer, and OUTN has 0.083 fF to RFP, as OUTP has to RFN.

core_pulse on the extracted core, from `signoff run signoff/qp_core.toml` (the run that `make layout` makes, with `-j 2`):

| Figure | typ | slow | fast |
|---|---|---|---|
| errors (core_function, at most 0) | 0 | 0 | 0 |
| residual_lo_db (core_residual_lo, at least 35 dB) | 40.57 | 38.91 | 39.93 |
| vpp_min_mv | 483.4 | 411.0 | 442.2 |
| width_ns | 1.298 to 1.302 | 1.296 to 1.352 | 1.275 to 1.278 |
| correlation | 0.99977 | 0.97546 | 0.99979 |
| cm_gap_mv | 8.0 | 23.6 | 9.6 |

core_pulse took 35.6 s of CPU time at typ (`signoff sim signoff/qp_core.toml core_pulse --corner typ`, user time of the whole command). As a scratch comparison, the same bench at slow on the configuration as it stood before qp_core was drawn (the three extracted leaves, qp_da's schematic with its wire estimates, ideal wires between the blocks) stopped in the measurement: the envelope in the gap after the first pulse was 5.6% of its peak, above the 5% that the width needs.

### Extracted driver against the schematic

Each bench was run once at typ with `signoff sim`, on a scratch copy of signoff/quoin_pulse.toml that adds qp_da's layout key and on one that takes qp_da's schematic with its wire estimates as it stood before this cut.

| Figure | Bench | Schematic | Extracted |
|---|---|---|---|
| cm_g_ms | da_cm | 4.74 | 6.38 |
| cm_tau_ns | da_cm | 0.452 | 0.356 |
| cm_g_ms, cm_tau_ns at -20 C | da_cm | 4.77, 0.452 | 6.31, 0.364 |
| cm_f_ghz | da_cm | 3.98 | 3.72 |
| pm_deg | ref_loop | 84.6 | 78.9 |
| loop_gain_db | ref_loop | 30.98 | 30.98 |
| s11_max_db | da_s11 | -15.81 | -15.64 |
| f0_ghz | da_s11 | 4.00 | 3.94 |
| tail_ma | da_tail, scratch copy | 9.56 | 9.55 |
| first_mv, last_mv | da_tail, scratch copy | 488.6, 474.0 | 481.9, 465.4 |
| idd_ma | da_tail, scratch copy | 9.97 | 9.96 |

da_tail as it stood then stopped on the extraction. ngspice reported "no such device or model name n.xdut.xmpr.nsg13_lv_pmos" and ten more, because the deck read vsat and ids by instance name and the extraction numbers the devices X0, X1 and so on. The last three rows of the table come from a scratch copy of the deck without those reads. da_tail now finds the devices by their nets (Integration of the drawn core, item 3). The wiring on S lowered the common-mode resonance from 3.98 to 3.72 GHz and damped it more, the reference loop lost 5.7 degrees of phase margin, and the swing fell by 1.8%.

### Planted layout fault

tests/faults/rf_cross_via.patch leaves out the via that takes RFN back up to metal4 after its crossing under RFP, so the mixer's RFN ends on metal3 and the driver's INN arm floats. signoff/qp_core.toml plants it with `make gds` and expects LVS to fail, and `signoff run signoff/qp_core.toml --only faults` reported it "caught by lvs:qp_core: 45 nets in the layout, 44 in the schematic". Under the fault the label rfn stays on the INN arm, so a bench that probes rfn still finds it.

A fault that swaps RFP and RFN between the mixer and the driver would turn every pulse and the data-weighted mean pulse together, so by the definition of errors only the check against the phase selector's outputs is left, and it looks upstream of the mixer. Only LVS would see that swap. This follows from the definition and was not run.

### Failures met while drawing

1. After a device generator runs, Magic's box stays in the device cell, so the next getcell and identify failed with "The box is in cell ...". The place helper now sets the box afresh with `box values` before each getcell. getcell also refuses an orientation of 0, so none is passed for an unturned cell.
2. In qp_lobuf one stage's input via sat 0.04 um from the previous stage's drain strap (M2.b). The stage pitch was widened from 2.0 to 2.3 um.
3. A via4 on the tab of the input capacitor's bottom plate was 0.77 um from the MIM (MIM.i, 0.81 um). The via stack was moved to 0.97 um.
4. The gate strip of each inverter overran its pad by 0.07 um toward the source strip (M1.b). The strip now ends at the pad edges.
5. The first qp_lobuf had one metal2 bar across all stages, which shorted G, X1, X2 and OUT. Each stage now has its own output bar.
6. LVS saw no rppd, because Magic writes it without EXTBlock (111/0). layout/extblock.py adds it over the resistor poly grown by 0.18 um, as the kit's Magic output rule intends.
7. The first extblock.py copied the resistor's pSD, and the turned replica resistor in qp_mixer then had none. Magic writes the pSD of a cell only the first time that cell is written in a session, and that resistor cell had gone into qp_lobuf.gds first. make now runs Magic once for each GDS file, and EXTBlock is taken from the poly.
8. The LOA strip on TopMetal1 ran between the two rows of capacitors and left 0.45 um notches to the top plates (TM1.b, 1.64 um). LOA now enters the lower capacitor at the middle of its side.
9. LVS found all four mixer gates on one net: the MOS helper always set conn_gates 1, which joined the eight gates of the switch row. The helpers now pass extra generator parameters, and the switch row takes conn_gates 0.
10. EXTBlock of neighbouring resistor segments was 0.14 um apart at a 1.0 um pitch (EXTB.b, 0.31 um). The pitch is 1.2 um.
11. Via pads of 0.36 um leave 0.13 um2 on the middle metals of a stack (M2.d to M4.d, 0.144 um2). The pads are 0.38 um.
12. In qp_ps the tap was 0.2 um inside the nwell (NW.e, 0.24 um), an output bar overshot its first drain strap toward the next input via (M2.b), and unused resistor terminal stubs were under the metal2 area (M2.d). The tap was shortened, the bar starts on the strap, and the stubs got pads.
13. The LO joins of qp_ps first ran 0.8 um beside the output joins for 12 um. The extraction gave LOP 6.9 fF to OUT1 against 5.5 fF from LON, and LON 7.3 fF to OUT2 against 5.1 fF from LOP, so the symbol of D = 0 saw more of the unselected LO than that of D = 1. The joins were moved 2 um away and the LO buses now run past both output segments, which gives 6.06 and 5.94 fF on OUT1 and 6.36 and 5.65 fF on OUT2.
14. With the generator's default of drains on the outer strips, ps_skew at slow gave a duty cycle of 40.7 % and 38.8 % on LOA and LOB against 48.0 % and 47.3 % on the schematic, since each output carried two end strips of drain. The inverters in qp_lobuf and qp_ps now drain on the shared middle strip, which gives 46.5 % and 46.1 %. The SB feeder then had to be narrowed to 0.2 um to keep 0.21 um from a strip via in the gates above (M2.b, seen only by the kit's deck).

15. The YN via on the cascodes' source collector stood 0.15 um from a source strip's extension above a 0.3 um collector (M1.b). The collectors are 0.4 um tall.
16. The pair and the cascodes were up to about 90 um from the only substrate tie, along the bottom edge (LU.b, 20 um). Tie strips now run up both channels beside them, tied down to the tail's top VSS strip.
17. The strips of MPU and MNDET, on 0.3 um of diffusion, were under the metal1 area rule (M1.d, 0.09 um2). Each got a piece of metal1 over its strip.
18. Metal1 notches at MPU's source against its tap and at MNR's gate stub, 0.17 um from its strips, and a metal2 notch at the end of the VG bus against its riser were closed by merging the shapes.
19. LVS found seven pMOS against six, because the mirror's end dummies had their gates on E with the active fingers and only their source and drain on VDD. A dummy is dropped only with all its terminals on one net, so the mirror's gates are now joined on a bar over the 24 active pads, and the dummies' gates go to their VDD end strips.
20. With metal2 on every strip of the tail, as the generator draws strips with vias, the extraction gave S 493 fF to VSS. The tail's strips are metal1 only now and the bars take them on stacked vias from metal1, which gives 240 fF.
21. In qp_core, D missed the phase selector's input by 8 um (LVS: port D lacked its two gates), because its x was taken from the selector's axis instead of its origin.
22. In the second cut of qp_ps, the LO join wire ran 0.15 um above the cell's top edge, because a wire is squared off half a width past its end. It now ends inside the cell.
23. Moving the first stage's drain in qp_lobuf 0.8 um off its gate line cut IN to X1 only from 0.53 to 0.44 fF and added 0.19 fF to X1, since most of that coupling is inside the device. It was put back.
24. cap_cmim's first terminal is its top plate, so CM's TopMetal1 plate is VM and its metal5 plate is VSS, and VM leaves CM on TopMetal1 tabs rather than through metal5.
25. The always-on gate's old pMOS tie to VSS on its inner side would have landed on S's new input via. Both of its gate ties are now on its outer side, the nMOS one on metal2 so that it crosses the pMOS one.
26. The via4 that takes CM's bottom plate down to VSS is kept 0.9 um from the MIM, because Magic's MIM.i asks 0.81 um, which the KLayout deck does not check.

Magic's own DRC flags TopMetal1 that leaves a capacitor's top plate as within 0.6 um of the MIM (MIM.e), although that metal is the plate's own net. The kit's KLayout deck, which signoff uses, passes it.

## Integration of the drawn core

signoff/quoin_pulse.toml lists qp_core and the four drawn leaves with their layouts, so the transmitter benches simulate the extracted core with its wiring and the block benches the extracted leaves. qp_tx keeps estimated wire loads only outside the core (CLK, DRT, PULSE, OUTP and OUTN), and pg_timing loads PULSE with the extracted qp_core.

1. tx_prbs at typ on Magic's extraction of the core took 899 s of analysis time (ngspice's own count, one thread), against 520 s on the first cut's schematics, since Magic extracts 135 MOS fingers where the schematic has 50 instances. The transmitter benches now simulate a finger-merged extraction (`make merged`, python/quoin_pulse/merge.py): the fingers of one width and length on the same four nets become one instance with m, with the mean junction areas and perimeters. Every wiring capacitor is kept. The core goes to 54 MOS instances, and tx_prbs at fast took 725 s.
2. Merging with ng first, as the schematics write a multi-finger device, raised da_tail's swing from 465.4 to 517.5 mV and its steering from 78.5 to 83.8% against Magic's own netlist (typ), and tx_s11 moved from -14.99 to -13.43 dB. A bisection put all of it on the pair. The kit's model sets the outer fringe capacitance to cfrw / ng, so an ng-finger device has the fringe of one finger, and at 4 GHz the merged pair drew 23% less gate current than its four fingers apart, with the same DC current and cgg. Merging with m repeats the finger exactly and gives 466.8 mV, 78.4% and -14.95 dB. Note that the schematics, which write ng, therefore carry less gate capacitance than the drawn devices.
3. da_tail read vsat and ids by instance name, and an extraction numbers its devices X0, X1 and so on. It is now a command bench (benches/da_tail.sh) that finds each device's fingers in the netlist being simulated by their model and the nets on their terminals (python/quoin_pulse/fingers.py and benches/da_tail.roles), sums their currents and takes the least margin. The kit's PSP device reports ids and vsat in its own conducting direction, so a finger drawn with drain and source swapped needs no change of sign (checked on a single device by hand). On the extracted qp_da it gives 9.55 mA, 78.4% steering and 52.5 mV least margin at typ, against 9.56 mA, 77.8% and 52.6 mV on the schematic.
4. With the separate leaves and estimated wires, pg_timing gave an IF peak of 408 mV at typ. With the extracted core as its load it gives 357 mV and 423 mV at the port.
5. core_pulse first fed PULSE from 1 kohm, and its residual LO was only 34 dB at typ on the schematic. Between pulses qp_pg clamps PULSE low, but a 1 kohm source lets the LO that leaks through the switches' gate overlap ride on PULSE into the RF nodes. The bench now drives PULSE from 150 ohm, which gives 38.7 dB on the schematic and 40.6 dB on the extracted core.
6. At slow with ten mismatch samples (tx_sym by hand, not a CI run), the least correlation is 0.9345, and two samples fall under 0.95 (0.9345 and 0.9451), against 0.9991 least at typ and 0.9989 at fast. One more sample stopped in the width code, with the envelope at 5.4% of its peak at the start of a gap. Without mismatch, core_pulse at slow gives 0.975, and its '1' pulses after a flip are 411 to 418 mV against 453 to 457 mV for '0' pulses after a flip, with LOA at a 44.4% duty cycle and LOB at 46.5%. The pulse after a flip still differs between the symbols at slow, which points at the LO path (qp_ps and qp_lobuf) as in item 8 of the qp_ps section. The specification's correlation row is judged at typ, where it is met, and the slow case is listed in signoff/pending.

7. On the extracted core the typical envelope was 1.345 to 1.350 ns (signoff run of quoin_pulse.toml at e10ff15), just under the plan's centre of 1.35 to 1.4 ns, against 1.363 to 1.367 ns with the leaves' schematics, and at ff_hot_high_split tx_sym gave 1.182 ns, under the 1.2 ns band (doc/crossings.md at 4dbcfa8). R1 went from 60 to 62.5 kohm and CSC from 42 to 40.4 fF (5.2 to 5.1 um a side), so I0 is about 4% lower at every corner, and delta at typ rose from 0.898 to 0.924 ns (pg_timing). By hand with signoff sim on the extracted core: tx_prbs gives 1.377 to 1.386 ns at typ, 1.480 to 1.533 ns at slow and 1.289 to 1.306 ns at fast, flip margins of at least 0.504, 0.378 and 0.518 ns, and tx_sym at ff_hot_high_split gives 1.201 to 1.261 ns over three samples. The output source copies I0, so the least pulse fell from 434 to 421 mV at typ and from 399 to 388 mV at slow, and the residual LO from 51.5 to 46.5 dB at typ. At slow the largest envelope at the start of a gap fell from 4.74 to 4.43% of the peak, but at ss_cold_low_split all three tx_sym samples now stop at the 5% gap floor (5.0, 5.6 and 5.5%), against two of three before (listed as gap_floor). Kept.

### Open points

These stay in signoff/pending, each with its figure. Each attempt at them is recorded here.

- slow_symmetry: the slow-corner symmetry under mismatch (item 6 above). With R1 and CSC of item 7, signoff sim tx_sym at slow with the same ten seeds gives 0.9483 to 0.9790 over nine samples, one under 0.95, and the tenth stops at the gap floor (5.1%). No change aimed at it has been tried yet. The second cut of qp_ps and qp_lobuf is aimed at it (section "qp_ps and qp_lobuf, second cut"). `make mc` at 391032d (doc/mismatch.md) gives 0.9941 least over seven of ten samples at slow and 0.9986 least over all ten at fast, and the other three slow samples stop at the gap floor (5.0, 5.1 and 5.7%), so the item stays open with gap_floor. The same record with MRN at 1 um (9456931) stopped at the gap floor in three samples too, so the duty did not move that count.
- gap_floor: the output envelope at the start of the gap was 5.2 and 5.5% of the peak in two of three tx_sym samples at ss_cold_low_split before item 7, and is 5.0, 5.6 and 5.5% in all three after it, above the 5% at which the architecture's width code stops, so that crossing gives no width and no correlation. pg_timing gives an IF tail of 5.89% there and 4.3 to 4.6% at the other ss crossings, so the tail of qp_pg's output stage at slow is where to look first. doc/crossings.md has the figures.
  - Cause, from pg_timing at ss_cold_low_split run by hand with PULSE, NBB, K1, GN and GK written out: when NBB stops the source, PULSE falls on its load alone for about 0.37 ns, until K1 has ramped down and GN turns the current-limited sink on, with the clamp GK 0.13 ns after it. At ss that passive fall is slowest, so PULSE reaches its 10% point just as the sink turns on and is still at about 2% when the gap starts 0.1 ns later.
  - Attempt 1 (not kept): MNCK, K1's starver, from 4 to 6 um and to 8 um, on scratch copies of the pg_timing deck. The IF tail at ss_cold_low_split fell from 5.89 to 2.65% (6 um) and 1.53% (8 um), but the sink also ends the pulse earlier at every corner: the IF width fell from 1.510 to 1.469 ns there, from 1.372 to 1.309 ns at typ and from 1.239 to 1.188 ns at ff_hot_high_split (6 um). The typical envelope would leave the plan's centre and ff_hot_high_split its band, and holding the width would take I0 about 5% lower, with the output source and the pulse amplitude, which copy I0. What is needed is a sink that starts on a level of PULSE rather than on a fixed delay, which is a change to the output stage for a later cut.
- crossing_width, met since item 7: at ff_hot_high_split the envelope was 1.182 to 1.229 ns over three mismatch samples, under the architecture's 1.2 ns floor; with R1 and CSC of item 7 make crossings gives 1.201 to 1.261 ns (doc/crossings.md), so the row was taken off signoff/pending.

## Real-number model

model/qp_tx_model.sv has one module for each block on a 5 ps step, and python/quoin_pulse/model.py fills in its parameters from the block benches in model/blocks at the corner being run (pg, lo, switch, da_dc and da_ac, about 40 s on one thread each, run side by side). The model, psd and logic_tb benches each run their own block benches, so no results pass between benches. Icarus runs the 127 x 64 pulse PRBS in about two minutes at a 5 ps step, so Verilator was not needed.

How each block is modelled:

| Block | Model | Parameters, and the bench they come from |
|---|---|---|
| qp_pg | PULSE replayed from a table of one clock period, started by each clock rise | pg: qp_pg into the extracted qp_core with its tank and port, sampled at 5 ps from the clock's 50% rise after 62.5 ns |
| qp_ps | OUT1 and OUT2 take LOP or LON by DRT after the flip delay, each state through its own delay | lo: flip delay, and the skew between the two states |
| qp_lobuf | the input squared about its own mean, the threshold setting the duty cycle, a first-order edge | lo: edge phases in each state, duty cycles, LOA's rise time |
| qp_mixer | four switches with a triode conductance beta (vgs - vt) and a soft knee, vt rising with the source; each RF node relaxes through its own capacitance; the gates are the buffer outputs coupled onto the replica bias | switch (conductance against gate and source), lo (gate bias and coupling, LO feedthrough with no IF), da_ac (the RF node capacitance) |
| qp_da | the DC transfer table of the pair against differential and common-mode gate voltage, behind the input coupling | da_dc (the table), da_ac (the coupling ratio and corner, and the gain at 4 GHz against the table's slope), lo (gain level and stretch of the table's axis on an IF staircase) |
| tank and port | a parallel RLC driven by the driver's differential current | da_ac: f0, Q and peak resistance fitted to the output impedance from 3 to 5 GHz |

The model builds in three steps. The closed-form parameters go first. A run of the model on the lo bench's own pattern then trims the buffer delays, the selector skew, the duty cycles and the flip to the bench's, and a search on the bench's IF staircase (2.5 ns steps of IFP from 150 ohm, replayed into the model) sets the switch slope and the driver's gain level and stretch. The model bench prints how far each is left from the bench, and tx_sym then compares the model with the extracted core.

Failures met while building it (by hand with signoff sim model at the three corners, on the extracted core):

1. The first cut took the driver's curve from DC alone, and the model's least pulse was 1.13 dB under the transistors' at slow (341.6 against 388.9 mV), 0.27 dB under at typ and 0.04 dB over at fast. At slow the model's RF difference was larger than the core's (0.643 against 0.546 V peak-to-peak, pg bench with the RF nodes written out), but its output smaller, so the driver was compressing too early. At DC the tail is a current source, while at 4 GHz CBOOT holds the tail node and the IF's common mode reaches it. Taking the table with the tail held instead overshot by 1.4 to 4.3 dB, so the driver's large-signal gain is now fitted on the IF staircase of the lo bench, driven by the real buffers and mixer.
2. The first staircase came from 1 kohm, as in mixer_pass, and IFP only reached 37 to 172 mV, under the pulse's own 0.35 V, so it fitted the small-signal range. It is driven from 150 ohm now and reaches 0.12 to 0.42 V.
3. The buffer model compared its input with the threshold once a step, which rounded every edge to 5 ps. The selector's 4 ps skew at typ then showed as one whole step in one state, and the model's correlation fell from 0.9998 to 0.988. The buffer now takes the share of the step spent above the threshold as its target, and its edges land within 0.3 ps of the bench's.
4. The pulse table was first taken after 37.5 ns, as pg_timing does, and the transmitter's PULSE was still rising then: its mean peak went from 0.341 V at 40 ns to 0.355 V at 55 ns (tx_sym at typ). The table is now taken after 62.5 ns, past the transmitter benches' 60 ns lead-in, which moved the model up by 0.17 to 0.18 dB at every corner.
5. qp_ps's state first followed DRT only on a change, so a model with DRT held high (the logic bench's reference) sent '0' pulses. The state is now a delayed copy of DRT.

With these, the model's least peak-to-peak on the tx_sym pattern is 0.38 dB under the extracted core at typ, 0.71 dB under at slow and 0.20 dB under at fast (signoff sim model, by hand, with the fixed 150 ps bridge), and 0.38, 0.80 and 0.20 dB under in `make test` at commit 3f409a6, where the routed logic delays raised the slow corner's transistor figure from 388.9 to 392.9 mV. It stays under at every corner, and what is left is mostly the mixer in pulse mode: the table already holds the sag that charging the RF nodes puts on PULSE, and the model's RF nodes charge through the switches once more.

## qp_logic through the stock flow

The flow (`make flow`) times the routed logic at the kit's slow Liberty corner (1.08 V, 125 C) and its fast one (1.32 V, -40 C), each in its own session, with a 5% derate either way and RC from the platform's one set of extraction rules. The phase flip sets a window for clk to drt at each corner, which the SDC derives from the flip margins of the benches before the flow existed.

1. The first run put clk to drt at 0.79 ns at slow (late, with the derate), against a window of 0.31 to 0.67 ns. The tree that the flow builds for eight registers has two buffer levels (0.32 ns), the register takes 0.31 ns and the output buffer 0.12 ns. The DRT register is now clocked from the clock pin's own net (flow/post_cts.tcl), and clk to drt is 0.378 to 0.422 ns at slow and 0.169 to 0.188 ns at fast.
2. The windows at slow (0.31 to 0.67 ns) and fast (up to 0.49 ns) overlap only from 0.31 to 0.49 ns, since the pulse moves with the corner, and no register lands there at both corners. One window cannot serve a session with both corners loaded, so flow/timing.tcl judges each corner alone with its own, and the flow's session carries only the tighter upper end.
3. The first run drove the clock port from a modelled sg13g2_buf_1, whose delay the benches' own clock buffer already stands for. The SDC gives the clock a 50 ps transition instead.
4. At 25% utilisation the core was too narrow for the stock grid's TopMetal straps (PDN-0185), so the core is filled to 10%.
5. The windows count the benches' kit buffers: sg13g2_buf_1 unloaded takes 55, 82 and 41 ps and sg13g2_buf_2 into 13 fF 79, 117 and 59 ps at typ, slow and fast (scratch ngspice runs of the kit's netlists). The same runs gave the flip-flop's clock to output at ss and 1.08 V as 0.29 ns at both -20 C and 125 C, so the Liberty's hot slow corner stands for the benches' cold one.
6. At fast the flip margins hardly moved from those of the 150 ps bridge (trail 0.611 to 0.610 ns, lead 0.518 to 0.513 ns), although drt now reaches the phase selector 34 ps earlier (0.246 against 0.280 ns after the clock in a short scratch run of the transmitter at fast). At slow a bridge 132 ps later moved them by 128 and 144 ps. The flip at the mixer gates seems to land on LO edges rather than follow drt one for one, so the windows carry an error of up to half an LO period (125 ps), and the LO phase against the clock was not swept. The least margins with the routed delays, 0.446 ns at slow and 0.513 ns at fast, stay above 0.3 ns even 125 ps closer.
