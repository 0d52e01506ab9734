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
