"""Edges, samples and power"""

import numpy as np
import pytest

from measure import waveform


def square(period=1.0, count=4, points=1000):
    time = np.linspace(0, period * count, points * count + 1)
    # rises at 0.25, falls at 0.75 of each period
    phase = (time / period) % 1
    return time, np.where((phase >= 0.25) & (phase < 0.75), 1.0, 0.0)


def test_crossings_pick_the_right_edge():
    time, signal = square()
    rising = waveform.crossings(time, signal, 0.5, rising=True)
    falling = waveform.crossings(time, signal, 0.5, rising=False)
    assert rising[:2] == pytest.approx([0.25, 1.25], abs=1e-3)
    assert falling[:2] == pytest.approx([0.75, 1.75], abs=1e-3)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.0, 2.0])
    assert waveform.first_crossing(time, signal, 0.5) == pytest.approx(1.25)


def test_first_crossing_after():
    time, signal = square()
    assert waveform.first_crossing(time, signal, 0.5, after=1.0) == pytest.approx(1.25, abs=1e-3)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.first_crossing(time, np.zeros(11), 0.5)


def test_unequal_arrays_fail():
    with pytest.raises(waveform.WaveformError):
        waveform.crossings([0, 1, 2], [0, 1], 0.5)


def test_sample_outside_record_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.sample([0, 1], [0, 1], [1.5])


def test_thermometer_codes_count_high_bits():
    time = np.array([0.0, 1.0])
    bits = [np.array([1.2, 1.2]), np.array([0.0, 1.2]), np.array([0.0, 0.0])]
    assert list(waveform.thermometer_codes(time, bits, [0.0, 1.0], 0.6)) == [1, 2]


def test_binary_codes_weigh_bits_from_the_least_significant():
    time = np.array([0.0, 1.0])
    bits = [np.array([0.0, 1.2]), np.array([1.2, 0.0]), np.array([1.2, 0.0])]
    assert list(waveform.binary_codes(time, bits, [0.0, 1.0], 0.6)) == [6, 1]


def test_binary_codes_sample_between_points():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([0.0, 0.0, 1.2]), np.array([1.2, 1.2, 1.2])]
    assert list(waveform.binary_codes(time, bits, [1.25, 1.75], 0.6)) == [2, 3]


def test_binary_codes_outside_record_fail():
    with pytest.raises(waveform.WaveformError):
        waveform.binary_codes([0.0, 1.0], [np.array([0.0, 1.2])], [2.0], 0.6)


def test_overloads_count_both_signs():
    assert waveform.overloads([0.1, -0.4, 0.35, 0.33, -0.339], 0.3395) == 2


def test_power_sign_and_sum():
    time = np.linspace(0, 1e-6, 101)
    # sources deliver 1.2 V x 1 mA and 1.0 V x 0.5 mA; a sink of 0.2 V x 0.25 mA returns power
    supplies = [(1.2, np.full(101, -1e-3)), (1.0, np.full(101, -0.5e-3)), (0.2, np.full(101, 0.25e-3))]
    expected = 1.2e-3 + 0.5e-3 - 0.05e-3
    assert waveform.average_power(time, supplies, 0.2e-6, 0.8e-6) == pytest.approx(expected)


def test_power_averages_over_window():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0])
    current = np.array([-1.0, -1.0, -3.0, -3.0])
    assert waveform.average_power(time, [(1.0, current)], 0.5, 1.5) == pytest.approx(2.0, abs=1e-6)


def test_power_window_outside_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.average_power(time, [(1.0, np.zeros(11))], 0.5, 2.0)


PERIOD = 3472.2e-12
QUARTER = PERIOD / 4


def clock(time, rises, falls, edge=20e-12, high=1.2):
    # linear edges of the given width centred on each listed time
    signal = np.zeros_like(time)
    for start, stop in zip(rises, falls):
        signal += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - stop) / edge + 0.5, 0, 1)
    return high * signal


def clock_pair(rise_skews, fall_skews, drop=None, drop_first=None):
    # clk0 from 0.1 T, clk90 a quarter period later plus the given skews in ps
    count = len(rise_skews)
    time = np.arange(0, (count + 1) * PERIOD, 1e-12)
    base = 0.1 * PERIOD + PERIOD * np.arange(count)
    kept = base if drop_first is None else np.delete(base, drop_first)
    first = clock(time, kept, kept + PERIOD / 2)
    rises = base + QUARTER + np.array(rise_skews) * 1e-12
    falls = base + PERIOD / 2 + QUARTER + np.array(fall_skews) * 1e-12
    if drop is not None:
        rises, falls = np.delete(rises, drop), np.delete(falls, drop)
    return time, first, clock(time, rises, falls)


@pytest.mark.parametrize("skews", [[5.0, -9.0, 2.0], [-9.0, 2.0, 5.0], [2.0, 5.0, -9.0]])
def test_skew_known_answer_in_every_order(skews):
    print(f"rising skews {skews} ps")
    time, first, second = clock_pair(skews, [0.0, 0.0, 0.0])
    mean, worst = waveform.skew(time, first, second, 0.6, QUARTER)
    assert mean == pytest.approx(-2e-12 / 3, abs=0.05e-12)
    assert worst == pytest.approx(9e-12, abs=0.05e-12)


def test_skew_worst_is_the_largest_magnitude_of_either_sign():
    time, first, second = clock_pair([30.0, -12.0, 18.0], [-40.0, 7.0, 11.0])
    mean, worst = waveform.skew(time, first, second, 0.6, QUARTER)
    assert mean == pytest.approx(12e-12, abs=0.05e-12)
    assert worst == pytest.approx(30e-12, abs=0.05e-12)
    mean, worst = waveform.skew(time, first, second, 0.6, QUARTER, rising=False)
    assert mean == pytest.approx(-22e-12 / 3, abs=0.05e-12)
    assert worst == pytest.approx(40e-12, abs=0.05e-12)


def test_skew_keeps_its_sign():
    time, first, second = clock_pair([20.0, 20.0], [-20.0, -20.0])
    assert waveform.skew(time, first, second, 0.6, QUARTER)[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert waveform.skew(time, first, second, 0.6, QUARTER, rising=False)[0] == pytest.approx(-20e-12, abs=0.05e-12)


def test_swapped_signals_show():
    # clk90's rising edge is followed by clk0's three quarters of a period later
    time, first, second = clock_pair([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    mean, worst = waveform.skew(time, second, first, 0.6, QUARTER)
    assert mean == pytest.approx(PERIOD / 2, abs=0.05e-12)
    assert worst == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_inverted_second_signal_shows():
    time, first, second = clock_pair([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    mean, _ = waveform.skew(time, first, 1.2 - second, 0.6, QUARTER)
    assert abs(mean) > PERIOD / 4


@pytest.mark.parametrize("missing", [{"drop": 1}, {"drop_first": 1}])
def test_missing_edge_fails(missing):
    print(f"pulse left out: {missing}")
    time, first, second = clock_pair([0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], **missing)
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time, first, second, 0.6, QUARTER)
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time, first, second, 0.6, QUARTER, rising=False)


def test_no_edge_pair_fails():
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time, np.zeros(101), np.zeros(101), 0.6, QUARTER)


def test_garbled_record_fails():
    time, first, second = clock_pair([0.0, 0.0], [0.0, 0.0])
    broken = second.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time, first, broken, 0.6, QUARTER)
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time[::-1], first, second, 0.6, QUARTER)
    with pytest.raises(waveform.WaveformError):
        waveform.skew(time, first, second[:-1], 0.6, QUARTER)
