import math

import numpy as np
import pytest

from quoin_pulse import model
from quoin_pulse.waves import MeasurementError

from synthetic import write_wrdata

LO = 4e9
PERIOD = 1 / LO


def square(time, phase, duty, vdd=1.2, reference=0.0):
    """A rail-to-rail LO square wave whose 50% rise sits phase after each reference zero crossing."""
    position = ((time - reference - phase) / PERIOD) % 1.0
    return vdd * (position < duty)


def lo_record(path, phases, duties, flip=0.2e-9, skip_din=False):
    """The LO block bench's columns, DATA high from 60 to 70 ns."""
    time = np.arange(52e-9, 98e-9, 1e-12)
    state = (time >= 60e-9 + flip) & (time < 70e-9 + flip)
    sine = np.sin(2 * math.pi * LO * time)
    loa = np.where(state, square(time, phases["loa_1"], duties[0]),
                   square(time, phases["loa_0"], duties[0], reference=PERIOD / 2))
    lob = np.where(state, square(time, phases["lob_1"], duties[1], reference=PERIOD / 2),
                   square(time, phases["lob_0"], duties[1]))
    columns = {"ifp": 0.3 * (time > 80e-9), "din": 1.2 * ((time >= 60e-9) & (time < 70e-9)),
               "d": 1.2 * state, "out1": np.where(state, 0.6 + 0.3 * sine, 0.6 - 0.3 * sine),
               "out2": np.where(state, 0.6 - 0.3 * sine, 0.6 + 0.3 * sine), "loa": loa, "lob": lob,
               "ga": 0.7 + 0.9 * (loa - loa.mean()), "gb": 0.7 + 0.9 * (lob - lob.mean()),
               "rf": 0.002 * (loa - lob), "out": 0.1 * sine * (time > 80e-9)}
    if skip_din:
        columns.pop("din")
    write_wrdata(path, time, columns, every=1)


PHASES = {"loa_1": 40e-12, "loa_0": 46e-12, "lob_1": 41e-12, "lob_0": 47e-12}


def test_lo_figures_known_phases_duties_and_flip(tmp_path):
    lo_record(tmp_path / "lo.dat", PHASES, (0.45, 0.47), flip=0.2e-9)
    figures = model.lo_figures(tmp_path, 1.2)
    for key, value in PHASES.items():
        node, state = key.split("_")
        assert figures[f"{node}_phase_{state}"] == pytest.approx(value, abs=1e-12)
    assert figures["loa_duty"] == pytest.approx(0.45, abs=0.005)
    assert figures["lob_duty"] == pytest.approx(0.47, abs=0.005)
    # OUT1 switches sines 0.2 ns after DATA; a factor of 2 or a sign would miss by far more
    assert figures["flip"] == pytest.approx(0.2e-9, abs=15e-12)
    assert figures["feedthrough"] == pytest.approx(0.002, rel=1e-3)
    assert (tmp_path / "lo_ifp.tab").is_file()


def test_lo_figures_swapped_states_move_the_phases(tmp_path):
    swapped = {"loa_1": 46e-12, "loa_0": 40e-12, "lob_1": 47e-12, "lob_0": 41e-12}
    lo_record(tmp_path / "lo.dat", swapped, (0.47, 0.45))
    figures = model.lo_figures(tmp_path, 1.2)
    assert figures["loa_phase_1"] > figures["loa_phase_0"]
    assert figures["loa_duty"] > figures["lob_duty"]


def test_lo_figures_missing_column_fails(tmp_path):
    lo_record(tmp_path / "lo.dat", PHASES, (0.45, 0.47), skip_din=True)
    with pytest.raises(MeasurementError, match="no column din"):
        model.lo_figures(tmp_path, 1.2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such waveform file"):
        model.pulse_table(tmp_path)


def test_lo_amplitude_and_stair():
    time = np.arange(0, 100e-9, 1e-12)
    steps = np.array([0.0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45])
    levels = steps[np.searchsorted(model.STAIR_STARTS, time, side="right")]
    out = 0.05 + levels * np.sin(2 * math.pi * LO * time + 0.7)
    assert model.lo_amplitude(time, out, 91.25e-9, 92.5e-9) == pytest.approx(0.35, rel=1e-4)
    assert model.stair(time, out) == pytest.approx([0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45], rel=1e-3)
    with pytest.raises(MeasurementError, match="no samples"):
        model.lo_amplitude(time, out, 200e-9, 201e-9)


def test_pulse_table_from_the_clock_rise(tmp_path):
    step = 1e-12
    time = np.arange(62.5e-9, 70.5e-9, step)
    rises = 62.75e-9 + 2.5e-9 * np.arange(4) + 31.25e-12
    clk = np.zeros_like(time)
    pulse = np.zeros_like(time)
    for rise in rises:
        clk[(time >= rise) & (time < rise + 1.25e-9)] = 1.2
        pulse += 0.35 * np.exp(-((time - rise - 1.8e-9) ** 2) / (2 * (0.25e-9) ** 2))
    write_wrdata(tmp_path / "pg.dat", time, {"clk": clk, "pulse": pulse, "out": 0 * time}, every=1)
    table, start, period = model.pulse_table(tmp_path)
    assert period == pytest.approx(2.5e-9, abs=2e-12)
    assert len(table) == 500
    assert start == pytest.approx(rises[-2], abs=2e-12)
    assert np.argmax(table) * model.STEP == pytest.approx(1.8e-9, abs=6e-12)
    assert table.max() == pytest.approx(0.35, rel=0.01)


def test_switch_fit_recovers_the_law(tmp_path):
    gate = np.tile(np.arange(0, 1.41, 0.01), 6)
    source = np.repeat(np.arange(0, 0.51, 0.1), 141)
    beta, vt0, slope = 0.015, 0.5, 0.1
    conductance = beta * np.maximum(gate - source - (vt0 + slope * source), 0) + 1e-9
    write_wrdata(tmp_path / "switch.dat", gate, {"vgate": gate, "vsource": source, "gds": conductance}, every=1)
    fit = model.switch_fit(tmp_path)
    assert fit["beta"] == pytest.approx(beta, rel=0.02)
    assert fit["vt0"] == pytest.approx(vt0, abs=0.01)
    assert fit["vt_slope"] == pytest.approx(slope, abs=0.02)


def test_tank_fit_recovers_a_parallel_rlc():
    frequency = np.linspace(1e9, 8e9, 401)
    f0, q, r0 = 4.1e9, 0.7, 50.0
    w0 = 2 * math.pi * f0
    capacitance, inductance = q / (w0 * r0), r0 / (w0 * q)
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / r0 + 1j * (omega * capacitance - 1 / (omega * inductance)))
    fit = model.tank_fit(frequency, impedance)
    assert fit["f0"] == pytest.approx(f0, rel=1e-3)
    assert fit["q"] == pytest.approx(q, rel=1e-3)
    assert fit["r0"] == pytest.approx(r0, rel=1e-3)
    assert fit["fit_error_db"] < 0.01
    with pytest.raises(MeasurementError, match="too few points"):
        model.tank_fit(frequency[:50], impedance[:50])


def test_da_table_needs_whole_sweeps(tmp_path):
    vd = np.tile(np.arange(-0.8, 0.8001, 0.01), 5)
    vc = np.repeat(np.arange(-0.1, 0.3001, 0.1), 161)
    current = 4e-3 * np.tanh(vd / 0.25)
    write_wrdata(tmp_path / "da_dc.dat", vd, {"vd": vd, "vc": vc, "ip": 5e-3 - current, "in": 5e-3 + current},
                 every=1)
    table = model.da_table(tmp_path)
    assert table.shape == (161, 5)
    # (in - ip) / 2 is the current into OUTP, so a positive vd gives a positive entry
    assert table[120, 1] == pytest.approx(4e-3 * math.tanh(0.4 / 0.25), rel=1e-3)
    assert table[40, 1] == pytest.approx(-table[120, 1], rel=1e-6)
    keep = vc < 0.25
    write_wrdata(tmp_path / "da_dc.dat", vd[keep], {"vd": vd[keep], "vc": vc[keep], "ip": 0 * vd[keep],
                                                    "in": 0 * vd[keep]}, every=1)
    with pytest.raises(MeasurementError, match="not whole"):
        model.da_table(tmp_path)


@pytest.mark.parametrize("model_mv, circuit_mv, sign", [(400.0, 421.0, -1), (421.0, 400.0, 1)])
def test_vpp_error_in_both_orders(model_mv, circuit_mv, sign):
    size, ratio = model.vpp_error(model_mv, circuit_mv)
    assert size == pytest.approx(0.4444, abs=1e-3)
    assert ratio == pytest.approx(sign * size)
    with pytest.raises(MeasurementError):
        model.vpp_error(0.0, circuit_mv)
