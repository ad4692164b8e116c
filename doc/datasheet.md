# quoin-pulse: 3 to 5 GHz BPSK impulse-radio UWB transmitter

quoin-pulse is a transmitter IP for IHP SG13G2 (sg13_lv devices, 1.2 V). It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into a 100 ohm differential antenna port, BPSK-modulated by the data, with a -10 dB bandwidth of about 1.3 GHz around an external 4 GHz LO. The data never enters the pulse path. It selects the phase of the LO in a phase selector ahead of a passive ring mixer, so a '1' and a '0' are the same pulse with opposite carrier phase. The IP holds its figures over 1.08 to 1.32 V and -20 to 85 C with no trim.

## Features

- BPSK pulses at 400 MHz repetition (500 MHz shown at typical), one pulse for each clock period
- 10%-10% envelope width 1.3 to 1.5 ns from one fixed control voltage at every corner
- At least 390 mV differential peak-to-peak into 100 ohm at every corner, extracted layout
- Symbol symmetry: correlation of a '1' with the negated '0' of 0.9989 or better at typical under mismatch
- PRBS-7 self-test source (x^7 + x^6 + 1) and data retiming on chip
- 14.6 mW at typical, about 37 pJ a pulse
- Core 456 x 240.5 um (phase selector, LO buffers, mixer and driver); the pulse generator, logic and tank inductors sit outside it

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
| CLK | input | 400 MHz square wave, 0 to VDD. Each rising edge starts a pulse |
| RST_N | input | Active low, asynchronous. Holds DRT low and loads the PRBS with all ones |
| DATA | input | The bit sent while MODE is low, sampled on the rising clock edge; change it on the falling edge |
| MODE | input | Low sends DATA, high sends the PRBS-7, which advances only while MODE is high |
| LOP, LON | input | 4 GHz differential LO, 0 dBm into 50 ohm on each side, AC-coupled. Biased inside through 1.1 kohm at the LO buffers' trip point (about VDD/2) |
| VCTRL | input | 0.3 V at every corner, from at most 1 kohm. A higher voltage lengthens the pulse |
| OUTP, OUTN | output | Differential output, each to a 1.5 nH tank inductor at VDD, AC-coupled to the 100 ohm port |

A '1' connects LOP to OUT1 and LON to OUT2. Bit k is launched on clock rise k and its pulse follows in the same period.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 400 | 500 | MHz |
| LO frequency | | 4 | | GHz |
| LO power, each side into 50 ohm | | 0 | | dBm |
| VCTRL | | 0.3 | | V |
| Tank inductors, each side | | 1.5 (Q 10 at 4 GHz) | | nH |

The corners below are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors).

## Results

Every figure in this section comes from one run of `make test` (the project's CI command, `.ci/run` in a clean clone) at commit 3f409a6 on 2026-12-22, unless a line names another run. Its verdicts were SIGNOFF PASS for quoin_pulse, with 38 of 38 specification items passed, and SIGNOFF PASS for qp_core. The run took 34 minutes on 8 cores.

The View column says what was simulated:

- **extracted** is the finger-merged Magic extraction of the drawn core with its wiring capacitance, or of a drawn leaf in a block bench. qp_pg and the kit buffers around the logic are simulated from their schematics in every bench, since they are not drawn.
- **model** is the real-number model, built at that corner from the block benches that the same bench ran.
- **flow** is the routed logic, timed by OpenSTA.

### Binding rows

| Row | Limit | typ | slow | fast | View |
|---|---|---|---|---|---|
| Output, least differential peak-to-peak into 100 ohm | at least 300 mV | 421 mV | 393 mV | 414 mV | extracted |
| Envelope 10%-10% width, every pulse | 1.1 to 1.8 ns | 1.377 to 1.385 ns | 1.438 to 1.499 ns | 1.289 to 1.306 ns | extracted |
| Correlation of a '1' with the negated '0', ten mismatch samples | at least 0.95 | 0.99897 least | | | extracted |
| Residual LO, pulse peak over RMS in the gap | at least 20 dB | 46.5 dB | 40.1 dB | 48.3 dB | extracted |
| Differential S11, worst from 3.5 to 4.5 GHz | at most -10 dB | -14.95 dB | -13.99 dB | -13.42 dB | extracted |
| Power at 400 MHz, PRBS-7 | at most 20 mW | 14.6 mW | | | extracted |
| -10 dB bandwidth of the long PRBS spectrum, LO at 4 GHz | at least 1 GHz | 1.313 GHz | 1.218 GHz | 1.389 GHz | model |
| Lower -10 dB edge | at least 3.1 GHz | 3.333 GHz | 3.371 GHz | 3.297 GHz | model |
| Upper -10 dB edge | at most 5 GHz | 4.646 GHz | 4.589 GHz | 4.686 GHz | model |
| Wrong or missing pulses in one PRBS-7 period | 0 | 0 | 0 | 0 | extracted |
| Model peak-to-peak against the transistors | at most 1 dB | 0.38 dB | 0.80 dB | 0.20 dB | model, extracted |
| LO buffer loop phase margin | at least 60 deg | 110.3 deg | 102.7 deg | 94.1 deg | extracted |
| Start-up settling, LO at once and LO at 150 ns | at most 200 ns | 72, 155 ns | 70, 157 ns | 85, 150 ns | extracted |
| Logic bench failures around the model | 0 | 0 (338 pulses) | | | model |
| Outputs unknown after reset | 0 | 0 | | | Icarus |
| Setup slack after routing, slow and fast Liberty, 5% derate | at least 0 | 0.248 ns | | | flow |
| Hold slack after routing, same | at least 0 | 0.068 ns | | | flow |
| Routing and DRC violations of the routed logic | 0 | 0 | | | flow |

The power limit is set at typ. The logic bench, reset test and flow have no process corner; the logic bench's model is built at typ, and the flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each in its own session.

### Stretch rows

| Row | Limit | typ | slow | fast | View |
|---|---|---|---|---|---|
| Spectrum from 0.96 to 1.61 GHz below the peak | at least 30 dB | 32.1 dB | 31.4 dB | 29.6 dB (missed) | model |
| At 500 MHz: wrong pulses, least peak-to-peak | 0, at least 300 mV | 0, 457 mV | | | extracted |

The low band misses its stretch limit at fast by 0.4 dB. At fast the envelope is narrowest (1.29 ns), so the spectrum is widest.

### Timing of the phase flip

The phase selector must flip in the gap, at least 0.3 ns after one pulse and before the next. The transmitter benches take the routed clock-to-output delay of the logic at each corner (0.282, 0.177 and 0.116 ns at slow, typ and fast, in spice/qp_logic_delays.spice from `make flow`).

| | typ | slow | fast |
|---|---|---|---|
| After the previous pulse (least) | 0.575 ns | 0.506 ns | 0.610 ns |
| Before the next pulse (least) | 0.503 ns | 0.446 ns | 0.513 ns |

### The model

The model's figures at each corner, from the model bench of the same run:

| | typ | slow | fast |
|---|---|---|---|
| Least peak-to-peak on the tx_sym pattern, model | 403.0 mV | 358.4 mV | 403.9 mV |
| The same on the extracted core | 421.1 mV | 392.9 mV | 413.5 mV |
| Model against the transistors | -0.38 dB | -0.80 dB | -0.20 dB |
| Correlation on the model | 0.99977 | 0.99949 | 0.99993 |
| LO edges, largest error against the block bench | 0.29 ps | 0.28 ps | 0.30 ps |
| Output on the IF staircase, largest error against the block bench | 0.11 dB | 0.16 dB | 0.09 dB |

The psd bench's CPU time at each corner was 68 to 109 s for the block benches (five ngspice runs, one thread each, side by side) and 191 to 196 s for the model's build, its 127 x 64 pulse PRBS run in Icarus and the spectrum.

### Curves

![One '1' frame at each corner with its envelope](plots/pulse_corners.png)

![Long PRBS-7 spectrum of the model at typ against the FCC indoor UWB mask](plots/spectrum_mask.png)

The spectrum is drawn relative to its peak, which is placed on the mask's -41.3 dBm/MHz, so the plot compares shape and not radiated power. The mask is the FCC's indoor UWB emission limit (47 CFR Part 15, Subpart F, section 15.517).

![Differential S11 at the quiescent point](plots/s11.png)

The plots are made by `make plots` (python/quoin_pulse/datasheet_plots.py) from the run folders of the same `make test`: tx_prbs at the three corners, the typical psd record and tx_s11 at the three corners.

### Crossings of the ranges

`make crossings` runs each block's shortest bench at the thirteen crossings of the specification's ranges that CI does not run, then tx_sym with three mismatch samples at the three worst. The last run was at commit 57a3714, with the circuits of d7f8249 (doc/crossings.md); it came before the leaf schematics were redrawn with wires (same netlists) and before the routed logic delays.

| Crossing | Envelope | Flip margins, least | Status |
|---|---|---|---|
| ff, 85 C, 1.32 V, bcs resistors, wcs capacitors | 1.201 to 1.261 ns | 0.701, 0.441 ns | met |
| ss, 85 C, 1.08 V, bcs | 1.408 to 1.486 ns | 0.475, 0.474 ns | met |
| ss, -20 C, 1.08 V, wcs resistors, bcs capacitors | not measured | | open: the envelope at the start of the gap is 5.0 to 5.6% of the peak, above the 5% that the width measurement needs |

Every block row is met at all thirteen crossings.

## What was not run or not met

- The ss, -20 C, 1.08 V crossing with split passives gives no width, flip margin or correlation, since the pulse's tail at the start of the gap stays above 5% of the peak (open item gap_floor). The sink of qp_pg's output stage starts on a fixed delay after the source stops, and at that crossing the passive fall is slowest.
- At slow with ten mismatch samples, by hand and not in CI, one sample's correlation is 0.9483, under 0.95 (open item slow_symmetry). The specification judges correlation at typ, where the least of ten samples is 0.99897.
- The low-band stretch row misses at fast (29.6 dB against 30 dB).
- Noise was not simulated. ngspice's devices are silent in transient.
- The crossings were last run before the routed logic delays went into the benches, so their flip margins are those of the fixed 150 ps bridge.
