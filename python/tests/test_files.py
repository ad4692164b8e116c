import numpy as np
import pytest

from quoin_pulse import pulses
from quoin_pulse.__main__ import main
from quoin_pulse.waves import MeasurementError, read_wrdata

from synthetic import train, write_wrdata

DATA = [1, 0, 1, 1, 0, 0, 1, 0]


def record(path, **options):
    time, waves, _, _ = train(**options)
    waves["rst"] = waves.pop("rst_n")
    write_wrdata(path, time, waves)


def figures(capsys, *argv):
    code = main(list(argv))
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return code, printed, values


def test_missing_file_fails(tmp_path, capsys):
    code, printed, _ = figures(capsys, "tx_sym", "--dir", str(tmp_path))
    assert code == 1 and "no such waveform file" in printed


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 x.5\n 2e-12 1.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(path, ["v(a)"])
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12\n 2e-12 1.0\n")
    with pytest.raises(MeasurementError, match="values where the header has"):
        read_wrdata(path, ["v(a)"])
    path.write_text(" time v(b)\n 0.0 1.0\n 1e-12 1.0\n 2e-12 1.0\n")
    with pytest.raises(MeasurementError, match="no column v\\(a\\)"):
        read_wrdata(path, ["v(a)"])
    path.write_text("")
    with pytest.raises(MeasurementError, match="no waveform rows"):
        read_wrdata(path, ["v(a)"])


# two rises held in reset ahead of the DATA bits, so the first DATA bit is the first flip after reset
RESET = 2
PRBS_DATA, PRBS_MODES = [0] * RESET + DATA + [0] * 128, [0] * (RESET + 8) + [1] * 128
PRBS_LEAD = "9.9"


def test_tx_prbs_figures(tmp_path, capsys):
    record(tmp_path / "tx_prbs.dat", data=PRBS_DATA, modes=PRBS_MODES, supply_ma=9.0, reset=RESET)
    code, printed, values = figures(capsys, "tx_prbs", "--dir", str(tmp_path), "--lead-ns", PRBS_LEAD)
    assert code == 0, printed
    assert values["errors"] == [0] and values["data_errors"] == [0]
    assert len(values["width_ns"]) == 135
    assert np.allclose(values["width_ns"], 1.4, rtol=0.01)
    assert values["power_mw"][0] == pytest.approx(10.8, rel=1e-3)
    assert 380 < values["vpp_min_mv"][0] <= 400
    assert np.allclose(values["flip_lead_ns"], 0.375, atol=0.02)
    assert np.allclose(values["flip_trail_ns"], 0.575, atol=0.02)
    assert np.allclose(values["flip_margin_ns"], 0.375, atol=0.02)
    assert values["cm_gap_mv"][0] < 0.5


def test_tx_prbs_common_mode_ring(tmp_path, capsys):
    for ring in (0.01, 0.004):
        record(tmp_path / "tx_prbs.dat", data=PRBS_DATA, modes=PRBS_MODES, cm_ring=ring, reset=RESET)
        code, printed, values = figures(capsys, "tx_prbs", "--dir", str(tmp_path), "--lead-ns", PRBS_LEAD)
        assert code == 0, printed
        assert values["cm_gap_mv"][0] == pytest.approx(2e3 * ring, abs=0.5)


def test_tx_prbs_counts_an_inverted_train(tmp_path, capsys):
    record(tmp_path / "tx_prbs.dat", data=PRBS_DATA, modes=PRBS_MODES, invert=True, reset=RESET)
    code, printed, values = figures(capsys, "tx_prbs", "--dir", str(tmp_path), "--lead-ns", PRBS_LEAD)
    assert code == 0, printed
    assert values["errors"] == [127] and values["data_errors"] == [8]


def test_tx_prbs_needs_a_whole_period(tmp_path, capsys):
    data, modes = DATA + [0] * 60, [0] * 8 + [1] * 60
    record(tmp_path / "tx_prbs.dat", data=data, modes=modes)
    code, printed, _ = figures(capsys, "tx_prbs", "--dir", str(tmp_path), "--lead-ns", "4.9")
    assert code == 1 and "whole period" in printed


def test_tx_sym_figures(tmp_path, capsys):
    # the bench's clock runs one period past the pattern, so the last pulse has its gap
    # The file keeps every sample, since a 4 ps grid would move the clock edges that
    # place each frame by up to 4 ps and cost 0.005 of correlation.
    data = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0]
    time, waves, _, _ = train(data=data)
    waves["rst"] = waves.pop("rst_n")
    write_wrdata(tmp_path / "tx_sym.dat", time, waves, every=1)
    code, printed, values = figures(capsys, "tx_sym", "--dir", str(tmp_path), "--lead-ns", "4.9")
    assert code == 0, printed
    assert values["correlation"][0] == pytest.approx(1.0, abs=1e-3)
    assert values["errors"] == [0]
    assert np.allclose(values["width_ns"], 1.4, rtol=0.01)
    assert len(values["flip_lead_ns"]) == sum(a != b for a, b in zip(data, data[1:]))


def test_tx_flip_figures(tmp_path, capsys):
    # two rises in reset, two lead-in zeros, then the deck's pattern; the first flip is 6% up
    bits = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0]
    data = [0] * 4 + bits + [0]
    amplitudes = [0.2] * len(data)
    amplitudes[4] = 0.212
    time, waves, _, _ = train(data=data, amplitudes=amplitudes, reset=2)
    waves["rst"] = waves.pop("rst_n")
    write_wrdata(tmp_path / "tx_flip.dat", time, waves, every=1)
    code, printed, values = figures(capsys, "tx_flip", "--dir", str(tmp_path), "--lead-ns", "14.9")
    assert code == 0, printed
    assert values["errors"] == [0]
    assert values["flip_step_first_db"][0] == pytest.approx(20 * np.log10(1.06), abs=0.01)
    assert abs(values["flip_step_01_db"][0]) < 0.01 and abs(values["flip_step_10_db"][0]) < 0.01
    assert values["correlation"][0] == pytest.approx(1.0, abs=1e-3)
    # the known-answer case of the gap floor is in test_pulses; here it must be printed as the analysis gives it
    result = pulses.analyse(time, {**waves, "rst_n": waves["rst"]}, 14.9e-9)
    frames = np.nonzero(result.rises + 2 * result.period <= time[-1])[0]
    assert values["gap_floor_pct"][0] == pytest.approx(100 * pulses.gap_floor(result, frames), rel=1e-4)
    assert len(values["flip_margin_ns"]) == 6


def test_tx_flip_cut_short_fails(tmp_path, capsys):
    # the record ends before the pattern's second half, so no 1-to-0 flip has a steady '0' to compare with
    data = [0] * 4 + [1] * 7 + [0, 0]
    time, waves, _, _ = train(data=data, reset=2)
    waves["rst"] = waves.pop("rst_n")
    write_wrdata(tmp_path / "tx_flip.dat", time, waves)
    code, printed, _ = figures(capsys, "tx_flip", "--dir", str(tmp_path), "--lead-ns", "14.9")
    assert code == 1 and "steady '0'" in printed
    lines = (tmp_path / "tx_flip.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    (tmp_path / "tx_flip.dat").write_text("\n".join(lines) + "\n")
    code, printed, _ = figures(capsys, "tx_flip", "--dir", str(tmp_path), "--lead-ns", "14.9")
    assert code == 1 and "values where the header has" in printed
