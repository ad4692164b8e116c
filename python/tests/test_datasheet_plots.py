import numpy as np
import pytest

from quoin_pulse import datasheet_plots
from quoin_pulse.waves import MeasurementError


def test_mask_levels_and_edges():
    inside = {0.5: -41.3, 1.2: -75.3, 1.8: -53.3, 2.5: -51.3, 4.0: -41.3, 10.0: -41.3, 11.0: -51.3, 20.0: -51.3}
    for ghz, limit in inside.items():
        assert datasheet_plots.mask_dbm_per_mhz(ghz * 1e9) == limit
    # on an edge the lower limit holds
    edges = {0.96: -75.3, 1.61: -75.3, 1.99: -53.3, 3.1: -51.3, 10.6: -51.3}
    for ghz, limit in edges.items():
        assert datasheet_plots.mask_dbm_per_mhz(ghz * 1e9) == limit
    assert list(datasheet_plots.mask_dbm_per_mhz([3.09e9, 3.11e9])) == [-51.3, -41.3]


def test_peak_sits_on_the_mask():
    level = datasheet_plots.aligned_db([0.0, 2e-12, 4e-12, 1e-13])
    assert level[2] == pytest.approx(-41.3)
    assert level[1] == pytest.approx(-41.3 - 10 * np.log10(2))
    assert level[3] == pytest.approx(-41.3 - 10 * np.log10(40))
    with pytest.raises(MeasurementError, match="no signal"):
        datasheet_plots.aligned_db(np.zeros(4))


def test_missing_inputs_fail(tmp_path, capsys):
    with pytest.raises(MeasurementError, match="run.sp: no such file"):
        datasheet_plots.pulse_corners([tmp_path / "typ"], tmp_path / "pulses.png")
    with pytest.raises(MeasurementError, match="no run folder"):
        datasheet_plots.s11_sweep([], tmp_path / "s11.png")
    with pytest.raises(MeasurementError, match="run.sp: no such file"):
        datasheet_plots.flip_frames(tmp_path / "slow", tmp_path / "flip.png")
    with pytest.raises(MeasurementError, match="no such record file"):
        datasheet_plots.spectrum_mask(tmp_path / "psd.txt", tmp_path / "psd.png")

    # a run folder that has its deck but not the waveforms
    folder = tmp_path / "tx_s11" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    (folder / "cells.spice").write_text("* The cells of bench tx_s11\n* qp_core, extracted by the project\n")
    assert datasheet_plots.main(["--s11", str(folder), "--out", str(tmp_path)]) == 1
    assert "tx_s11.dat: no such waveform file" in capsys.readouterr().out
    assert not (tmp_path / "s11.png").exists()


def test_flip_frames_plot(tmp_path):
    from synthetic import train, write_wrdata

    bits = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0]
    time, waves, _, _ = train(data=[0] * 4 + bits + [0], reset=2)
    waves["rst"] = waves.pop("rst_n")
    folder = tmp_path / "slow"
    folder.mkdir()
    write_wrdata(folder / "tx_flip.dat", time, waves)
    (folder / "run.sp").write_text("* run at ss, 1.08 V, -20 C\n")
    (folder / "cells.spice").write_text("* The cells of bench tx_flip\n* qp_core, extracted by the project\n")
    datasheet_plots.flip_frames(folder, tmp_path / "flip.png", lead=14.9e-9)
    assert (tmp_path / "flip.png").stat().st_size > 10000
