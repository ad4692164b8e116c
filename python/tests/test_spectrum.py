import math

import numpy as np
import pytest

from quoin_pulse import pulses, spectrum
from quoin_pulse.__main__ import main
from quoin_pulse.waves import MeasurementError

from synthetic import SIGMA_PER_WIDTH

STEP = 5e-12
PERIOD = 2.5e-9
SEGMENT = 20000


def gaussian_train(carrier, width, periods=4, amplitude=0.2):
    """PRBS-7 BPSK pulses, one per 2.5 ns, with a Gaussian envelope of 10%-10% width on a carrier.

    The envelopes are laid down by a circular convolution over whole PRBS periods, so every
    pulse keeps both tails and the record repeats exactly.
    """
    per_pulse = int(round(PERIOD / STEP))
    signs = 2 * np.array(pulses.prbs7(127) * periods) - 1
    count = len(signs) * per_pulse
    impulses = np.zeros(count)
    impulses[per_pulse // 2::per_pulse] = signs
    time = np.arange(count) * STEP
    lag = np.minimum(time, count * STEP - time)
    shape = np.exp(-lag ** 2 / (2 * (width * SIGMA_PER_WIDTH) ** 2))
    envelope = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(shape), count)
    return amplitude * envelope * np.cos(2 * math.pi * carrier * time)


def tones(pairs, count=100000):
    time = np.arange(count) * STEP
    return sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in pairs)


def write_record(path, volts, header="# step_ps=5 lo_ghz=4 pulses=508"):
    microvolts = np.round(1e6 * np.asarray(volts)).astype(np.int64)
    path.write_text(header + "\n" + "\n".join(map(str, microvolts)) + "\n")
    return path


def measured(volts):
    return dict(spectrum.figures(*spectrum.welch(volts, STEP, SEGMENT)))


def half_band(width):
    # |P(f)|^2 of a Gaussian falls as exp(-(2 pi sigma f)^2), so 10 dB down at sqrt(ln 10) / (2 pi sigma)
    return math.sqrt(math.log(10)) / (2 * math.pi * width * SIGMA_PER_WIDTH)


def psd_command(capsys, *argv):
    code = main(["psd", *argv])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return code, printed, {name: float(value) for name, value in values.items()}


def test_tone_level_and_total_power():
    # a bin-centred tone of amplitude A: A^2 / 2 in all, over a periodic Hann's 1.5-bin noise bandwidth at the peak
    freq, psd = spectrum.welch(tones([(4e9, 0.1)]), STEP, SEGMENT)
    assert freq[1] == pytest.approx(10e6)
    assert freq[np.argmax(psd)] == pytest.approx(4e9)
    assert psd.max() == pytest.approx(0.1 ** 2 / 2 / 15e6, rel=1e-6)
    assert np.sum(psd) * freq[1] == pytest.approx(0.1 ** 2 / 2, rel=1e-6)


@pytest.mark.parametrize("width", [1.1e-9, 1.4e-9, 1.8e-9])
def test_band_of_gaussian_pulse_train(tmp_path, capsys, width):
    path = write_record(tmp_path / "psd.txt", gaussian_train(4e9, width))
    code, printed, values = psd_command(capsys, "--record", str(path))
    assert code == 0, printed
    half = half_band(width) / 1e9
    assert values["f_low_ghz"] == pytest.approx(4 - half, abs=0.005)
    assert values["f_high_ghz"] == pytest.approx(4 + half, abs=0.005)
    assert values["bw_10db_ghz"] == pytest.approx(2 * half, abs=0.005)


def test_carrier_shift_moves_both_edges():
    centred = measured(gaussian_train(4e9, 1.4e-9))
    shifted = measured(gaussian_train(4.35e9, 1.4e-9))
    assert shifted["f_low_ghz"] - centred["f_low_ghz"] == pytest.approx(0.35, abs=0.002)
    assert shifted["f_high_ghz"] - centred["f_high_ghz"] == pytest.approx(0.35, abs=0.002)
    assert shifted["bw_10db_ghz"] == pytest.approx(centred["bw_10db_ghz"], abs=0.002)
    assert shifted["f_low_ghz"] == pytest.approx(4.35 - half_band(1.4e-9) / 1e9, abs=0.005)


def test_walk_stops_at_the_first_bin_below():
    # tones 3 dB under the pulses' peak, outside their band, must not widen it
    train = gaussian_train(4e9, 1.4e-9)
    alone = measured(train)
    peak = spectrum.welch(train, STEP, SEGMENT)[1].max()
    amplitude = math.sqrt(2 * 15e6 * 0.5 * peak)
    with_tones = measured(train + tones([(2.5e9, amplitude), (5.5e9, amplitude)], count=len(train)))
    for name in ("f_low_ghz", "f_high_ghz"):
        assert with_tones[name] == pytest.approx(alone[name], abs=1e-4)


def test_offset_is_removed():
    centred = measured(gaussian_train(4e9, 1.4e-9))
    offset = measured(gaussian_train(4e9, 1.4e-9) + 0.3)
    for name in ("f_low_ghz", "f_high_ghz", "lowband_db"):
        assert offset[name] == pytest.approx(centred[name], abs=1e-3)


@pytest.mark.parametrize("loud, quiet", [(1.0e9, 1.5e9), (1.5e9, 1.0e9)])
def test_lowband_of_known_tones(loud, quiet):
    # the tones just outside 0.96 to 1.61 GHz are louder and must not count
    volts = tones([(4e9, 0.1), (loud, 1e-3), (quiet, 3e-4), (0.94e9, 0.01), (1.63e9, 0.01)])
    assert measured(volts)["lowband_db"] == pytest.approx(40.0, abs=0.02)


def test_plot_option_writes_a_png(tmp_path, capsys):
    path = write_record(tmp_path / "psd.txt", gaussian_train(4e9, 1.4e-9, periods=2))
    code, printed, values = psd_command(capsys, "--record", str(path), "--plot", str(tmp_path / "psd.png"))
    assert code == 0, printed
    assert set(values) == {"bw_10db_ghz", "f_low_ghz", "f_high_ghz", "lowband_db"}
    assert (tmp_path / "psd.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_record_fails(tmp_path, capsys):
    code, printed, values = psd_command(capsys, "--record", str(tmp_path / "none.txt"))
    assert code == 1 and "no such record file" in printed and not values
    code, printed, _ = psd_command(capsys)
    assert code == 1 and "--record" in printed


@pytest.mark.parametrize("header, message", [
    ("step_ps=5 lo_ghz=4", "no header line"),
    ("# lo_ghz=4 pulses=8128", "no step_ps"),
    ("# step_ps=five", "not a number"),
    ("# step_ps=-5", "not a positive"),
    ("# step_ps 5", "not key=value"),
])
def test_garbled_header_fails(tmp_path, capsys, header, message):
    path = write_record(tmp_path / "psd.txt", tones([(4e9, 0.1)]), header)
    with pytest.raises(MeasurementError, match=message):
        spectrum.read_record(path)
    code, printed, values = psd_command(capsys, "--record", str(path))
    assert code == 1 and message in printed and not values


@pytest.mark.parametrize("line", ["12.5", "abc", "", "1_000", "3 4"])
def test_garbled_sample_fails(tmp_path, line):
    path = write_record(tmp_path / "psd.txt", tones([(4e9, 0.1)]))
    lines = path.read_text().splitlines()
    lines[500] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":501: not an integer sample"):
        spectrum.read_record(path)


def test_short_record_fails(tmp_path, capsys):
    # eight half-overlapped 100 ns segments need 90000 samples at 5 ps
    path = write_record(tmp_path / "psd.txt", tones([(4e9, 0.1)], count=90000))
    volts, step, keys = spectrum.read_record(path)
    assert len(volts) == 90000 and step == pytest.approx(5e-12) and keys["lo_ghz"] == "4"
    path = write_record(tmp_path / "psd.txt", tones([(4e9, 0.1)], count=89999))
    code, printed, _ = psd_command(capsys, "--record", str(path))
    assert code == 1 and "fewer than the 90000" in printed
    write_record(path, [])
    with pytest.raises(MeasurementError, match="fewer than"):
        spectrum.read_record(path)
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        spectrum.read_record(path)


def test_silent_record_fails(tmp_path):
    path = write_record(tmp_path / "psd.txt", np.zeros(100000))
    with pytest.raises(MeasurementError, match="no signal"):
        spectrum.record_spectrum(path)
