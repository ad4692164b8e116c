import numpy as np
import pytest

from quoin_pulse import pulses
from quoin_pulse.waves import MeasurementError

from synthetic import SIGMA_PER_WIDTH, train

DATA = [1, 0, 1, 1, 0, 0, 1, 0]


def measure(**options):
    time, waves, bits, rises = train(**options)
    return pulses.analyse(time, waves, rises[0] - 1e-10), bits


def prbs_run(**options):
    data = DATA + [0] * 128
    modes = [0] * len(DATA) + [1] * 128
    return measure(data=data, modes=modes, **options)


def test_prbs7_period_and_balance():
    bits = pulses.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]
    text = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_sent_bits_follow_mode_and_reset():
    assert pulses.sent_bits([True, False, False, False], [1, 1, 0, 1], [0, 0, 1, 1]) == [0, 1, 1, 1]
    assert pulses.sent_bits([False, True, False], [0, 0, 0], [1, 1, 1]) == [1, 0, 1]


def test_width_of_gaussian_carrier():
    result, _ = measure(data=DATA, width=1.4e-9)
    assert np.allclose(pulses.widths(result, slice(0, -1)), 1.4e-9, rtol=0.01)
    narrow, _ = measure(data=DATA, width=0.7e-9, if_width=0.8e-9)
    assert np.allclose(pulses.widths(narrow, slice(0, -1)), 0.7e-9, rtol=0.01)


def test_polarity_checks_pass_on_a_good_train():
    result, bits = prbs_run()
    assert result.absolute_ok.all() and result.chain_ok.all()
    assert list(result.bits[len(DATA):len(DATA) + 127]) == pulses.prbs7(127)


def test_inverted_train_gives_an_error_on_every_prbs_pulse():
    result, _ = prbs_run(invert=True)
    failed = ~(result.absolute_ok & result.chain_ok)
    assert np.count_nonzero(failed[result.prbs][:127]) == 127
    assert result.chain_ok.all()


def test_small_pulse_fails_the_chain_check_in_either_place():
    for place in (0, len(DATA) - 2):
        amplitudes = [0.2] * (len(DATA) + 1)
        amplitudes[place] = 0.08
        result, _ = measure(data=DATA + [0], amplitudes=amplitudes, width=1.0e-9, if_width=1.3e-9, centre=1.5e-9)
        assert list(np.nonzero(~result.chain_ok)[0]) == [place]
        # a carrier crest sits on the envelope's centre, the opposite crests half a cycle away
        sigma = 1.0e-9 * SIGMA_PER_WIDTH
        assert result.pp.min() == pytest.approx(0.08 * (1 + np.exp(-(125e-12) ** 2 / (2 * sigma ** 2))), rel=0.005)


def test_carrier_floor_in_gap_fails_with_message():
    result, _ = measure(data=DATA, floor=0.14)
    with pytest.raises(MeasurementError, match="gap"):
        pulses.widths(result, slice(0, -1))


def half_width_difference(if_width, width):
    """How much wider the IF pulse is than the envelope at each 50% point, for Gaussians."""
    return (if_width - width) / 2 * np.sqrt(np.log(2) / np.log(10))


def test_gap_follows_the_output_lag():
    # the LO-period mean widens the IF pulse by about 8 ps at each 50% point
    result, _ = measure(data=DATA, width=1.0e-9, if_width=1.3e-9, floor=0.03, lag=0.15e-9)
    spread = half_width_difference(1.3e-9, 1.0e-9) + 8e-12
    assert result.lag == pytest.approx((0.15e-9 + spread, 0.15e-9 - spread), abs=10e-12)
    assert np.nanmin(result.residual_db) == pytest.approx(33.5, abs=0.7)
    aligned, _ = measure(data=DATA, lag=0.0)
    spread = half_width_difference(1.55e-9, 1.4e-9) + 8e-12
    assert aligned.lag == pytest.approx((spread, -spread), abs=10e-12)
    assert np.allclose(pulses.widths(measure(data=DATA, lag=0.15e-9)[0], slice(0, -1)), 1.4e-9, rtol=0.01)
    with pytest.raises(MeasurementError, match="gap"):
        pulses.widths(measure(data=DATA, floor=0.14, lag=0.15e-9)[0], slice(0, -1))


def test_ripple_on_the_if_pulse_moves_nothing():
    clean, _ = measure(data=DATA)
    rippled, _ = measure(data=DATA, ripple=0.2)
    assert np.allclose(rippled.if_rise, clean.if_rise, atol=5e-12)
    assert np.allclose(rippled.if_fall, clean.if_fall, atol=5e-12)
    assert np.allclose(pulses.widths(rippled, slice(0, -1)), 1.4e-9, rtol=0.01)


def test_residual_of_known_floor():
    # a 3% carrier floor alone would give 20 log(1.03 sqrt(2) / 0.03) = 33.7 dB
    result, _ = measure(data=DATA, width=1.0e-9, if_width=1.3e-9, floor=0.03)
    assert np.nanmin(result.residual_db) == pytest.approx(33.5, abs=0.7)
    # halving the floor gains close to 6 dB; the pulse tails in the gap take a little back
    half, _ = measure(data=DATA, width=1.0e-9, if_width=1.3e-9, floor=0.015)
    assert 5.0 < np.nanmin(half.residual_db) - np.nanmin(result.residual_db) < 6.2


def test_correlation_of_skewed_zero():
    result, _ = measure(data=DATA)
    assert pulses.correlation(result) == pytest.approx(1.0, abs=1e-3)
    zeros = [k for k, bit in enumerate(DATA) if bit == 0]
    for place in (zeros[0], zeros[-1]):
        skewed, _ = measure(data=DATA, skew={place: 12.6e-12, zeros[1]: 4e-12})
        assert pulses.correlation(skewed) == pytest.approx(np.cos(2 * np.pi * 4e9 * 12.6e-12), abs=2e-3)


def test_flip_margins_on_both_sides():
    # IF 10% points sit 0.775 ns either side of the 1.6 ns centre, at 0.825 and 2.375 ns
    for flip in (0.45e-9, 0.7e-9, 0.1e-9):
        time, waves, bits, rises = train(data=DATA, flip=flip)
        result = pulses.analyse(time, waves, rises[0] - 1e-10)
        margins = np.array([(trail, lead) for _, trail, lead in pulses.flip_margins(time, waves, result)])
        assert len(margins) == sum(a != b for a, b in zip(DATA, DATA[1:]))
        assert np.allclose(margins[:, 0], flip + 2.5e-9 - 2.375e-9, atol=20e-12)
        assert np.allclose(margins[:, 1], 0.825e-9 - flip, atol=20e-12)


def test_power_of_known_current():
    time, waves, _, rises = train(data=DATA, supply_ma=5.0)
    assert pulses.power(time, waves["vdd"], waves["idd"], rises[0], rises[-1]) == pytest.approx(6e-3, rel=1e-6)


# the flip pattern of tx_flip after two rises in reset and two lead-in zeros
FLIP_BITS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0]
FLIP_DATA = [0, 0, 0, 0] + FLIP_BITS + [0]
FLIP_START = 4


def flip_run(scale=None, **options):
    """A tx_flip-like train whose pulses at the given pattern places are scaled."""
    amplitudes = [0.2] * len(FLIP_DATA)
    for place, factor in (scale or {}).items():
        amplitudes[FLIP_START + place] = 0.2 * factor
    time, waves, bits, rises = train(data=FLIP_DATA, amplitudes=amplitudes, reset=2, **options)
    result = pulses.analyse(time, waves, rises[FLIP_START] - 1e-10)
    frames = np.arange(len(FLIP_BITS))
    return result, frames


def test_history_marks_the_first_flip_after_reset():
    result, frames = flip_run()
    assert list(np.nonzero(result.flip[frames])[0]) == [0, 7, 13, 14, 15, 17]
    assert list(np.nonzero(result.first_flip)[0]) == [0]
    assert list(result.run[frames][:8]) == [0, 1, 2, 3, 4, 5, 6, 0]


def test_flip_steps_of_known_size():
    result, frames = flip_run()
    assert np.allclose(pulses.flip_steps(result, frames), 0.0, atol=0.01)
    # first flip 10% up, the other 0-to-1 flips 5% up, the 1-to-0 flips 2% down
    scale = {0: 1.10, 13: 1.05, 15: 1.05, 7: 0.98, 14: 0.98, 17: 0.98}
    result, frames = flip_run(scale)
    up, down, first = pulses.flip_steps(result, frames)
    assert up == pytest.approx(20 * np.log10(1.05), abs=0.01)
    assert down == pytest.approx(20 * np.log10(0.98), abs=0.01)
    assert first == pytest.approx(20 * np.log10(1.10), abs=0.01)


def test_flip_steps_pick_the_larger_step_in_either_order():
    for first, second in ((1.035, 0.943), (0.943, 1.035)):
        result, frames = flip_run({13: first, 15: second})
        assert pulses.flip_steps(result, frames)[0] == pytest.approx(20 * np.log10(0.943), abs=0.01)
    for first, second in ((0.965, 1.06), (1.06, 0.965)):
        result, frames = flip_run({7: first, 17: second})
        assert pulses.flip_steps(result, frames)[1] == pytest.approx(20 * np.log10(1.06), abs=0.01)


def test_flip_steps_need_steady_pulses_flips_and_a_reset():
    result, frames = flip_run()
    with pytest.raises(MeasurementError, match="steady '0'"):
        pulses.flip_steps(result, frames[:9])
    with pytest.raises(MeasurementError, match="1-to-0 flip"):
        pulses.flip_steps(result, np.array([3, 4, 5, 6, 10, 11, 12, 13, 15]))
    time, waves, bits, rises = train(data=FLIP_DATA)
    unreset = pulses.analyse(time, waves, rises[FLIP_START] - 1e-10)
    with pytest.raises(MeasurementError, match="first flip after reset"):
        pulses.flip_steps(unreset, frames)


def test_correlation_over_chosen_frames():
    # the neighbours' tails take a little more than the carrier's phase
    result, frames = flip_run(skew={FLIP_START + 9: 12.6e-12})
    assert pulses.correlation(result, frames) == pytest.approx(np.cos(2 * np.pi * 4e9 * 12.6e-12), abs=0.01)
    others = frames[frames != 9]
    assert pulses.correlation(result, others) == pytest.approx(1.0, abs=1e-3)


def test_gap_floor_of_known_carrier():
    # a narrow output pulse leaves under 0.2% of its own tail at the start of the gap
    for floor in (0.02, 0.04):
        result, frames = flip_run(floor=floor, width=0.7e-9, if_width=1.3e-9)
        assert pulses.gap_floor(result, frames) == pytest.approx(floor, abs=0.003)
