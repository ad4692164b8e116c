"""Port match from an impedance sweep."""

import numpy as np
import skrf

from .waves import MeasurementError


def s11_db(frequency, impedance, reference=100.0):
    """|S11| in dB of a one-port impedance against a real reference."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           z=impedance.reshape(-1, 1, 1), z0=reference)
    return 20 * np.log10(np.abs(network.s[:, 0, 0]))


def worst_s11_db(frequency, impedance, low, high, reference=100.0):
    """The worst |S11| in dB between two frequencies."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {low / 1e9:g} and {high / 1e9:g} GHz")
    return float(np.max(s11_db(frequency[inside], impedance[inside], reference)))
