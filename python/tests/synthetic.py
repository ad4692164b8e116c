"""Synthetic transmitter waveforms with known answers."""

import math

import numpy as np

from quoin_pulse.pulses import sent_bits

SIGMA_PER_WIDTH = 1 / (2 * math.sqrt(2 * math.log(10)))


def train(data, modes=None, period=2.5e-9, first=5e-9, step=1e-12, lo=4e9, width=1.4e-9, centre=1.6e-9,
          if_width=1.55e-9, amplitude=0.2, amplitudes=None, invert=False, floor=0.0, flip=0.45e-9,
          skew=None, lag=0.0, ripple=0.0, vdd=1.2, supply_ma=5.0, cm_ring=0.0, reset=0):
    """Waveforms of a pulse train, one pulse per clock rise.

    data and modes are the DATA and MODE levels at each rise, and the sent bits follow
    the logic's own definition. invert turns every pulse and the phase selector over.
    skew maps a rise index to a delay of that pulse alone, and lag delays every output pulse
    against the IF pulse. ripple is the share of the IF pulse that rides on it at twice the LO,
    as the mixer's switched RF nodes leave it. The output common mode carries 50 mV at twice the
    LO under each pulse and a steady 4.4 GHz ring of amplitude cm_ring. The first reset
    rises are held in reset, which sends '0' whatever DATA is.
    """
    count = len(data)
    modes = modes if modes is not None else [0] * count
    held = [k < reset for k in range(count)]
    bits = np.array(sent_bits(held, data, modes))
    sign = (2 * bits - 1) * (-1 if invert else 1)
    amplitudes = amplitudes if amplitudes is not None else [amplitude] * count
    skew = skew or {}

    time = np.arange(0, first + (count + 1) * period, step)
    rises = first + period * np.arange(count)
    phase = (time - first) / period
    index = np.clip(np.floor(phase + 0.5).astype(int), 0, count - 1)  # levels change at falling edges
    clk = vdd * ((phase % 1.0) < 0.5) * (time >= first)
    levels = {"data": vdd * np.array(data)[index], "mode": vdd * np.array(modes)[index]}

    sigma, if_sigma = width * SIGMA_PER_WIDTH, if_width * SIGMA_PER_WIDTH
    out = np.zeros_like(time)
    pulse = np.zeros_like(time)
    cm = vdd + cm_ring * np.sin(2 * math.pi * 4.4e9 * time)
    for k, rise in enumerate(rises):
        late = skew.get(k, 0.0) + lag
        envelope = np.exp(-((time - rise - centre - late) ** 2) / (2 * sigma ** 2))
        out += sign[k] * amplitudes[k] * envelope * np.cos(2 * math.pi * lo * (time - late))
        cm += 0.05 * envelope ** 2 * np.cos(4 * math.pi * lo * (time - late))
        shape = 0.4 * np.exp(-((time - rise - centre) ** 2) / (2 * if_sigma ** 2))
        pulse += shape * (1 + ripple * np.sin(4 * math.pi * lo * time))
    out += floor * amplitude * np.cos(2 * math.pi * lo * time)

    # phase selector state, flipped once per period after each rise
    state = np.full_like(time, float(sign[0]))
    for k, rise in enumerate(rises):
        state[time >= rise + flip] = sign[k]
    carrier = np.sin(2 * math.pi * lo * time)
    lop, lon = 0.6 + 0.3 * carrier, 0.6 - 0.3 * carrier
    out1 = np.where(state > 0, lop, lon)
    out2 = np.where(state > 0, lon, lop)
    gate = state * np.sin(2 * math.pi * lo * (time - 30e-12)) > 0

    rst_n = vdd * (time >= first + (reset - 0.5) * period) if reset else np.full_like(time, vdd)
    return time, {"clk": clk, "rst_n": rst_n, **levels, "out": out, "cm": cm, "pulse": pulse,
                  "out1": out1, "out2": out2, "lop": lop, "lon": lon, "loa": vdd * gate, "lob": vdd * ~gate,
                  "vdd": np.full_like(time, vdd), "idd": np.full_like(time, -supply_ma * 1e-3)}, bits, rises


def write_wrdata(path, time, columns, every=4):
    """A file in the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])[::every]
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
