import numpy as np
import pytest

from quoin_pulse import ports, settle
from quoin_pulse.waves import MeasurementError


def test_s11_of_known_loads():
    frequency = np.array([3.5e9, 4.5e9])
    assert ports.worst_s11_db(frequency, np.array([150.0, 150.0]), 3.5e9, 4.5e9) == pytest.approx(20 * np.log10(0.2))
    for order in ([150.0, 50.0], [50.0, 150.0]):
        assert ports.worst_s11_db(frequency, np.array(order, dtype=complex), 3.5e9, 4.5e9) == pytest.approx(20 * np.log10(1 / 3))


def test_s11_band_is_honoured():
    frequency = np.linspace(3e9, 5e9, 21)
    impedance = np.full(21, 110.0 + 0j)
    impedance[0] = impedance[-1] = 10.0
    impedance[5] = 100 + 100j
    worst = ports.worst_s11_db(frequency, impedance, 3.5e9, 4.5e9)
    assert worst == pytest.approx(20 * np.log10(abs(100j / (200 + 100j))))
    with pytest.raises(MeasurementError):
        ports.worst_s11_db(frequency[:3], impedance[:3], 3.5e9, 4.5e9)


def test_settle_of_exponentials_in_either_order():
    time = np.arange(0, 300e-9, 1e-11)
    rises = np.arange(0, 300e-9, 2.5e-9)
    fast = 0.6 * (1 - np.exp(-time / 5e-9))
    slow = 0.6 * (1 - np.exp(-time / 20e-9))
    expected = 20e-9 * np.log(0.6 / 0.024)
    for nodes in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        seconds, slowest = settle.settle_time(time, nodes, rises, 0.0, 0.024)
        assert slowest == "slow"
        assert seconds == pytest.approx(expected, abs=3e-9)


def test_settle_ignores_ripple_around_the_mean():
    time = np.arange(0, 100e-9, 1e-12)
    rises = np.arange(0, 100e-9, 2.5e-9)
    ripple = 0.6 + 0.3 * np.sin(2 * np.pi * 4e9 * time)
    seconds, _ = settle.settle_time(time, {"gate": ripple}, rises, 0.0, 0.024)
    assert seconds == 0.0
