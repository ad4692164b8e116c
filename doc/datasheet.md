# quoin-pulse: 3 to 5 GHz BPSK impulse-radio UWB transmitter

quoin-pulse is a transmitter IP for IHP SG13G2 (sg13_lv devices, 1.2 V). It sends one quasi-Gaussian pulse in every period of a 400 MHz clock into a 100 ohm differential antenna port, BPSK-modulated by the data, with a -10 dB bandwidth of about 1.3 GHz around an external 4 GHz LO. The data never enters the pulse path. It selects the phase of the LO in a phase selector ahead of a passive ring mixer, so a '1' and a '0' are the same pulse with opposite carrier phase. The IP holds its figures over 1.08 to 1.32 V and -20 to 85 C with no trim.

## Features

- BPSK pulses at 400 MHz repetition (500 MHz shown at typical), one pulse for each clock period
- 10%-10% envelope width 1.3 to 1.5 ns from one fixed control voltage at every corner
- At least 388 mV differential peak-to-peak into 100 ohm at every corner, extracted layout
- Symbol symmetry: correlation of a '1' with the negated '0' above 0.999 at typical under mismatch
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

qp_pg turns each clock rise into a single-ended IF pulse whose width is the delay of a current-starved branch less a fast one, with current-limited edges that round it. qp_logic registers the bit on the clock rise, so the phase selector qp_ps flips in the gap ahead of the pulse. The two self-biased LO buffers square the selected LO phases, and the four-switch ring mixer moves the IF pulse to the LO. The cascode driver qp_da, with its tank and matching resistor, drives the port.

![The drawn core](plots/core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 400 MHz square wave, 0 to VDD. Each rising edge starts a pulse |
| RST_N | input | Active low, asynchronous. Holds DRT low and loads the PRBS with all ones |
| DATA | input | The bit sent while MODE is low, sampled on the rising clock edge; change it on the falling edge |
| MODE | input | Low sends DATA, high sends the PRBS-7, which advances only while MODE is high |
| LOP, LON | input | 4 GHz differential LO, 0 dBm into 50 ohm on each side, AC-coupled. Biased at VDD/2 inside |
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
