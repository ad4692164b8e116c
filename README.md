# quoin-pulse

quoin-pulse is a BPSK impulse-radio UWB transmitter for the 3.1 to 5 GHz band, on IHP SG13G2 with sg13_lv devices at 1.2 V. It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into the 100 ohm differential antenna port of a short-range radio. The data never touches the pulse path. It selects the phase of the external differential 4 GHz LO in a phase selector ahead of a passive four-nFET ring mixer, so a '1' and a '0' share one single-ended pulse and differ only in the LO phase that the mixer gates see.

This is the third cut with the core drawn: every block is on transistors, the core (phase selector, both LO buffers, mixer and driver) is drawn in Magic on the kit's device generators, and the transmitter benches simulate its extraction. The logic goes through the kit's stock OpenROAD flow, and the transmitter benches take its routed clock-to-output delay at each corner. The real-number model and its spectrum are still to come (see Status).

## Block diagram

```
CLK ───┬───────────► qp_pg ──── PULSE ────────────► IFP ┐
       │               ▲ VCTRL                 VSS ─► IFN │
       │                                                  qp_mixer ─ RFP, RFN ─► qp_da ─ OUTP, OUTN ─► 100 Ω port
       └─► qp_logic ─ DRT ─► qp_ps ─ OUT1 ─► qp_lobuf ─ LOA ─►│                      │
DATA, MODE, RST_N ─┘           ▲   └─ OUT2 ─► qp_lobuf ─ LOB ─►┘          1.5 nH tank inductors, Q = 10
                           LOP, LON
```

| Block | What it is |
|---|---|
| qp_pg | A front delay of two starved ramps, a slow branch of one constant-current ramp whose NAND with the fast edge makes the pulse, and a current-limited output stage with a held source and a delayed sink that shapes the quasi-Gaussian PULSE. The ramp current is I0 = VCTRL times the conductance of a 62.5 kohm rppd in parallel with 40.4 fF of cap_cmim switched at the clock, so delta holds over the passive corners and the supply. Not drawn; simulated from its schematic. |
| qp_ps | Four transmission gates and a complementary driver whose true side passes an always-on gate, with the LO pins biased at VDD/2 through 4.4 kohm. Drawn, gates in mirrored pairs. |
| qp_lobuf | cap_cmim coupling, an inverter self-biased through an rppd, and two tapered inverters. Two instances, drawn mirrored about the core's axis. |
| qp_mixer | Four nFET switches in a ring, their gates AC-coupled and biased from a diode-connected replica about 0.17 V above threshold. Drawn, the quad common-centroid. |
| qp_da | AC-coupled nFET pair with cascodes and a 9.6 mA tail (typ) from a self-biased Vgs/R reference with start-up, the cascode gate bootstrapped from the tail node, R1 = 116 ohm across the outputs and the tank capacitors. 63 MOS fingers; drawn with the pair and cascodes interdigitated with dummies and the tail on the axis. |
| qp_core | The drawn core, hand-written in spice/qp_core.spice: qp_ps, two qp_lobuf, qp_mixer with IFN on VSS, and qp_da. 456 x 240.5 um, 135 MOS fingers of which 10 are dummies. RFP and RFN cross once between the mixer and the driver with VSS shields, so each sees LOA and LOB alike. |
| qp_logic | The DRT register on the rising clock edge, the PRBS-7 self-test source and the mode select, in SystemVerilog. |

![The drawn core, qp_core, from its GDS](doc/plots/core_layout.png)

The layout plot is drawn from build/layout/qp_core.gds by layout/plot_layout.py (KLayout's Python module), which `make layout` runs.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 400 MHz square, 0 to VDD |
| RST_N | in | low resets the logic: DRT low, PRBS loaded with all ones |
| DATA | in | the bit sent in MODE = 0; it may change on the falling clock edge |
| MODE | in | 0 sends DATA, 1 sends the internal PRBS-7 (x^7 + x^6 + 1), which advances only while MODE is high |
| LOP, LON | in | 4 GHz differential LO, 0 dBm into 50 ohm each side, AC-coupled; biased inside at VDD/2 |
| VCTRL | in | 0.3 V, the same at every corner, from at most 1 kohm. It sinks about 3 uA with the clock running (1.4 uA with it stopped), and a higher VCTRL lengthens the pulse. The width needs a running clock: the switched capacitor that sets half of qp_pg's ramp current carries nothing without it, and at 500 MHz it carries 25% more, so the envelope narrows to 1.25 ns at typ |
| OUTP, OUTN | out | to 1.5 nH tank inductors at VDD and the AC-coupled 100 ohm differential port |

A '1' connects LOP to OUT1 and LON to OUT2 in the phase selector. Bit k is launched on clock rise k and its pulse follows in the same period.

## Results

Every figure below is from one run of `make test` on 2026-12-22 at commit d7f8249 (`signoff run` of signoff/qp_core.toml and signoff/quoin_pulse.toml), unless a line names another run. Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives.

The view column says what was simulated. "Extracted" means the finger-merged Magic extraction of the drawn core with its wiring capacitance (qp_core, in the transmitter benches) or of the drawn leaf (in the block benches); qp_pg and the logic's buffers are simulated from their schematics in every bench, since they are not drawn. The run's cells.spice of each bench says "qp_core, extracted by the project". The specification holds output_vpp, correlation, residual_lo and s11 to the extracted core, and they are judged on it.

| Row | Limit | typ | slow | fast | View | Bench |
|---|---|---|---|---|---|---|
| function_typ, function: wrong or missing pulses in one PRBS-7 period | 0 | 0 | 0 | 0 | extracted core | tx_prbs |
| output_vpp: least differential peak-to-peak | at least 300 mV | 421 mV | 388 mV | 414 mV | extracted core | tx_prbs |
| envelope_width: 10%-10% width of every pulse | 1.1 to 1.8 ns | 1.377 to 1.386 ns | 1.480 to 1.533 ns | 1.289 to 1.306 ns | extracted core | tx_prbs |
| flip_margin (project row): before and after each flip, least | at least 0.3 ns | 0.557, 0.504 ns | 0.378, 0.590 ns | 0.611, 0.518 ns | extracted core | tx_prbs |
| residual_lo: pulse peak over residual LO in the gap | at least 20 dB | 46.5 dB | 40.2 dB | 48.3 dB | extracted core | tx_prbs |
| power at 400 MHz, PRBS-7 | at most 20 mW | 14.6 mW | (12.8 mW) | (16.6 mW) | extracted core | tx_prbs |
| correlation, ten mismatch samples | at least 0.95 | 0.99912 least | | | extracted core | tx_sym |
| s11, 3.5 to 4.5 GHz | at most -10 dB | -14.95 dB | -13.99 dB | -13.42 dB | extracted core | tx_s11 |
| lobuf_stability: phase margin | at least 60 deg | 110.3 deg | 102.7 deg | 94.1 deg | extracted qp_lobuf | lobuf_loop |
| startup: settling after the supply ramp, LO at once and LO late | at most 200 ns | 72, 155 ns | 70, 157 ns | 85, 150 ns | extracted core | startup |
| prf500_function, prf500_vpp (stretch) | 0, at least 300 mV | 0, 458 mV | | | extracted core | tx_prbs at prf_mhz=500 |
| bandwidth, band_low, band_high, model_agreement, logic and flow rows | | not measured: not built yet | | | | |

The power limit is set at typ only; the slow and fast figures are printed for reference. At 500 MHz the envelope is 1.249 to 1.254 ns and the flip margins 0.304 and 0.393 ns at typ.

The same run judges the project's own rows, all met: qp_pg delta 0.924 / 0.900 / 0.919 ns at typ / slow / fast, 0.878 ns at fast with 1.08 V and 0.929 ns at slow with 1.32 V, and 0.879 to 0.960 ns (sigma 19 ps) over 30 fixed-seed mismatch samples at typ (0.75 to 1.1), qp_pg's and the driver's references after a 10 us supply ramp equal to a normal start, driver tail current 9.47 mA least (at least 6.4), reference loop 78.7 degrees least (at least 60), steering 78.4% most (at most 90), 31.4 mV least saturation margin, the last pulses of each start-up run 398 mV least with the right polarity, driver common-mode damping 5.98 mS least and decay 0.37 ns most, mixer switch overdrive 406 mV least, and the output common mode in the gaps 21.0 mV most (at most 25).

signoff/qp_core.toml, in the same run: SIGNOFF PASS. The core and its four leaves are DRC clean in the kit's deck and match in LVS, core_pulse on the extracted core gives no wrong pulses and a residual LO of 38.9 dB least (at least 35, project row), and the planted layout fault is caught by LVS.

Figures beside them on the schematics. Before the core was drawn, the third cut of qp_pg with the leaves' schematics and estimated wire loads gave (signoff sim by hand; design notes, "qp_pg, third cut"): output_vpp 455 / 397 / 469 mV, envelope 1.363 to 1.367 / 1.493 to 1.540 / 1.270 to 1.281 ns, residual LO 50.6 / 42.1 / 51.7 dB, power 13.55 mW at typ and correlation 0.9975 least at typ. Those runs had R1 = 60 kohm and CSC = 42 fF; on the extracted core that qp_pg gave 1.345 to 1.350 ns at typ, and R1 and CSC were changed to centre it (design notes, "Integration of the drawn core", item 7).

CPU time of tx_prbs on the extracted core, ngspice's total analysis time on one thread in the same run: 712 s at typ, 527 s at slow, 731 s at fast and 548 s at typ with a 500 MHz clock. The whole `make test` took about 18 minutes of wall time on 8 cores.

The crossings of the specification's ranges that CI does not run are in doc/crossings.md (`make crossings` at commit 57a3714, whose circuits are those of d7f8249). Every block row is met at all thirteen; tx_sym at the three worst gives envelopes of 1.201 to 1.261 ns at ff, 85 C, 1.32 V with bcs resistors and wcs capacitors and 1.408 to 1.486 ns at ss, 85 C, 1.08 V, bcs, with both flip margins at least 0.44 ns, while at ss, -20 C, 1.08 V with wcs resistors and bcs capacitors all three samples stop at the gap floor (pending gap_floor).

![One frame of a '1' and a '0' at the output, with their envelopes, and PULSE](doc/plots/pulses_typ.png)

The plot is made by `make plots` (python/quoin_pulse/plots.py) from the typical tx_prbs run of the same `make test`.

## Using it

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock flow under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

    make typ     # the whole transmitter at 1.2 V and 27 C, one PRBS-7 period
    make test    # the test command: the measurement tests, then signoff run on each configuration

`make all` netlists the schematics, compiles the logic, draws the core's GDS with Magic (layout/core.tcl and one script per cell) and writes the finger-merged extraction that the benches simulate (`make merged`). `make corners` runs tx_prbs at typical, slow and fast, and `make mc` runs tx_sym on ten fixed-seed mismatch samples. `make layout` draws, checks and extracts the core (signoff/qp_core.toml: DRC, LVS, extraction, core_pulse and the planted layout fault), reruns tx_prbs, tx_s11 and tx_sym at typ on the extraction, and redraws doc/plots/core_layout.png. `make crossings` runs each block's shortest bench once at the thirteen crossings of the specification's ranges that CI does not run (benches/crossings.toml), then tx_sym with three mismatch samples at the three worst, and writes doc/crossings.md; it runs outside CI. `make flow` runs qp_logic through the stock OpenROAD flow in build/flow (flow/run.sh), times each corner alone and rewrites the bridge delays that the transmitter benches take from it (spice/qp_logic_delays.spice); the flow bench in signoff runs the same script and fails when the committed delays differ from its run. `make model` and `make psd` stop with a message, since those parts are not built yet. CI (`.ci/run`) installs what it needs, builds the netlists, the logic and the layout from source and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaves and their symbols |
| spice | qp_core, the drawn core's netlist, and qp_tx, the transmitter top level |
| layout | Magic Tcl scripts of the four drawn leaves and qp_core, the EXTBlock step for the resistors, and the layout plot |
| rtl | qp_logic, the vector wrapper that d_cosim loads, and the reset test |
| flow | the OpenROAD configuration, SDC and hooks of qp_logic, the flow script and the generator of the bridge delays |
| benches | ngspice decks, the crossing list, da_tail.sh and startup.sh, which run their decks, and logic_reset.sh, which runs the reset test in Icarus |
| python/quoin_pulse | measurement code, the finger merge and the crossing record, with tests in python/tests |
| signoff | the two configurations (quoin_pulse.toml for the transmitter, qp_core.toml for the drawn core), the copied limits and the pending list |
| tests/faults | planted faults: one in the driver's start-up (schematic and layout), one in the core's layout, one in the logic's reset |
| doc | design review, design notes, crossings (generated by `make crossings`), plots |

## Status

SIGNOFF OPEN for quoin_pulse: every row that the transistor benches judge is met at all three corners, on the extracted core where the specification asks for it, and SIGNOFF PASS for qp_core. What is open is listed in signoff/pending, which CI prints:

- not built yet: the real-number model and its spectrum (bandwidth, band_low, band_high, model_agreement), the logic bench, and the planted fault for the model;
- open cases outside CI's runs: the symmetry of the two symbols at slow under mismatch (slow_symmetry, 0.9483 least over nine of ten samples by hand), the envelope at the start of the gap at ss, -20 C, 1.08 V with the passives split (gap_floor, 5.0 to 5.6% of the peak, above the 5% the width code needs), and the schematics drawn with wires (schematic_wires, review case V5).

The design review is in doc/design_review.rst, and each design failure met, with its cause and fix, in doc/design_notes.md.
