import pytest

from quoin_pulse.crossings import read_figures, row_lines, worst
from quoin_pulse.waves import MeasurementError


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ndelta_ns = 0.9\nwidth_ns = 1.2\nwidth_ns = 1.3\nNote: delta_ns 5\n")
    assert read_figures(log) == {"delta_ns": [0.9], "width_ns": [1.2, 1.3]}


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such log"):
        read_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("delta_ns = 0.9x\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures(tmp_path / "run.log")


def test_worst_picks_each_extreme_once():
    pg = {"a": {"width_ns": [1.2], "out_vpp_mv": [400]},
          "b": {"width_ns": [1.5], "out_vpp_mv": [380]},
          "c": {"width_ns": [1.1], "out_vpp_mv": [420]},
          "d": {"width_ns": [1.3], "out_vpp_mv": [350]}}
    assert worst(pg) == ["b", "c", "d"]
    # the same extremes in the other order of entry
    assert worst(dict(reversed(list(pg.items())))) == ["b", "c", "d"]
    # where the longest pulse also has the least swing, the next least is taken
    pg["b"]["out_vpp_mv"] = [300]
    assert worst(pg) == ["b", "c", "d"]


def test_worst_needs_three_crossings():
    with pytest.raises(MeasurementError, match="only 2 crossings"):
        worst({"a": {"width_ns": [1.2], "out_vpp_mv": [1]}, "b": {"width_ns": [1.3], "out_vpp_mv": [2]}, "c": None})


def test_row_verdicts(tmp_path):
    out = tmp_path / "signoff.out"
    out.write_text("pg_timing x: delta_ns=1.15\n"
                   "row pg_delta, missed on the schematic: 1.15165 ns (at least 0.75, at most 1.1) at fs_cold_low_wcs\n"
                   "row pg_delta_fast_low, met on the schematic: 0.92 ns (at least 0.75, at most 1.1) at ff vdd=1.08\n"
                   "row tail_current, met: 7.34 mA (at least 6.4) at ff_hot; 13 values from 7.3 to 12\n"
                   "row correlation, not measured: 2 of 9 runs gave no value: at ss sample 1, it failed\n")
    rows = row_lines(out)
    assert rows[0] == ("pg_delta", "missed", "1.15165 ns (at least 0.75, at most 1.1) at fs_cold_low_wcs")
    assert rows[1][1] == "met" and rows[1][2].endswith("at ff vdd=1.08")
    assert rows[2] == ("tail_current", "met", "7.34 mA (at least 6.4) at ff_hot; 13 values from 7.3 to 12")
    assert rows[3][:2] == ("correlation", "not measured")
