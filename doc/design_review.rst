Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand. A second review of
the plan followed (cases S1 to S4). Each fault below has its failing case, how
bad it is, the fix, and the test or run that covers it. Where that test is not
built yet, the fault is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A NOR with an inverter output gives a rectangle with 50 to 100 ps
       edges. Its -10 dB bandwidth is 1.48/W, which is 0.98 GHz for a 1.5 ns
       pulse at slow.
     - high
     - The qp_pg output stage limits its current, so the IF edges take
       0.4 to 0.5 ns and the pulse is quasi-Gaussian.
     - ``pg_timing`` prints rise_ns and fall_ns at every corner, and the
       rows bandwidth, band_low and band_high on ``psd`` at every corner
       (1.218 GHz least, 3.297 to 4.686 GHz, in ``make test`` at commit
       3f409a6).
   * - R2
     - Mixer gates biased at V_T with a coupling ratio of 0.85 top out at
       V_T + 0.46 V at 1.08 V, so the switches clip a 0.5 V IF at slow.
     - high
     - A diode-connected replica biases the gates 0.15 to 0.2 V above
       threshold, the coupling capacitor is at least ten times the gate node,
       and the IF peak is sized to pass at slow.
     - ``mixer_pass`` at slow with the driver's real input, and output_vpp
       at slow.
   * - R3
     - With IFN at ground both RF nodes carry half the IF pulse in common
       mode. A pair without a tail shifts its bias with the data history.
     - medium
     - qp_da has a tail current source, so the common mode moves only the
       tail node.
     - ``tx_prbs`` prints first_mv and last_mv, and row model_agreement on
       ``model``, whose driver is fitted on the real mixer's output (0.80 dB
       most, at slow, in ``make test`` at commit 3f409a6).
   * - R4
     - The NOR pulse is min(delta, T - delta), so a delta of 1.65 ns at
       400 MHz gives 0.85 ns.
     - high
     - delta stays within 0.75 to 1.1 ns at every crossing, and the shaped
       edges give the rest of the width.
     - Rows pg_delta, pg_delta_fast_low and pg_delta_slow_high on
       ``pg_timing``, and envelope_width at every corner.
   * - R5
     - A residual LO at 14% of the peak keeps the envelope from ever
       reaching its 10% points.
     - medium
     - The gap is taken from qp_pg's PULSE, 0.1 ns inside its 10% points,
       and the width code stops with a message above a 5% floor.
     - Measurement test with a 14% carrier floor, and residual_lo at every
       corner.
   * - R6
     - Bias nodes that carry the LO never stay within 2% of a final value.
     - medium
     - Each node is judged by its mean over each clock period, within 24 mV
       of its final mean, and a second run brings the LO in at 150 ns.
     - ``startup`` at every corner, both runs.
   * - R7
     - A 12 kohm LO pin bias behind 10 pF settles in 470 ns.
     - medium
     - The pin bias is at most 5 kohm Thevenin behind 2 pF.
     - ``startup`` lists both LO pins among its nodes.
   * - R8
     - At 500 MHz the flip has about 0.05 ns before the next pulse.
     - low
     - The pulse starts about 0.45 ns after the flip and the IF width is
       held to 1.2 to 1.7 ns.
     - ``tx_prbs`` prints flip_margin_ns at every corner at 400 MHz and at
       500 MHz at typical. Row flip_margin holds 0.3 ns at 400 MHz.
   * - R9
     - Swapping LOP and LON, or inverting DRT, turns every pulse over and
       no relative check sees it.
     - medium
     - A '1' connects LOP to OUT1, and errors also counts pulses whose
       phase selector output disagrees with the LO pins.
     - Measurement test of an inverted train (127 errors), the eight known
       DATA bits in ``tx_prbs`` and row data_function.
   * - R10
     - A resistor-referenced tail falls to about 65% at slow, taking the
       output down to about 300 mV.
     - medium
     - The tail comes from a reference that holds its current within 20%,
       with a start-up device.
     - Row da_tail on ``da_tail`` at every corner, ``da_ramp`` and
       ``startup``.

Second review of the plan
-------------------------

These cases came from a second reading of the plan against the specification,
before the first cut had been simulated. Each was checked on the first cut with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's terms for delta (current +-30% from process and
       temperature, transition time +-10% from supply) cancel at the locked
       corners but add at ff, 85 C, 1.08 V (0.62 ns) and at ss, -20 C,
       1.32 V (1.29 ns, past the half period).
     - high
     - A starving current proportional to VDD over-corrected in simulation,
       so qp_pg takes a current that does not depend on the supply,
       (VGS - VCTRL)/R with part of I0 added. delta is 0.80 ns and 0.96 ns
       at the two crossings.
     - Rows pg_delta_fast_low and pg_delta_slow_high on ``pg_timing``.
   * - S2
     - A self-biased reference stuck at zero current passes settle_ns,
       since each node is compared with its own final mean, and a 20 ns
       ramp can kick the reference on where a slow real supply does not.
     - high
     - Each start-up run must end with pulses of at least 300 mV and the
       right polarity, and the driver reference is ramped over 10 us
       against a normal start.
     - Rows startup_pulses, startup_polarity and reference_ramp. The
       planted fault startup_gate_label disables the start-up device and
       fails reference_ramp at slow.
   * - S3
     - The bridge delays of the logic in the transistor benches do not
       follow the corner, while a routed register, clock tree and buffers
       do, so a late real flip can land inside the pulse with tx_prbs
       still clean.
     - medium
     - flip_margin_ns must be at least 0.3 ns at every corner. The flow's
       SDC holds clk to drt within each corner's flip window (0.31 to
       0.67 ns at slow, at most 0.49 ns at fast), and each corner is timed
       alone. The DRT register is clocked from the clock pin ahead of the
       tree, whose two buffer levels took 0.32 ns at slow and put clk to
       drt at 0.79 ns in the first run. The bridge of the transistor benches takes the routed clock
       to register output delay at each corner (0.282, 0.177 and 0.116 ns at
       slow, typ and fast), chosen by the kit's corner section.
     - Row flip_margin on ``tx_prbs`` with the routed delays: 0.503, 0.446
       and 0.513 ns least at typ, slow and fast in ``make test`` at commit
       3f409a6 (0.446 and 0.513 ns at slow and fast in signoff sim at
       faa71e6 before it), rows flow_setup and flow_hold on ``flow``, whose
       slack counts the window (0.248 and 0.068 ns in the same run), and
       the flow bench, which fails when the committed delays differ from
       its run.
   * - S4
     - Only the leaves would be checked for DRC and LVS, so a missing or
       shorted connection, or an unmatched coupling, between blocks in the
       drawn core would pass every row.
     - high
     - The whole core needs its own analog configuration with DRC, LVS
       and an extraction that holds the wiring between blocks, used by the
       transmitter benches.
     - ``signoff/qp_core.toml`` checks qp_core and its four leaves (DRC,
       LVS, extraction, rows core_function and core_residual_lo), and the
       transmitter benches simulate the extracted qp_core. The planted
       fault rf_cross_via drops a via of an RF net between blocks and is
       caught by LVS.

Found while integrating
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The output envelope lags PULSE by about 70 ps through the mixer,
       driver and tank. With an ideal trapezoidal IF and a sharp bottom the
       envelope is still 7.6% of its peak 0.1 ns after PULSE's 10% fall, so
       a gap taken straight from PULSE rests on the pulse tail and the 5%
       floor check fires on a clean transmitter.
     - medium
     - The gap is moved by the lag from PULSE to the envelope, measured at
       the 50% points of every frame, where a residual floor hardly moves
       them. tx_prbs prints the lag as lag_ns.
     - Measurement test test_gap_follows_the_output_lag, which also keeps
       the 14% floor failing.
   * - R12
     - Every phase flip makes one clock period of LOA or LOB carry half an
       LO cycle more or less, which moves the per-period mean of the
       AC-coupled LO nodes by about 60 mV for a few nanoseconds. Under PRBS
       data the mixer gates never stay within 24 mV of their final mean.
     - medium
     - The start-up runs hold DATA at '1' with MODE low, so only the flip
       at the end of reset moves the LO nodes.
     - ``startup``, both runs.
   * - R13
     - The mixer's switched RF nodes load IFP like about 1 kohm, not the
       1.5 kohm estimated for the first qp_pg, so the IF peak was 263 mV and
       the output 240 mV peak-to-peak.
     - high
     - pg_timing now loads qp_pg with the real LO path, mixer and driver,
       and the output stage was sized against it (about 0.55 mA source and a
       current-limited sink with a late clamp).
     - ``pg_timing`` prints out_vpp_mv; output_vpp in ``tx_prbs``.
   * - R14
     - A phase flip kicks the two LO pin biases apart, and the LO buffer's
       self-bias (8 ns) carried the step into the next pulse. At slow the
       pulse after a flip was up to 24% smaller, and output_vpp read
       289 mV.
     - high
     - The buffer's feedback resistor is 5.2 kohm, for a 1.4 ns time
       constant. The least pulse of a short slow run rose from 301 mV to
       366 mV.
     - output_vpp at slow in ``tx_prbs``, where the PRBS gives every
       history of flips.

Review of the first cut
-----------------------

The first cut changed the plan inside two blocks: the driver's cascode gate is
bootstrapped from the tail node, and qp_pg's starving current is
(VGS - VCTRL)/R by current subtraction instead of one degenerated nFET. Both
changes were reviewed the same way, by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The bootstrap gave the driver -1 to -2 mS of common-mode output
       conductance per side at the 4.2 to 4.6 GHz common-mode resonance,
       against about +2 mS of coil loss. A common-mode kick rang for up to
       18 ns at ff and -20 C, and 200 fF more on the tail node made it
       oscillate at 4.5 GHz.
     - high
     - CBOOT reaches the cascode gate through RSB (about 320 ohm). The net
       damping is now 3.2 to 3.9 mS and the decay 0.5 to 0.6 ns, also with
       300 fF more on the tail node (scratch runs).
     - Rows driver_cm_damping, driver_cm_decay and driver_cm_decay_cold on
       ``da_cm``.
   * - D2
     - The tail fell to 6.0 mA (75%) at ff, 85 C, 1.32 V with wcs
       resistors, with 97% steering, since Vgs/R pairs a low Vgs with a
       high R.
     - low
     - The nominal tail was raised to 8.56 mA, so the weakest crossing gives
       6.58 mA. In the third cut the tail runs at 9.6 mA with 18 um input
       capacitors, and the worst crossing steers 89.1% (ff, -20 C, 1.32 V,
       wcs, extracted qp_da).
     - Rows tail_current and driver_steering at the locked corners, and
       ``make crossings`` (doc/crossings.md).
   * - D3
     - At ss, -20 C, 1.08 V, MPG had 99 mV of Vsd against a 187 mV Vdsat,
       the pair 23 mV and the tail 30 mV above saturation, and at ss, 85 C,
       1.08 V with bcs the tail sat 54 mV in triode and the reference loop
       gain fell to 2.2 dB.
     - low
     - MNG was widened, the reference current halved, the mirror and tail
       made wider and RX smaller. In the third cut the pair is 115u/0.15u
       and the tail 3600u/0.5u, which lower the pair's gate bias, and every
       device of the bias path is saturated at every crossing (9.6 mV least,
       MPG at ss, 85 C, 1.08 V, bcs, extracted qp_da).
     - Row driver_saturation (least vds - vdsat from ``da_tail``) at the
       locked corners, and ``make crossings``.
   * - P1
     - delta leaves 0.75 to 1.1 ns where process and rppd corners add:
       1.159 ns at ff, 85 C, 1.32 V, wcs, 1.12 ns at fs, -20 C, 1.08 V,
       wcs and 0.703 ns at sf, -20 C, 1.32 V, bcs. The starving current
       moves -24% to +31% over these crossings.
     - high
     - The third cut of qp_pg takes its current from VCTRL through R1 in
       parallel with a cap_cmim switched at the clock, each carrying half.
       The rppd and cap_cmim corners move in opposite directions in
       conductance, so the current holds within 1% over the passive
       corners, and nothing follows the threshold. delta is 0.83 to
       0.99 ns at every crossing run, supply ends included.
     - Rows pg_delta, pg_delta_fast_low and pg_delta_slow_high, and
       ``make crossings`` (doc/crossings.md), which also runs rppd and
       cap_cmim at opposite corners.
   * - P2
     - The current subtraction multiplies mismatch by about three. In 200
       samples the starving current had a 6.1% sigma, and 2 of 12 samples
       of pg_timing at slow gave delta above 1.1 ns.
     - medium
     - The third cut subtracts nothing. 30 fixed-seed samples at typ give
       0.879 to 0.960 ns (sigma 19 ps) in the signoff run.
     - Row pg_delta_mismatch on ``pg_mismatch``, 30 samples.
   * - P3
     - VCTRL sinks about 14 uA and a higher VCTRL lengthens delta, which the
       interface did not say.
     - low
     - The pin table in the datasheet gives the sink current, the source
       resistance that it allows and the direction. The third cut takes
       about 3 uA.
     - Documentation.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as built, and the plan was revised for a centred pulse
and a drawn core. A reviewer who had no part in the revision then worked cases
between the parts, from schematic to extracted layout and against the budgets.
Figures named "signoff run" come from the run of ``make test`` that the README
names; figures of crossings come from ``make crossings`` (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The envelope sat at 1.223 ns at typical, 0.12 ns above the 1.1 ns
       floor, and the typical frames' -10 dB band already reached down to
       3.21 GHz. qp_pg gave a 0.98 ns PULSE at sf, -20 C, 1.32 V, bcs.
     - high
     - The third cut of qp_pg lengthens the pulse with a later sink and a
       held source, and its reference no longer follows the rppd corner or
       the threshold. With R1 and CSC set on the extracted core, the
       signoff run gives 1.377 to 1.386 ns at typ.
     - Row envelope_width at the three corners, the envelope widths of
       tx_sym at the worst crossings, and the rows bandwidth and band_low on
       ``psd`` at every corner (lower edge 3.297 GHz least).
   * - V2
     - The driver's reference loop had oscillated and its margin was taken
       only on a flat scratch copy, so a later change would pass CI unseen.
     - medium
     - ``ref_loop`` takes the return ratio of the whole transadmittance
       from B to E with test currents on the netlisted qp_da, nothing cut.
       A loop broken in a scratch copy gave the same margin within 1
       degree, and with CCOMP shrunk to 6 fF the bench reads -58 to -75
       degrees.
     - Row ref_stability (at least 60 degrees) at the three corners, on the
       extracted qp_da, and at every crossing.
   * - V3
     - Only the driver's reference was ramped over 10 us. qp_pg's has a
       switched start-up, and an always-on trickle had once left it off
       after 60 ns at ss.
     - medium
     - ``pg_ramp`` ramps qp_pg's supply over 10 us against a normal start.
       Removing the start-up device alone does not leave the third cut's
       reference at zero, since it starts from leakage; a scratch copy
       with the device removed and 1 Mohm from NG to ground reads below
       0.001 at typ and slow, and still starts at fast.
     - Row pg_reference_ramp (at least 0.9) at the three corners, and
       ``make crossings``.
   * - V4
     - Block decks carried absolute kit paths with typical sections, so a
       deck run by hand simulated typical at any corner.
     - low
     - The block decks carry no model lines; signoff supplies the corner's
       models. The mismatch decks name the mismatch section through
       $PDK_ROOT, which signoff reads to draw samples.
     - Every signoff run.
   * - V5
     - The leaf schematics join their devices by net labels alone, so the
       signal paths cannot be read from the drawing.
     - low
     - qp_ps, qp_lobuf, qp_mixer and qp_da are redrawn with wires along
       their signal paths. The mixer's four switches form a ring, the
       driver's pair sits above its tail with the cascodes above it, and
       each transmission gate of the phase selector is an nFET and a pFET
       joined at both ends. Labels remain on supplies, bias nets and ports,
       and on the select lines S and SB, since wiring them to all eight
       gates would cross the LO and output wires. Every leaf netlists to
       the same devices on the same nets as before. qp_pg is still joined
       by labels.
     - LVS of qp_core and its four leaves in ``signoff/qp_core.toml``:
       match, SIGNOFF PASS in ``make test`` at commit 3f409a6, with the
       redrawn leaves' netlists compared device by device with the old
       ones (same devices on the same nets).
   * - W1
     - Magic extracts one device per finger, so the first cut's core would
       have grown from 50 instances to about 370 and tx_prbs at fast to
       about 30 minutes.
     - high
     - qp_da went from 308 MOS fingers to 63, and the drawn core has 135
       fingers with 10 dummies. The transmitter benches simulate a
       finger-merged extraction (``make merged``): fingers of one width on
       the same nets become one instance with m, which keeps every wiring
       capacitor and gives 54 MOS instances for the core. Merging with ng
       instead was tried and dropped, since the kit's model gives an
       ng-finger device the fringe capacitance of one finger, and
       da_tail's swing rose from 465 to 518 mV against Magic's netlist.
     - tx_prbs CPU time on the merged extraction, in the README.
   * - W2
     - A wider pulse closes the phase-flip window, since the margins before
       and after the flip and the IF width add up to the period. Scaled from
       the first cut, a 1.45 ns typical width gave 0.21 ns after the flip
       at slow and about 1.82 ns at fs, -20 C, 1.08 V, wcs.
     - high
     - qp_pg's reference holds delta within 0.83 to 0.99 ns over every
       crossing and the pulse stays centred about the flip. tx_prbs prints
       flip_trail_ns and flip_lead_ns for every flip. At the three worst
       crossings tx_sym gives envelopes from 1.201 ns (ff_hot_high_split)
       to 1.486 ns (ss_hot_low_bcs) with both margins at least 0.44 ns.
       The fix is partly wrong by that run: all three samples at
       ss_cold_low_split gave no width, since the envelope at the start of
       the gap was 5.0 to 5.6% of the peak (pending gap_floor).
     - Rows envelope_width and flip_margin at the three corners, and
       ``make crossings``.
   * - W3
     - Once drawn, the leaves would be simulated in their own benches with
       no wiring, and a common-mode ring cancels in every differential
       figure.
     - high
     - Each leaf is its own layout cell and is listed with its layout, so
       the block benches simulate the extracted leaves and the transmitter
       benches the extracted core. tx_prbs prints the output common mode's
       peak-to-peak in the gaps.
     - Rows driver_cm_damping and driver_cm_decay on the extracted qp_da,
       and row output_cm_gap (at most 25 mV) on ``tx_prbs``.
   * - W4
     - A mirror image keeps (c(LOA,RFP) - c(LOA,RFN))(LOA - LOB) on the
       output; about 30 fF of imbalance fails the 20 dB row.
     - medium
     - RFP and RFN cross once between the mixer and the driver, with half
       of each on either side of the axis and VSS shields beside them. The
       extraction lists no capacitor between LOA or LOB and RFP, RFN, OUTP
       or OUTN; the only path left is the mixer's own gate overlap, 0.09 fF
       at most.
     - Row residual_lo on the extracted core, and row core_residual_lo (at
       least 35 dB) on ``core_pulse`` in ``signoff/qp_core.toml``.
   * - W5
     - The benches probe nets inside the leaves, which a flat extraction
       renames, and under a layout fault only nets labelled in the top
       cell remain, so a planted open would stop a bench on a missing
       vector.
     - medium
     - Every probed net is labelled on metal in qp_core's top cell with the
       name that the matched extraction gives it (xps_vm, xda_s and so
       on), and the benches probe those names. The planted layout fault
       (rf_cross_via) is caught by LVS. da_tail finds the driver's devices
       by the nets on their terminals, since an extraction renumbers them.
     - The fault's run in ``signoff/qp_core.toml``.

Review of the drawn core and the plan for the product's pulse
-------------------------------------------------------------

The drawn core was read as built, from its netlists, layout and a clean clone's
CI run at typical, slow and fast, and the plan was revised for the pulse that
the IP will ship. A reviewer who had no part in the revision hunted faults
between the parts. X1 and Y1 are closed by the second cut of qp_ps and
qp_lobuf. Y4's fix is in place, but CI still takes 38.6 minutes, so it stays
listed in ``signoff/pending``. The others are open and are taken up with the
reshaped output stage of qp_pg; each is listed there too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At slow the pulse right after a phase flip differed between the
       symbols ('1' 413 to 420 mV, '0' 393 to 400 mV, 395 to 398 mV when
       steady), and the least correlation over the PRBS period was 0.951
       without mismatch.
     - high
     - The LO buffers are DC-coupled and biased through the LO pins from a
       self-biased replica of their first stage in qp_ps, the select lines
       both come from inverters, and the pin bias is 1.1 kohm. A '1' still
       connects LOP to OUT1. Design notes, "qp_ps and qp_lobuf, second cut".
     - ``tx_prbs`` and ``tx_flip`` print the correlation and the step of the
       pulse after a flip for each direction and for the first flip after
       reset, with rows at every corner (at least 0.99, within 0.2 dB), and
       ``make mc`` records ten mismatch samples at typ, slow and fast
       (doc/mismatch.md). In ``make test`` at 9bec97a tx_prbs gives 0.9960
       least at slow with every step within 0.11 dB.
   * - Y1
     - The post-flip error came from the selector's switchover, not from
       the pin charge: over the pulse after every 0-to-1 flip LOA and LOB
       added up to 76 to 78% duty against 89.5% when steady.
     - high
     - Shown first on a copy of ``tx_flip`` at slow with S, SB, OUT1, OUT2,
       the pins and the buffer gates written out: S rose in 163 ps through
       the always-on gate while SB fell in 59 ps, OUT1 followed neither pin
       for about 150 ps, and the buffers' 1.4 ns self-bias carried that
       into the next pulse. The fix removes both the slow select edge and
       the bias that remembered it.
     - The post-flip rows for each direction on ``tx_prbs`` and
       ``tx_flip`` at every corner, and on ``tx_flip`` at slow with the LO
       62.5 ps later.
   * - Y4
     - CI's time was not budgeted, and two more runs of ``tx_prbs`` at slow
       for the LO phase would have cost about 1,100 CPU seconds.
     - medium
     - The flip cases and the LO a quarter cycle later are judged on
       ``tx_flip``, a deck of ``tx_sym``'s length. An LO half a cycle later
       only swaps LOP and LON. ``make corners`` runs ``tx_prbs`` at slow and
       fast with the LO a quarter, a half and three quarters of a cycle
       later, outside CI (doc/lo_phase.md).
     - CI's wall time and each bench's CPU time: ``make test`` at 9bec97a
       took 38.6 minutes and 217 CPU minutes, over the 30 that CI aims at,
       with tx_flip's four runs at 634 s of analysis time (design notes,
       "qp_ps and qp_lobuf, second cut").
   * - X2
     - The envelope is a rounded trapezoid, so the long-PRBS spectrum has
       sidelobes 1.2 to 1.5 GHz either side of the carrier, the band from
       0.96 to 1.61 GHz lies 29.6 to 32.1 dB down, and with its peak on the
       FCC indoor limit the spectrum misses the mask by 1.6 to 4.3 dB.
     - high
     - Open. qp_pg's output stage gets a ramp current that rises and falls,
       so the edge slope is smooth and the top has no flat.
     - Open: ``psd`` rows for the low band (34 dB) and the FCC margin.
   * - X3
     - At slow every pulse ends with the envelope at 4.2 to 4.5% of the
       peak at the start of the gap, and the crossing ss, -20 C, 1.08 V
       with split passives goes over the width code's 5%.
     - high
     - Open. A sink started by PULSE's own level, with the reshaped stage.
     - Open: gap floor rows (at most 3%) on ``tx_prbs`` and ``tx_flip``,
       and ``make crossings``.
   * - X4
     - doc/crossings.md was made with a fixed 150 ps bridge, before the
       benches took the routed clock-to-output delay, so its flip margins
       at the slow crossings are up to 0.13 ns too generous.
     - low
     - Open. ``make crossings`` is rerun on the circuits that land with the
       reshaped stage.
     - Open: doc/crossings.md.
   * - Y2
     - An RC pole after the ramps long enough for a 34 dB low band (about
       110 ps at typical) leaves PULSE at 3.4 to 5.1% of its peak 0.1 ns
       after its 10% fall.
     - high
     - Open. The shape comes from the ramp current, and any pole stays
       under 60 ps at wcs.
     - Open: gap floor rows and the ``psd`` rows.
   * - Y3
     - For a smooth pulse the lower band edge is near 4 - 1.0/W GHz, so the
       1.2 ns floor of today's width window puts it at 3.16 GHz, and psd
       never runs at the narrowest crossing.
     - medium
     - Open. A width window of 1.30 to 1.65 ns at every corner and
       crossing, centred near 1.45 ns at typical.
     - Open: width rows on ``tx_prbs`` and ``psd`` at the narrowest
       crossing.
   * - Y5
     - I0 sets both delta and the amplitude, and the driver's peak
       steering is judged only on da_tail's fixed drive (89.07% at ff,
       -20 C, 1.32 V, wcs).
     - medium
     - Open. Recentre with the slow branch's capacitance or the starver
       ratio, and judge the steering with the real IF.
     - Open: a steering row on ``tx_prbs``.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The datasheet gave VCTRL the second cut's sense, the LO as 0 dBm into
       a 50 ohm pin, no coupling capacitor or clock-start condition, and each
       pulse inside its clock period.
     - medium
     - Pin table and operating conditions corrected.
     - Documentation.
