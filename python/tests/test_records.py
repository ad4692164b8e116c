import pytest

from quoin_pulse.records import collect, report, summary
from quoin_pulse.waves import MeasurementError


def fake_runs(folder, bench, runs, status=1, verdicts=""):
    for run, text in runs.items():
        path = folder / "spec" / bench / run
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)
    (folder / "signoff.out").write_text(verdicts + f"signoff sim exit status {status}\n")


def test_worst_of_each_corner_in_either_order(tmp_path):
    for order, folder in ((("0.97", "0.94"), tmp_path / "a"), (("0.94", "0.97"), tmp_path / "b")):
        fake_runs(folder, "tx_sym", {"slow_sample_1": f"correlation = {order[0]}\n",
                                     "slow_sample_2": f"correlation = {order[1]}\n",
                                     "fast_sample_1": "correlation = 0.99\n"})
        table = summary(collect([folder], "tx_sym"), "correlation", min)
        assert table["slow"] == (0.94, 2, 0) and table["fast"] == (0.99, 1, 0)
    assert summary(collect([tmp_path / "a"], "tx_sym"), "correlation", max)["slow"][0] == 0.97


def test_a_run_without_figures_is_listed_as_failed(tmp_path):
    fake_runs(tmp_path, "tx_prbs", {"slow_tlo_62.5p": "Error: the envelope in the gap is 5.2% of its peak\n",
                                    "slow_tlo_125p": "correlation = 0.995\nflip_step_01_db = 0.05\n"},
              verdicts="row prbs_symmetry, met: 0.995 (at least 0.99) at slow tlo=125p\n")
    table = summary(collect([tmp_path], "tx_prbs"), "correlation", min)
    assert table["slow_tlo_62.5p"] == (None, 1, 1) and table["slow_tlo_125p"] == (0.995, 1, 0)
    out = tmp_path / "record.md"
    report(out, "LO phase", "tx_prbs with the LO later.", [tmp_path], "tx_prbs", ["correlation", "flip_step_01_db"],
           "correlation", "min", "abc1234")
    text = out.read_text()
    assert "| slow_tlo_62.5p | failed | failed |" in text
    assert "- slow_tlo_62.5p: Error: the envelope in the gap is 5.2% of its peak" in text
    assert "| slow_tlo_125p | 0.995 | 0.05 |" in text
    assert "exited with status 1" in text and "| prbs_symmetry | met |" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no runs of tx_sym"):
        collect([tmp_path], "tx_sym")
    fake_runs(tmp_path, "tx_sym", {"typ_sample_1": "correlation = 0.99x\n"})
    with pytest.raises(MeasurementError, match="not a number"):
        collect([tmp_path], "tx_sym")
    (tmp_path / "spec" / "tx_sym" / "typ_sample_1" / "post.log").write_text("correlation = 0.99\n")
    (tmp_path / "signoff.out").write_text("row correlation, met: 0.99\n")
    with pytest.raises(MeasurementError, match="no exit status"):
        report(tmp_path / "r.md", "t", "a.", [tmp_path], "tx_sym", ["correlation"], "correlation", "min", "x")
