# quoin-pulse: 3 to 5 GHz BPSK impulse-radio UWB transmitter

quoin-pulse is a transmitter IP for IHP SG13G2 (sg13_lv devices, 1.2 V). It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into a 100 ohm differential antenna port, BPSK-modulated by the data, with a -10 dB bandwidth of about 1.3 GHz around an external 4 GHz LO. The data never enters the pulse path. It selects the phase of the LO in a phase selector ahead of a passive ring mixer, so a '1' and a '0' are the same pulse with opposite carrier phase. The IP holds its figures over 1.08 to 1.32 V and -20 to 85 C with no trim.

## Features

- BPSK pulses at 400 MHz repetition (500 MHz shown at typical), one pulse for each clock period
- 10%-10% envelope width 1.29 to 1.49 ns from one fixed control voltage at every corner
- At least 369 mV differential peak-to-peak into 100 ohm at every corner, extracted layout
- Symbol symmetry: correlation of a '1' with the negated '0' of 0.9989 or better at typical under mismatch, and 0.996 or better over a whole PRBS period at every corner; the pulse right after a phase flip is within 0.11 dB of the steady pulses
- PRBS-7 self-test source (x^7 + x^6 + 1) and data retiming on chip
- 14.4 mW at typical, about 36 pJ a pulse
- Core 456 x 234.85 um (phase selector, LO buffers, mixer and driver); the pulse generator, logic and tank inductors sit outside it

## Block diagram

```
CLK ───┬───────────► qp_pg ──── PULSE ────────────► IFP ┐
       │               ▲ VCTRL                 VSS ─► IFN │
       │                                                  qp_mixer ─ RFP, RFN ─► qp_da ─ OUTP, OUTN ─► 100 Ω port
       └─► qp_logic ─ DRT ─► qp_ps ─ OUT1 ─► qp_lobuf ─ LOA ─►│                      │
DATA, MODE, RST_N ─┘           ▲   └─ OUT2 ─► qp_lobuf ─ LOB ─►┘          1.5 nH tank inductors, Q = 10
                           LOP, LON
```

qp_pg turns each clock rise into a single-ended IF pulse whose width is the delay of a current-starved branch less a fast one, with current-limited edges that round it. qp_logic registers the bit on the clock rise, so the phase selector qp_ps flips in the gap ahead of the pulse. The two LO buffers square the selected LO phases. They are DC-coupled to the selector and biased through the LO pins from a self-biased replica of their first stage, so a phase flip leaves nothing behind in them. The four-switch ring mixer moves the IF pulse to the LO. The cascode driver qp_da, with its tank and matching resistor, drives the port.

![The drawn core](plots/core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 400 MHz square wave, 0 to VDD. Each rising edge of a running clock starts a pulse. After the clock starts from rest, the first few edges give pulses under the specification's amplitude, or none at slow, while qp_pg's reference settles |
| RST_N | input | Active low, asynchronous. Holds DRT low and loads the PRBS with all ones |
| DATA | input | The bit sent while MODE is low, sampled on the rising clock edge; change it on the falling edge |
| MODE | input | Low sends DATA, high sends the PRBS-7, which advances only while MODE is high |
| LOP, LON | input | 4 GHz differential LO, AC-coupled through 2 pF on each side. Each side from a 50 ohm source with 0 dBm available (0.632 V open-circuit amplitude) through the coupling capacitor, with no termination at the pin. A 50 ohm termination at the pin halves the swing, and at slow no pulse is then sent. Biased inside through 1.1 kohm at the LO buffers' trip point (about VDD/2) |
| VCTRL | input | 0.3 V at every corner, from at most 1 kohm. A higher voltage shortens the pulse |
| OUTP, OUTN | output | Differential output, each to a 1.5 nH tank inductor at VDD, AC-coupled to the 100 ohm port |

A '1' connects LOP to OUT1 and LON to OUT2. Bit k is launched on clock rise k. Its pulse starts in the same period and can end after rise k+1.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 400 | 500 | MHz |
| LO frequency | | 4 | | GHz |
| LO power available from a 50 ohm source, each side, pin not terminated | | 0 | | dBm |
| LO coupling capacitor, each side | | 2 | | pF |
| VCTRL | | 0.3 | | V |
| Tank inductors, each side | | 1.5 (Q 10 at 4 GHz) | | nH |

The corners below are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors).

## Results

Every figure in this section comes from one run of `make test` (the project's CI command, `.ci/run` in a clean clone with an empty HOME) at commit 9bec97a on 2026-12-23, unless a line names another run. Its verdicts were SIGNOFF PASS for quoin_pulse, with 52 of 52 specification items passed and its three planted faults caught, and SIGNOFF PASS for qp_core. The run took 38.6 minutes of wall time and 217 CPU minutes on 8 cores.

The View column says what was simulated:

- **extracted** is the finger-merged Magic extraction of the drawn core with its wiring capacitance, or of a drawn leaf in a block bench. qp_pg and the kit buffers around the logic are simulated from their schematics in every bench, since they are not drawn.
- **model** is the real-number model, built at that corner from the block benches that the same bench ran.
- **flow** is the routed logic, timed by OpenSTA.

### Binding rows

| Row | Limit | typ | slow | fast | View |
|---|---|---|---|---|---|
| Output, least differential peak-to-peak into 100 ohm | at least 300 mV | 414 mV | 370 mV | 409 mV | extracted |
| Envelope 10%-10% width, every pulse | 1.1 to 1.8 ns | 1.377 to 1.386 ns | 1.461 to 1.487 ns | 1.286 to 1.305 ns | extracted |
| Correlation of a '1' with the negated '0', ten mismatch samples | at least 0.95 | 0.99889 least | | | extracted |
| Residual LO, pulse peak over RMS in the gap | at least 20 dB | 46.4 dB | 40.6 dB | 48.3 dB | extracted |
| Differential S11, worst from 3.5 to 4.5 GHz | at most -10 dB | -14.95 dB | -13.99 dB | -13.42 dB | extracted |
| Power at 400 MHz, PRBS-7 | at most 20 mW | 14.4 mW | | | extracted |
| -10 dB bandwidth of the long PRBS spectrum, LO at 4 GHz | at least 1 GHz | 1.319 GHz | 1.239 GHz | 1.392 GHz | model |
| Lower -10 dB edge | at least 3.1 GHz | 3.331 GHz | 3.366 GHz | 3.297 GHz | model |
| Upper -10 dB edge | at most 5 GHz | 4.650 GHz | 4.605 GHz | 4.688 GHz | model |
| Wrong or missing pulses in one PRBS-7 period | 0 | 0 | 0 | 0 | extracted |
| Model peak-to-peak against the transistors | at most 1 dB | 0.35 dB | 0.66 dB | 0.18 dB | model, extracted |
| LO buffer bias loop phase margin | at least 60 deg | 112.3 deg | 99.7 deg | 121.9 deg | extracted |
| Start-up settling, LO at once and LO at 150 ns | at most 200 ns | 72, 155 ns | 77, 157 ns | 85, 150 ns | extracted |
| Logic bench failures around the model | 0 | 0 (338 pulses) | | | model |
| Outputs unknown after reset | 0 | 0 | | | Icarus |
| Setup slack after routing, slow and fast Liberty, 5% derate | at least 0 | 0.248 ns | | | flow |
| Hold slack after routing, same | at least 0 | 0.068 ns | | | flow |
| Routing and DRC violations of the routed logic | 0 | 0 | | | flow |

The power limit is set at typ. The logic bench, reset test and flow have no process corner; the logic bench's model is built at typ, and the flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each in its own session. The LO buffers' bias loop is the self-biased replica in qp_ps, whose output VM biases the LO pins and through them the DC-coupled buffers.

Start-up: a larger LO coupling capacitor slows the start. With 10 pF the slow corner misses the 200 ns start-up limit.

### Stretch rows

| Row | Limit | typ | slow | fast | View |
|---|---|---|---|---|---|
| Spectrum from 0.96 to 1.61 GHz below the peak | at least 30 dB | 32.0 dB | 31.5 dB | 29.6 dB (missed) | model |
| At 500 MHz: wrong pulses, least peak-to-peak | 0, at least 300 mV | 0, 451 mV | | | extracted |

The low band misses its stretch limit at fast by 0.4 dB. At fast the envelope is narrowest (1.29 ns), so the spectrum is widest.

### Symbols after a phase flip

Both symbols must be the same pulse, also right after the data changes. tx_prbs judges this over its whole PRBS period, and tx_flip, a short deck, sends the first flip after reset, a flip after seven '1' bits (PRBS-7's longest run), a flip after six '0' bits and single bits. A step is the peak-to-peak of the pulse right after a flip against the median of the same symbol's steady pulses (those after at least three of their own kind), and the worst of each kind is shown with its sign. Neither bench has mismatch.

| | Limit | typ | slow | fast | slow, LO 62.5 ps later |
|---|---|---|---|---|---|
| tx_prbs, least correlation over the period | at least 0.99 | 0.9996 | 0.9960 | 0.9991 | |
| tx_prbs, step after 0-to-1 flips | within 0.2 dB | -0.02 dB | -0.08 dB | -0.02 dB | |
| tx_prbs, step after 1-to-0 flips | within 0.2 dB | -0.03 dB | -0.11 dB | +0.02 dB | |
| tx_prbs, step after the first flip after reset | within 0.2 dB | -0.01 dB | -0.07 dB | +0.01 dB | |
| tx_flip, least correlation | at least 0.99 | 0.9996 | 0.9965 | 0.9993 | 0.9994 |
| tx_flip, step after 0-to-1 flips | within 0.2 dB | +0.02 dB | +0.01 dB | 0.00 dB | +0.02 dB |
| tx_flip, step after 1-to-0 flips | within 0.2 dB | -0.02 dB | -0.05 dB | -0.01 dB | -0.01 dB |
| tx_flip, step after the first flip after reset | within 0.2 dB | +0.01 dB | -0.04 dB | +0.01 dB | -0.05 dB |
| tx_flip, flip margins, least (after, before the pulse) | at least 0.3 ns | 0.586, 0.504 ns | 0.569, 0.425 ns | 0.640, 0.512 ns | 0.505, 0.471 ns |
| Envelope at the start of a gap, largest, tx_prbs / tx_flip | | 2.5 / 2.5% | 4.1 / 4.4% | 2.9 / 2.9% | 4.7% (tx_flip) |

![One frame of each symbol right after a flip beside a steady one, tx_flip at slow](plots/flip_frames.png)

Before the second cut of qp_ps and qp_lobuf the same deck at slow gave 0.9589 with steps of +0.44, +0.13 and +0.36 dB (a copy of tx_flip on the extracted core of f730e5b, run by hand; doc/design_notes.md).

### Mismatch and LO phase

Two sweeps run outside CI and are recorded whole. `make mc` runs tx_sym with ten fixed-seed mismatch samples at each corner (doc/mismatch.md), and `make corners` runs tx_prbs at each corner and at slow and fast with the LO a quarter, a half and three quarters of a cycle later (doc/lo_phase.md). Both were run at commit 391032d, whose circuits are those of this datasheet.

| | typ | slow | fast |
|---|---|---|---|
| Least correlation, ten mismatch samples | 0.9989 | 0.9941 over seven; three gave no figure | 0.9986 |
| Least correlation over the four LO phases, tx_prbs | | 0.9959 | 0.9989 |
| Output common mode in the gaps, most, over the four LO phases (row at most 25 mV) | | 6.8 mV | 20.3 mV |

Three slow samples stopped in the width measurement, whose envelope at the start of a gap was 5.0, 5.1 and 5.7% of the peak, above the 5% under which it measures (open item gap_floor). Every row of tx_prbs is met at every LO phase.

### Timing of the phase flip

The phase selector must flip in the gap, at least 0.3 ns after one pulse and before the next. The transmitter benches take the routed clock-to-output delay of the logic at each corner (0.282, 0.177 and 0.116 ns at slow, typ and fast, in spice/qp_logic_delays.spice from `make flow`).

| | typ | slow | fast |
|---|---|---|---|
| After the previous pulse (least) | 0.577 ns | 0.567 ns | 0.637 ns |
| Before the next pulse (least) | 0.504 ns | 0.417 ns | 0.515 ns |

### The model

The model's figures at each corner, from the model bench of the same run:

| | typ | slow | fast |
|---|---|---|---|
| Least peak-to-peak on the tx_sym pattern, model | 398.1 mV | 343.2 mV | 401.2 mV |
| The same on the extracted core | 414.5 mV | 370.5 mV | 409.5 mV |
| Model against the transistors | -0.35 dB | -0.66 dB | -0.18 dB |
| Correlation on the model | 0.99997 | 0.99993 | 0.99998 |
| LO edges, largest error against the block bench | 0.47 ps | 0.37 ps | 0.36 ps |
| Output on the IF staircase, largest error against the block bench | 0.11 dB | 0.18 dB | 0.08 dB |

### Curves

![One '1' frame at each corner with its envelope](plots/pulse_corners.png)

![Long PRBS-7 spectrum of the model at typ against the FCC indoor UWB mask](plots/spectrum_mask.png)

The spectrum is drawn relative to its peak, which is placed on the mask's -41.3 dBm/MHz, so the plot compares shape and not radiated power. The mask is the FCC's indoor UWB emission limit (47 CFR Part 15, Subpart F, section 15.517).

![Differential S11 at the quiescent point](plots/s11.png)

The plots are made by `make plots` (python/quoin_pulse/datasheet_plots.py) from the run folders of the same `make test`: tx_prbs at the three corners, the typical psd record, tx_s11 at the three corners and tx_flip at slow.

### Crossings of the ranges

`make crossings` runs each block's shortest bench at the thirteen crossings of the specification's ranges that CI does not run, then tx_sym with three mismatch samples at the three worst. The last run was at commit 57a3714, with the circuits of d7f8249 (doc/crossings.md); it came before the routed logic delays and before the second cut of qp_ps and qp_lobuf, so it is not a record of the circuits above (open review case X4).

| Crossing | Envelope | Flip margins, least | Status |
|---|---|---|---|
| ff, 85 C, 1.32 V, bcs resistors, wcs capacitors | 1.201 to 1.261 ns | 0.701, 0.441 ns | met |
| ss, 85 C, 1.08 V, bcs | 1.408 to 1.486 ns | 0.475, 0.474 ns | met |
| ss, -20 C, 1.08 V, wcs resistors, bcs capacitors | not measured | | open: the envelope at the start of the gap is 5.0 to 5.6% of the peak, above the 5% that the width measurement needs |

Every block row is met at all thirteen crossings.

## What was not run or not met

- The ss, -20 C, 1.08 V crossing with split passives gives no width, flip margin or correlation, since the pulse's tail at the start of the gap stays above 5% of the peak (open item gap_floor). The sink of qp_pg's output stage starts on a fixed delay after the source stops, and at that crossing the passive fall is slowest.
- At slow with ten mismatch samples (make mc, not in CI) seven samples hold 0.9941 or better and three stop at the same gap floor (open item slow_symmetry). The specification judges correlation at typ, where the least of ten samples is 0.99889.
- The low-band stretch row misses at fast (29.6 dB against 30 dB).
- Noise was not simulated. ngspice's devices are silent in transient.
- The crossings were last run before the routed logic delays and before the second cut of qp_ps and qp_lobuf.
- CI took 38.6 minutes, over the 30 minutes that it aims at.
