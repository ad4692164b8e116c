# quoin-pulse

quoin-pulse is a BPSK impulse-radio UWB transmitter for the 3.1 to 5 GHz band, on IHP SG13G2 with sg13_lv devices at 1.2 V. It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into the 100 ohm differential antenna port of a short-range radio. The data never touches the pulse path. It selects the phase of the external differential 4 GHz LO in a phase selector ahead of a passive four-nFET ring mixer, so a '1' and a '0' share one single-ended pulse and differ only in the LO phase that the mixer gates see.

Every block is on transistors, and the core (phase selector, both LO buffers, mixer and driver) is drawn in Magic on the kit's device generators, so the transmitter benches simulate its extraction. A real-number SystemVerilog model, built at each corner from the blocks' own benches, gives the long PRBS spectrum and carries the logic's self-checking bench. The logic goes through the kit's stock OpenROAD flow, and the transmitter benches take its routed clock-to-output delay at each corner. The datasheet, doc/datasheet.md, has the pins, the operating conditions and every result with the run that made it.

## Blocks

The block diagram, pins and operating conditions are in doc/datasheet.md.

| Block | What it is |
|---|---|
| qp_pg | A front delay of two starved ramps, a slow branch of one constant-current ramp whose NAND with the fast edge makes the pulse, and a current-limited output stage with a held source and a delayed sink that shapes the quasi-Gaussian PULSE. The ramp current is I0 = VCTRL times the conductance of a 62.5 kohm rppd in parallel with 40.4 fF of cap_cmim switched at the clock, so delta holds over the passive corners and the supply. Not drawn; simulated from its schematic. |
| qp_ps | Four transmission gates and a complementary driver whose true side passes an always-on gate ahead of its own inverter, so S and SB both come from inverters and cross within a few ps. The LO pins are biased through 1.1 kohm each from VM, the output of a self-biased replica of the LO buffers' first stage. Drawn, gates in mirrored pairs. |
| qp_lobuf | Three tapered inverters, DC-coupled to the phase selector's output, whose input bias is the pins' VM, so no node in the buffer remembers a phase flip. Two instances, drawn mirrored about the core's axis. |
| qp_mixer | Four nFET switches in a ring, their gates AC-coupled and biased from a diode-connected replica about 0.17 V above threshold. Drawn, the quad common-centroid. |
| qp_da | AC-coupled nFET pair with cascodes and a 9.6 mA tail (typ) from a self-biased Vgs/R reference with start-up, the cascode gate bootstrapped from the tail node, R1 = 116 ohm across the outputs and the tank capacitors. 63 MOS fingers; drawn with the pair and cascodes interdigitated with dummies and the tail on the axis. |
| qp_core | The drawn core, hand-written in spice/qp_core.spice: qp_ps, two qp_lobuf, qp_mixer with IFN on VSS, and qp_da. 456 x 234.85 um, 144 MOS fingers of which 10 are dummies. RFP and RFN cross once between the mixer and the driver with VSS shields, so each sees LOA and LOB alike. |
| qp_logic | The DRT register on the rising clock edge, the PRBS-7 self-test source and the mode select, in SystemVerilog. |

![The drawn core, qp_core, from its GDS](doc/plots/core_layout.png)

The layout plot is drawn from build/layout/qp_core.gds by layout/plot_layout.py (KLayout's Python module), which `make layout` runs.

## Results

doc/datasheet.md has the specification's rows at each corner, from one run of `make test` (`.ci/run` in a clean clone with an empty HOME) at commit 9bec97a on 2026-12-23, with the curves and the crossings. In that run every binding row is met at typ, slow and fast, on the extracted core where the specification asks for it and on the model for the spectrum, and both configurations end in SIGNOFF PASS: quoin_pulse with 52 of 52 specification items and its three planted faults caught, qp_core with DRC, LVS, extraction, core_pulse and its layout fault. The low-band stretch row misses at fast (29.6 dB against 30 dB).

The same run judges the project's own rows, all met: qp_pg delta 0.924 / 0.900 / 0.919 ns at typ / slow / fast, 0.878 ns at fast with 1.08 V and 0.930 ns at slow with 1.32 V, and 0.879 to 0.960 ns over 30 fixed-seed mismatch samples at typ (0.75 to 1.1), qp_pg's and the driver's references after a 10 us supply ramp equal to a normal start, driver tail current 9.47 mA least (at least 6.4), reference loop 78.7 degrees least (at least 60), steering 78.4% most (at most 90), 31.4 mV least saturation margin, the last pulses of each start-up run 375 mV least with the right polarity, driver common-mode damping 5.98 mS least and decay 0.37 ns most, mixer switch overdrive 410 mV least, flip margin 0.417 ns least (at slow), no wrong pulse among the eight known DATA bits, and the output common mode in the gaps 20.3 mV most (at most 25).

Both symbols are the same pulse after a phase flip too. Over tx_prbs's whole PRBS period the least correlation of a '1' frame with a '0' frame is 0.9996 / 0.9960 / 0.9991 at typ / slow / fast without mismatch (at least 0.99), and the pulse right after a flip is within 0.11 dB of the same symbol's steady pulses for either direction and for the first flip after reset (within 0.2 dB). tx_flip, a short deck with the first flip after reset and a flip after PRBS-7's longest run, gives 0.9965 least at slow and 0.9994 at slow with the LO 62.5 ps later, with every step within 0.06 dB. Before the second cut of qp_ps and qp_lobuf the same deck gave 0.9589 and +0.44 dB at slow (design notes, "qp_ps and qp_lobuf, second cut"). One frame of each symbol right after a flip at slow, beside a steady one, is in the datasheet.

The sweeps outside CI, at commit 391032d (the same circuits): `make mc` gives 0.9989, 0.9941 and 0.9986 least at typ, slow and fast over ten mismatch samples, where three slow samples give no figure because the envelope at the start of a gap is over 5% (doc/mismatch.md), and `make corners` meets every row of tx_prbs at slow and fast with the LO a quarter, a half and three quarters of a cycle later (doc/lo_phase.md).

CPU time in the same run, ngspice's total analysis time on one thread: tx_prbs took 947 s at typ, 681 s at slow, 980 s at fast and 585 s at typ with a 500 MHz clock, and tx_flip 175, 138 and 177 s and 144 s at slow with the LO 62.5 ps later, with the 8 cores shared by all runs. The whole `make test` took 38.6 minutes of wall time and 217 CPU minutes, over the 30 minutes that CI aims at.

![One frame of a '1' and a '0' at the output, with their envelopes, and PULSE](doc/plots/pulses_typ.png)

The plot is made by `make plots` (python/quoin_pulse/plots.py) from the typical tx_prbs run of the same `make test`.

## Using it

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock flow under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

    make typ     # the whole transmitter at 1.2 V and 27 C, one PRBS-7 period
    make test    # the test command: the measurement tests, then signoff run on each configuration

`make all` netlists the schematics, compiles the logic, draws the core's GDS with Magic (layout/core.tcl and one script per cell) and writes the finger-merged extraction that the benches simulate (`make merged`). `make corners` runs tx_prbs at typical, slow and fast, then at slow and fast with the LO a quarter, a half and three quarters of a cycle later, each also at 500 MHz for the stretch rows, and writes every figure to doc/lo_phase.md. `make mc` runs tx_sym on ten fixed-seed mismatch samples at typical, slow and fast and writes doc/mismatch.md. Both run outside CI, and their records list failures too. `make layout` draws, checks and extracts the core (signoff/qp_core.toml: DRC, LVS, extraction, core_pulse and the planted layout fault), reruns tx_prbs, tx_s11 and tx_sym at typ on the extraction, and redraws doc/plots/core_layout.png. `make crossings` runs each block's shortest bench once at the thirteen crossings of the specification's ranges that CI does not run (benches/crossings.toml), then tx_sym with three mismatch samples at the three worst, and writes doc/crossings.md; it runs outside CI. `make flow` runs qp_logic through the stock OpenROAD flow in build/flow (flow/run.sh), times each corner alone and rewrites the bridge delays that the transmitter benches take from it (spice/qp_logic_delays.spice); the flow bench in signoff runs the same script and fails when the committed delays differ from its run. `make model` runs the model bench at one corner (`make model CORNER=slow`; typ by default): the model's block benches (model/blocks), the model built from them, and the tx_sym pattern on the model and on the extracted core. `make psd` runs 127 x 64 PRBS-7 pulses on the model at one corner and prints the spectrum's -10 dB band and its low-band level. The model runs in Icarus Verilog, which takes about two minutes for the long PRBS at the model's 5 ps step, so Verilator was not needed. `make plots` redraws the datasheet's curves from the last `make test`. CI (`.ci/run`) installs what it needs, builds the netlists, the logic and the layout from source and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaves and their symbols |
| spice | qp_core, the drawn core's netlist, and qp_tx, the transmitter top level |
| layout | Magic Tcl scripts of the four drawn leaves and qp_core, the EXTBlock step for the resistors, and the layout plot |
| rtl | qp_logic, the vector wrapper that d_cosim loads, the reset test and the logic's bench around the model |
| model | the real-number model of the transmitter, its bench and its block benches |
| flow | the OpenROAD configuration, SDC and hooks of qp_logic, the flow script and the generator of the bridge delays |
| benches | ngspice decks, the crossing list, and the command benches: da_tail.sh and startup.sh, which run their decks, model.sh, psd.sh and logic_tb.sh, which build the model and run it, and logic_reset.sh, which runs the reset test in Icarus |
| python/quoin_pulse | measurement code, the model's parameters, the spectrum, the finger merge, the crossing record and the datasheet plots, with tests in python/tests |
| signoff | the two configurations (quoin_pulse.toml for the transmitter, qp_core.toml for the drawn core), the copied limits and the pending list |
| tests/faults | planted faults: one in the driver's start-up (schematic and layout), one in qp_pg's reference capacitor that the spectrum catches, one in the core's layout, one in the logic's reset |
| doc | datasheet, design review, design notes, crossings (generated by `make crossings`), plots |

## Status

SIGNOFF PASS for quoin_pulse and for qp_core. What is still open is listed in signoff/pending, which CI prints. Two items are cases that CI does not run: the symmetry of the two symbols at slow under mismatch (slow_symmetry, 0.9941 least over seven of ten samples in `make mc`, and three samples stopped at the gap floor) and the envelope at the start of the gap, which is over the 5% that the width code needs at ss, -20 C, 1.08 V with the passives split and in three slow mismatch samples (gap_floor). A third lists the review cases on the pulse's shape that are not built yet (review_open), and the last records that CI took 38.6 minutes against the 30 that it aims at (ci_time).

The design review is in doc/design_review.rst, and each design failure met, with its cause and fix, in doc/design_notes.md.
