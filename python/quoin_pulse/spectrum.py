"""Power spectrum of the model's long PRBS record and its -10 dB band."""

import re
from pathlib import Path

import numpy as np

from .waves import MeasurementError

# A 100 ns segment gives 10 MHz bins at any step. It is shorter than one PRBS-7 period
# (317.5 ns at 400 MHz), so the Hann window spans several of the 3.15 MHz lines in every
# bin and the averaged spectrum follows the single pulse's |P(f)|^2.
SEGMENT_SECONDS = 100e-9
MIN_SEGMENTS = 8
BAND_DROP_DB = 10.0
LOWBAND_HZ = (0.96e9, 1.61e9)

SAMPLE = re.compile(r"\s*[-+]?[0-9]+\s*")


def segment_length(step):
    """Samples in one Welch segment at the given time step."""
    return int(round(SEGMENT_SECONDS / step))


def _header(path, line):
    if not line.startswith("#"):
        raise MeasurementError(f"{path}:1: no header line ('# step_ps=5 ...') ahead of the samples")
    keys = {}
    for word in line[1:].split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MeasurementError(f"{path}:1: '{word}' in the header is not key=value")
        keys[key] = value
    if "step_ps" not in keys:
        raise MeasurementError(f"{path}:1: the header gives no step_ps")
    try:
        step = float(keys["step_ps"]) * 1e-12
    except ValueError:
        raise MeasurementError(f"{path}:1: step_ps={keys['step_ps']} is not a number") from None
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"{path}:1: step_ps={keys['step_ps']} is not a positive time step")
    return step, keys


def read_record(path):
    """The differential output in volts, the time step in seconds and the header keys of a model record.

    The file holds a header line ('# step_ps=5 lo_ghz=4 pulses=8128') and then one integer
    a line, the output in microvolts at each step.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record file")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: the record is empty")
    step, keys = _header(path, lines[0].strip())

    body = lines[1:]
    for number, line in enumerate(body, start=2):
        if not SAMPLE.fullmatch(line):
            raise MeasurementError(f"{path}:{number}: not an integer sample: '{line.strip()[:40]}'")
    try:
        microvolts = np.array([int(line) for line in body], dtype=np.int64)
    except OverflowError:
        raise MeasurementError(f"{path}: a sample does not fit in 64 bits") from None

    segment = segment_length(step)
    needed = (MIN_SEGMENTS + 1) * (segment // 2)
    if len(microvolts) < needed:
        raise MeasurementError(f"{path}: {len(microvolts)} samples, fewer than the {needed} that "
                               f"{MIN_SEGMENTS} half-overlapped segments of {segment} need")
    return 1e-6 * microvolts, step, keys


def welch(samples, step, segment):
    """One-sided power spectral density by Welch's method, in units squared per hertz.

    Segments are Hann-windowed with 50% overlap, and each loses its own mean first.
    Returns the bin frequencies in hertz and the density.
    """
    samples = np.asarray(samples, dtype=float)
    segment = int(segment)
    if segment < 4:
        raise MeasurementError(f"a Welch segment of {segment} samples is too short")
    if len(samples) < segment:
        raise MeasurementError(f"{len(samples)} samples do not fill one {segment}-sample segment")
    hop = segment // 2
    count = (len(samples) - segment) // hop + 1

    # periodic Hann, so a tone on a bin centre leaks into its two neighbours only
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    power = np.zeros(segment // 2 + 1)
    for start in range(0, count * hop, hop):
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft(window * (piece - piece.mean()))) ** 2

    density = power * step / (count * np.sum(window ** 2))
    density[1:] *= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, step), density


def _edge(freq, level, inside, outside, drop):
    """Frequency where level crosses -drop between two neighbouring bins, interpolated in dB."""
    fraction = (level[inside] + drop) / (level[inside] - level[outside])
    return freq[inside] + fraction * (freq[outside] - freq[inside])


def figures(freq, psd):
    """The -10 dB band around the spectrum's peak and the 0.96 to 1.61 GHz rejection.

    Each edge is the first bin below peak - 10 dB on its side of the peak. Returns
    (name, value) pairs: bw_10db_ghz, f_low_ghz, f_high_ghz, lowband_db.
    """
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if len(freq) != len(psd) or len(psd) < 3:
        raise MeasurementError("the spectrum needs at least three bins, with one frequency for each")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasurementError("the spectrum holds a negative or non-finite density")
    top = int(np.argmax(psd))
    peak = psd[top]
    if peak <= 0:
        raise MeasurementError("the record holds no signal")

    with np.errstate(divide="ignore"):
        level = 10 * np.log10(psd / peak)
    below = level < -BAND_DROP_DB
    lower = np.nonzero(below[:top])[0]
    upper = np.nonzero(below[top:])[0]
    if not len(lower):
        raise MeasurementError(f"the spectrum stays within {BAND_DROP_DB:g} dB of its peak down to "
                               f"{freq[0] / 1e9:g} GHz")
    if not len(upper):
        raise MeasurementError(f"the spectrum stays within {BAND_DROP_DB:g} dB of its peak up to "
                               f"{freq[-1] / 1e9:g} GHz")
    low_bin, high_bin = lower[-1], top + upper[0]
    f_low = _edge(freq, level, low_bin + 1, low_bin, BAND_DROP_DB)
    f_high = _edge(freq, level, high_bin - 1, high_bin, BAND_DROP_DB)

    band = (freq >= LOWBAND_HZ[0]) & (freq <= LOWBAND_HZ[1])
    if not np.any(band):
        raise MeasurementError(f"no bin lies from {LOWBAND_HZ[0] / 1e9:g} to {LOWBAND_HZ[1] / 1e9:g} GHz")
    if psd[band].max() <= 0:
        raise MeasurementError(f"the spectrum is exactly zero from {LOWBAND_HZ[0] / 1e9:g} to "
                               f"{LOWBAND_HZ[1] / 1e9:g} GHz, so its level there can't be given")

    return [("bw_10db_ghz", float(f_high - f_low) / 1e9),
            ("f_low_ghz", float(f_low) / 1e9),
            ("f_high_ghz", float(f_high) / 1e9),
            ("lowband_db", -float(level[band].max()))]


def record_spectrum(path):
    """Frequencies, density and figures of a model record."""
    samples, step, _ = read_record(path)
    freq, psd = welch(samples, step, segment_length(step))
    return freq, psd, figures(freq, psd)
