"""Figures of a transmitted pulse train: polarity, amplitude, width, residual LO, symmetry."""

import dataclasses

import numpy as np

from .waves import MeasurementError, analytic, crossings, moving_mean

GAP_GUARD = 0.1e-9
GAP_FLOOR = 0.05
WIDTH_LEVEL = 0.1
STEADY_RUN = 3


def prbs7(count):
    """The PRBS-7 (x^7 + x^6 + 1) bits from the all-ones state, oldest stage first."""
    state, bits = 0x7F, []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def sent_bits(reset, data, mode):
    """The bit each clock rise should launch, from the pin levels sampled at that rise.

    Reset loads the PRBS with all ones and sends 0. With mode high the PRBS advances.
    """
    state, bits = 0x7F, []
    for held, bit, prbs in zip(reset, data, mode):
        if held:
            state = 0x7F
            bits.append(0)
        elif prbs:
            bits.append((state >> 6) & 1)
            state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
        else:
            bits.append(int(bit))
    return bits


@dataclasses.dataclass
class Train:
    """Per-frame results. Arrays run over the frames measured, in time order."""

    rises: np.ndarray
    bits: np.ndarray
    prbs: np.ndarray
    starts: np.ndarray
    period: float
    if_rise: np.ndarray
    if_fall: np.ndarray
    frames: np.ndarray
    envelopes: np.ndarray
    peak: np.ndarray
    pp: np.ndarray
    width: np.ndarray
    residual_db: np.ndarray
    floor: np.ndarray
    gap_start: np.ndarray
    gap_stop: np.ndarray
    lag: tuple
    absolute_ok: np.ndarray
    chain_ok: np.ndarray
    run: np.ndarray
    flip: np.ndarray
    first_flip: np.ndarray


def lo_period(time, waves):
    """The LO period, from the zero crossings of the LO pins."""
    reference = waves["lop"] - waves["lon"]
    ups = crossings(time, reference - reference.mean(), 0.0, rising=True)
    if len(ups) < 3:
        raise MeasurementError("the LO pins carry no LO")
    return float(np.median(np.diff(ups)))


def _levels(time, values, at, threshold):
    return np.interp(at, time, values) > threshold


def _width(time, envelope, peak_index, level):
    """The 10%-10% time of one envelope around its peak, or nan where it never falls that low."""
    left = np.nonzero(envelope[:peak_index] < level)[0]
    right = np.nonzero(envelope[peak_index:] < level)[0]
    if not len(left) or not len(right):
        return np.nan
    a, b = left[-1], peak_index + right[0]
    t_left = time[a] + (level - envelope[a]) / (envelope[a + 1] - envelope[a]) * (time[a + 1] - time[a])
    t_right = time[b - 1] + (envelope[b - 1] - level) / (envelope[b - 1] - envelope[b]) * (time[b] - time[b - 1])
    return t_right - t_left


def _history(reset, bits):
    """For each clock rise: how many rises before it sent the same bit (counted from the
    record's start at most), whether its bit differs from the one before, and whether that
    is the first change of bit after the last reset."""
    run = np.zeros(len(bits), dtype=int)
    flip = np.zeros(len(bits), dtype=bool)
    for k in range(1, len(bits)):
        flip[k] = bits[k] != bits[k - 1]
        run[k] = 0 if flip[k] else run[k - 1] + 1
    first = np.zeros(len(bits), dtype=bool)
    held = np.nonzero(reset)[0]
    if len(held):
        changes = np.nonzero(flip[held[-1] + 1:])[0]
        if len(changes):
            first[held[-1] + 1 + changes[0]] = True
    return run, flip, first


def analyse(time, waves, lead):
    """Measure the pulses that follow every clock rise after lead.

    waves holds uniform columns clk, rst_n, data, mode, out (v(OUTP) - v(OUTN)),
    pulse (the IF pulse), and out1, out2, lop, lon for the absolute polarity check.
    Frames that the record does not hold whole are left out.
    """
    step = time[1] - time[0]
    swing = waves["clk"].max() - waves["clk"].min()
    if swing <= 0:
        raise MeasurementError("the clock never moves")
    threshold = waves["clk"].min() + swing / 2
    rises = crossings(time, waves["clk"], threshold, rising=True)
    if len(rises) < 3:
        raise MeasurementError("fewer than three clock rises in the record")
    period = float(np.median(np.diff(rises)))

    reset = ~_levels(time, waves["rst_n"], rises, threshold)
    bits_all = np.array(sent_bits(reset, _levels(time, waves["data"], rises, threshold),
                                  _levels(time, waves["mode"], rises, threshold)))
    mode_all = _levels(time, waves["mode"], rises, threshold) & ~reset
    run_all, flip_all, first_all = _history(reset, bits_all)

    keep = np.nonzero(rises >= lead)[0]
    keep = keep[keep < len(rises) - 1]
    if not len(keep):
        raise MeasurementError("no whole clock period after the lead-in")

    # The mixer's RF nodes leave a sawtooth at twice the LO on PULSE, so its
    # edges are taken from its mean over one LO period, and its swing from the
    # median of the pulse peaks.
    pulse = moving_mean(waves["pulse"], round(lo_period(time, waves) / step))
    base = pulse[time >= lead].min()
    top = np.median([pulse[(time >= rises[k]) & (time < rises[k] + period)].max() for k in keep])
    if top - base <= 0:
        raise MeasurementError("the IF pulse never moves after the lead-in")
    level = base + WIDTH_LEVEL * (top - base)
    if_rises = crossings(time, pulse, level, rising=True)
    if_falls = crossings(time, pulse, level, rising=False)

    def first_after(edges, start, stop):
        inside = edges[(edges > start) & (edges < stop)]
        return inside[0] if len(inside) else np.nan

    if_rise = np.array([first_after(if_rises, rises[k], rises[k] + period) for k in keep])
    if_fall = np.array([first_after(if_falls, r, r + period) if np.isfinite(r) else np.nan for r in if_rise])
    next_rise = np.array([first_after(if_rises, rises[k] + period, rises[k] + 2 * period) for k in keep])
    if not np.any(np.isfinite(if_rise) & np.isfinite(if_fall)):
        raise MeasurementError("no IF pulse found after the lead-in")

    # one offset from the clock rise for every frame, and only frames that the record holds whole
    middle = np.nanmedian((if_rise + if_fall) / 2 - rises[keep])
    samples = int(round(period / step))
    frame_time = np.arange(samples) * step
    starts = rises[keep] + middle - period / 2
    whole = (starts >= time[0]) & (starts + frame_time[-1] <= time[-1])
    keep, if_rise, if_fall, next_rise, starts = (part[whole] for part in (keep, if_rise, if_fall, next_rise, starts))
    if not len(keep):
        raise MeasurementError("no frame lies whole inside the record")

    # frames are sampled at their own offset, not at the nearest grid point
    out = waves["out"]
    envelope = np.abs(analytic(out - out.mean()))
    frames = np.array([np.interp(start + frame_time, time, out) for start in starts])
    envelopes = np.array([np.interp(start + frame_time, time, envelope) for start in starts])
    peak = envelopes.max(axis=1)
    pp = frames.max(axis=1) - frames.min(axis=1)
    width = np.array([_width(frame_time, e, int(np.argmax(e)), WIDTH_LEVEL * p) for e, p in zip(envelopes, peak)])

    # The output envelope lags PULSE through the mixer, driver and tank, so each end
    # of the gap is moved by the lag of the edge next to it. The lags are taken at the
    # 50% points, which a residual floor hardly moves.
    half = base + 0.5 * (top - base)
    rise_lags, fall_lags = [], []
    for n, start in enumerate(starts):
        window = (time >= start) & (time < start + period)
        e, p, t = envelope[window], pulse[window], time[window]
        edges = [crossings(t, e, 0.5 * peak[n], rising=True), crossings(t, p, half, rising=True),
                 crossings(t, e, 0.5 * peak[n], rising=False), crossings(t, p, half, rising=False)]
        if all(len(edge) for edge in edges):
            rise_lags.append(edges[0][0] - edges[1][0])
            fall_lags.append(edges[2][-1] - edges[3][-1])
    if not rise_lags:
        raise MeasurementError("no pulse has both 50% points on PULSE and on the output envelope")
    lag = (float(np.median(rise_lags)), float(np.median(fall_lags)))

    # residual LO over the gap between IF pulses
    gap_start = if_fall + lag[1] + GAP_GUARD
    gap_stop = next_rise + lag[0] - GAP_GUARD
    residual = np.full(len(keep), np.nan)
    floor = np.full(len(keep), np.nan)
    for n, (start, stop) in enumerate(zip(gap_start, gap_stop)):
        gap = (time > start) & (time < stop)
        if not np.any(gap):
            continue
        floor[n] = envelope[gap].max() / peak[n]
        residual[n] = 20 * np.log10(np.abs(frames[n]).max() / np.sqrt(np.mean(out[gap] ** 2)))

    bits = bits_all[keep]
    sign = 2 * bits - 1

    # phase selector state against the LO pins over the IF pulse
    product = (waves["out1"] - waves["out2"]) * (waves["lop"] - waves["lon"])
    absolute = np.zeros(len(keep), dtype=bool)
    for n, (start, stop) in enumerate(zip(if_rise, if_fall)):
        if np.isfinite(start) and np.isfinite(stop):
            inside = (time >= start) & (time <= stop)
            absolute[n] = np.sign(np.sum(product[inside])) == sign[n]

    # each pulse against the data-weighted mean pulse
    mean_pulse = np.mean(frames * sign[:, None], axis=0)
    chain = (np.sign(frames @ mean_pulse) == sign) & (pp >= 0.5 * np.median(pp))

    return Train(rises[keep], bits, mode_all[keep], starts, period, if_rise, if_fall, frames, envelopes,
                 peak, pp, width, residual, floor, gap_start, gap_stop, lag, absolute, chain,
                 run_all[keep], flip_all[keep], first_all[keep])


def widths(train, frames):
    """The 10%-10% envelope width of the given frames, each of which needs a clean gap after it."""
    for rise, floor in zip(train.rises[frames], train.floor[frames]):
        if np.isnan(floor):
            raise MeasurementError(f"no gap found after the pulse at {rise * 1e9:.2f} ns")
        if floor > GAP_FLOOR:
            raise MeasurementError(f"the envelope in the gap after the pulse at {rise * 1e9:.2f} ns is "
                                   f"{100 * floor:.1f}% of its peak, above the {100 * GAP_FLOOR:.0f}% "
                                   "that the 10% width points need")
    if np.any(np.isnan(train.width[frames])):
        raise MeasurementError("an envelope never falls to 10% of its peak inside its frame")
    return train.width[frames]


def gap_swing(time, values, train, frames):
    """The largest peak-to-peak of a waveform over the gaps after the given frames."""
    swings = []
    for start, stop in zip(train.gap_start[frames], train.gap_stop[frames]):
        gap = (time > start) & (time < stop)
        if not np.any(gap):
            raise MeasurementError(f"no gap found after the pulse at {start * 1e9:.2f} ns")
        swings.append(values[gap].max() - values[gap].min())
    return max(swings)


def correlation(train, frames=None):
    """The least normalised correlation of a '1' frame with a negated '0' frame."""
    frames = np.arange(len(train.bits)) if frames is None else np.asarray(frames)
    bits, chosen = train.bits[frames], train.frames[frames]
    ones, zeros = chosen[bits == 1], chosen[bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasurementError("correlation needs both a '1' and a '0' frame")
    norms = np.outer(np.linalg.norm(ones, axis=1), np.linalg.norm(zeros, axis=1))
    if np.any(norms == 0):
        raise MeasurementError("a frame holds no signal")
    return float(np.min(-(ones @ zeros.T) / norms))


def _worst(steps):
    return max(steps, key=abs)


def flip_steps(train, frames):
    """Peak-to-peak of each pulse right after a phase flip against its symbol's steady pulses.

    A steady pulse follows at least STEADY_RUN pulses of its own symbol. Returns the worst
    step in dB, by magnitude and with its sign, of the 0-to-1 flips and of the 1-to-0 flips
    other than the first after reset, and of that first flip.
    """
    frames = np.asarray(frames)
    bits, run, pp = train.bits[frames], train.run[frames], train.pp[frames]
    flip, first = train.flip[frames], train.first_flip[frames]
    steps = {"01": [], "10": [], "first": []}
    for symbol in (0, 1):
        steady = pp[(bits == symbol) & (run >= STEADY_RUN)]
        if not len(steady):
            raise MeasurementError(f"no steady '{symbol}' pulse to compare the flips with")
        reference = np.median(steady)
        for n in np.nonzero((bits == symbol) & flip)[0]:
            key = "first" if first[n] else ("01" if symbol else "10")
            steps[key].append(20 * np.log10(pp[n] / reference))
    names = {"01": "0-to-1 flip", "10": "1-to-0 flip", "first": "first flip after reset"}
    for key, found in steps.items():
        if not found:
            raise MeasurementError(f"the frames hold no {names[key]}")
    return _worst(steps["01"]), _worst(steps["10"]), steps["first"][0]


def gap_floor(train, frames):
    """The largest envelope in any gap as a share of its pulse's peak, which the pulse's tail
    puts at the start of the gap."""
    floors = train.floor[np.asarray(frames)]
    if np.any(np.isnan(floors)):
        raise MeasurementError("a gap between pulses could not be found")
    return float(floors.max())


def flip_margins(time, waves, train):
    """Margins of each phase flip at the mixer gates to the IF pulses on either side.

    The LO phase at the gates is demodulated against the LO pins over one LO period.
    Returns (index of the pulse after the flip, time from the previous pulse's 10% fall
    to the flip, time from the flip to the next pulse's 10% rise) for every change of bit.
    """
    reference = waves["lop"] - waves["lon"]
    reference = reference - reference.mean()
    width = int(round(lo_period(time, waves) / (time[1] - time[0])))
    gates = waves["loa"] - waves["lob"]
    quadrature = np.imag(analytic(reference))
    phasor = moving_mean(gates * reference, width) + 1j * moving_mean(gates * quadrature, width)

    centre = (train.if_rise + train.if_fall) / 2
    valid = np.isfinite(centre)
    at = np.interp(centre[valid], time, phasor.real) + 1j * np.interp(centre[valid], time, phasor.imag)
    ones, zeros = at[train.bits[valid] == 1], at[train.bits[valid] == 0]
    if not len(ones) or not len(zeros):
        raise MeasurementError("flip margins need both symbols")
    axis = np.mean(ones) - np.mean(zeros)
    state = np.real(phasor * np.conj(axis))
    state -= (np.real(np.mean(ones) * np.conj(axis)) + np.real(np.mean(zeros) * np.conj(axis))) / 2

    margins = []
    for n in range(1, len(train.bits)):
        if train.bits[n] == train.bits[n - 1]:
            continue
        if not (np.isfinite(train.if_fall[n - 1]) and np.isfinite(train.if_rise[n])):
            margins.append((n, -train.period / 2, -train.period / 2))
            continue
        window = (time >= centre[n - 1]) & (time <= centre[n])
        flips = crossings(time[window], state[window], 0.0, rising=bool(train.bits[n]))
        if not len(flips):
            margins.append((n, -train.period / 2, -train.period / 2))
            continue
        margins.append((n, flips[0] - train.if_fall[n - 1], train.if_rise[n] - flips[-1]))
    return margins


def power(time, vdd, idd, start, stop):
    """Mean power drawn from the supply between two times, in watts."""
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the power window")
    return float(-np.mean(vdd[inside] * idd[inside]))
