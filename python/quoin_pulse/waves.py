"""Reading ngspice wrdata files and basic waveform operations."""

import math
from pathlib import Path

import numpy as np


STEP = 1e-12
TRAIN = ["clk", "rst", "data", "mode", "out", "pulse", "out1", "out2", "lop", "lon"]


class MeasurementError(Exception):
    """A figure can't be computed from the waveforms given."""


def read_wrdata(path, names, nested=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the requested columns, by lower-case name.
    A nested sweep (nested=True) restarts its scale for each outer value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: holds no waveform rows")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in its header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")

    scale = table[:, 0]
    if not nested and np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: its scale runs backwards")
    return scale, {name.lower(): table[:, header.index(name.lower())] for name in names}


def read_train(path, extra=()):
    """A transmitter bench's record on a uniform 1 ps grid, with rst renamed rst_n."""
    time, columns = read_wrdata(path, TRAIN + list(extra))
    grid, waves = uniform(time, columns, STEP)
    waves["rst_n"] = waves.pop("rst")
    return grid, waves


def uniform(time, columns, step):
    """The columns interpolated onto a uniform grid of the given step."""
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, {name: np.interp(grid, time, values) for name, values in columns.items()}


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def analytic(values):
    """The analytic signal, by the discrete Hilbert transform."""
    count = len(values)
    weights = np.zeros(count)
    weights[0] = 1.0
    if count % 2 == 0:
        weights[count // 2] = 1.0
        weights[1:count // 2] = 2.0
    else:
        weights[1:(count + 1) // 2] = 2.0
    return np.fft.ifft(np.fft.fft(values) * weights)


def moving_mean(values, width):
    """Mean over a centred window of width samples."""
    width = max(int(width), 1)
    kernel = np.ones(width) / width
    return np.convolve(values, kernel, mode="same")
