# quoin-pulse

quoin-pulse is a BPSK impulse-radio UWB transmitter for the 3.1 to 5 GHz band, on IHP SG13G2 with sg13_lv devices at 1.2 V. It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into the 100 ohm differential antenna port of a short-range radio. The data never touches the pulse path. It selects the phase of the external differential 4 GHz LO in a phase selector ahead of a passive four-nFET ring mixer, so a '1' and a '0' share one single-ended pulse and differ only in the LO phase that the mixer gates see.

This is the third cut with the core drawn: every block is on transistors, the core (phase selector, both LO buffers, mixer and driver) is drawn in Magic on the kit's device generators, and the transmitter benches simulate its extraction. The real-number model, its spectrum and the logic flow are still to come (see Status).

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

Every figure below is from one run: `signoff run signoff/quoin_pulse.toml`, the run that `make test` makes, here on 2026-12-21, on the netlisted schematics with estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification holds to the extracted core (output_vpp, correlation, residual_lo, s11) are met on the schematic only. Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typ, function: wrong or missing pulses in one PRBS-7 period | 0 | 0 | 0 | 0 | tx_prbs |
| output_vpp: least differential peak-to-peak | at least 300 mV | 448 mV | 366 mV | 483 mV | tx_prbs |
| envelope_width: 10%-10% width of every pulse | 1.1 to 1.8 ns | 1.223 to 1.226 ns | 1.433 to 1.468 ns | 1.225 to 1.225 ns | tx_prbs |
| residual_lo: pulse peak over residual LO in the gap | at least 20 dB | 50.3 dB | 45.3 dB | 52.6 dB | tx_prbs |
| power at 400 MHz, PRBS-7 | at most 20 mW | 13.5 mW | | | tx_prbs |
| correlation, ten mismatch samples | at least 0.95 | 0.9986 least | | | tx_sym |
| s11, 3.5 to 4.5 GHz | at most -10 dB | -14.2 dB | -15.5 dB | -12.9 dB | tx_s11 |
| lobuf_stability: phase margin | at least 60 deg | 112.5 deg | 99.7 deg | 95.6 deg | lobuf_loop |
| startup: settling after the supply ramp, LO at once and LO late | at most 200 ns | 52, 152 ns | 57, 157 ns | 47, 150 ns | startup |
| prf500_function, prf500_vpp (stretch) | 0, at least 300 mV | 0, 453 mV | | | tx_prbs at prf_mhz=500 |
| bandwidth, band_low, band_high, model_agreement, logic and flow rows | | not measured: not built yet | | | |

The same run also judges the project's own rows, all met: flip_margin 0.45 ns least (slow, at least 0.3), qp_pg delta 0.90 / 1.04 / 0.85 ns at typ / slow / fast, 0.80 ns at ff, 85 C, 1.08 V and 0.96 ns at ss, -20 C, 1.32 V (0.75 to 1.1), driver tail current 8.34 mA least (at least 6.4), the tail after a 10 us supply ramp equal to a normal start, the last eight pulses of each start-up run 383 mV least with the right polarity, driver common-mode damping 3.46 mS least and decay 0.59 ns most, and mixer switch overdrive 423 mV least.

![One frame of a '1' and a '0' at the output, with their envelopes, and PULSE](doc/plots/pulses_typ.png)

The plot is made by `make plots` (python/quoin_pulse/plots.py) from the typical tx_prbs run of the same signoff run.

## Using it

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45, xschem, Magic, KLayout, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

    make typ     # the whole transmitter at 1.2 V and 27 C, one PRBS-7 period
    make test    # the test command: the measurement tests, then signoff run on each configuration

`make all` netlists the schematics, compiles the logic, draws the core's GDS with Magic (layout/core.tcl and one script per cell) and writes the finger-merged extraction that the benches simulate (`make merged`). `make corners` runs tx_prbs at typical, slow and fast, and `make mc` runs tx_sym on ten fixed-seed mismatch samples. `make layout` draws, checks and extracts the core (signoff/qp_core.toml: DRC, LVS, extraction, core_pulse and the planted layout fault), reruns tx_prbs, tx_s11 and tx_sym at typ on the extraction, and redraws doc/plots/core_layout.png. `make crossings` runs each block's shortest bench once at the thirteen crossings of the specification's ranges that CI does not run (benches/crossings.toml), then tx_sym with three mismatch samples at the three worst, and writes doc/crossings.md; it runs outside CI. `make model`, `make psd` and `make flow` stop with a message, since those parts are not built yet. CI (`.ci/run`) installs what it needs, builds the netlists, the logic and the layout from source and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaves and their symbols |
| spice | qp_core, the drawn core's netlist, and qp_tx, the transmitter top level |
| layout | Magic Tcl scripts of the four drawn leaves and qp_core, the EXTBlock step for the resistors, and the layout plot |
| rtl | qp_logic and the vector wrapper that d_cosim loads |
| benches | ngspice decks, the crossing list, and da_tail.sh and startup.sh, which run their decks |
| python/quoin_pulse | measurement code, the finger merge and the crossing record, with tests in python/tests |
| signoff | the two configurations (quoin_pulse.toml for the transmitter, qp_core.toml for the drawn core), the copied limits and the pending list |
| tests/faults | planted faults: one in the driver's start-up (schematic and layout), one in the core's layout |
| doc | design review, design notes, crossings (generated by `make crossings`), plots |

## Status

STATUS_PLACEHOLDER

The design review is in doc/design_review.rst, and each design failure met, with its cause and fix, in doc/design_notes.md.
