"""Tests of the amplifier readers for the loop model's block runs"""

import math

import numpy as np
import pytest

from measure import amplifier

GAIN = 230.0


def clipping(inputs, clip_low=0.8, clip_high=0.8, gain=GAIN):
    """Tanh clipping with its own level on each side. The incremental gain halves where the
    output reaches the clip level over the square root of two."""
    x = gain * np.asarray(inputs)
    return np.where(x >= 0, clip_high * np.tanh(x / clip_high), clip_low * np.tanh(x / clip_low))


def two_pole(frequencies, dc_gain, first, second):
    s = 1j * np.asarray(frequencies)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def sweep(clip=0.8, step=0.06):
    # outputs in 60 mV steps up to nearly the clip level, as model_amp.sp takes them
    outputs = np.arange(-clip + 0.02, clip - 0.01, step)
    inputs = clip / GAIN * np.arctanh(outputs / clip)
    return inputs, outputs


def test_gain_and_swing_known_answer():
    print("reading a tanh amplifier swept in 60 mV steps")
    inputs, outputs = sweep()
    found = amplifier.transfer(inputs, outputs)
    assert found["gain"] == pytest.approx(GAIN, rel=0.02)
    assert found["swing"] == pytest.approx(0.8 / math.sqrt(2), rel=0.02)
    assert found["swing_low"] == pytest.approx(-0.8 / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("low, high", [(0.5, 0.9), (0.9, 0.5)])
def test_swing_takes_the_smaller_side_in_either_order(low, high):
    print(f"clipping at {low} V below and {high} V above")
    inputs = np.linspace(-0.02, 0.02, 2001)
    found = amplifier.transfer(inputs, clipping(inputs, clip_low=low, clip_high=high))
    assert found["swing"] == pytest.approx(0.5 / math.sqrt(2), rel=0.01)
    assert found["swing_low"] == pytest.approx(-low / math.sqrt(2), rel=0.01)
    assert found["swing_high"] == pytest.approx(high / math.sqrt(2), rel=0.01)


def test_order_of_points_does_not_matter():
    inputs, outputs = sweep()
    forward = amplifier.transfer(inputs, outputs)
    backward = amplifier.transfer(inputs[::-1], outputs[::-1])
    assert forward == backward


def test_linear_amplifier_has_no_swing():
    print("an output that never clips inside the sweep")
    inputs = np.linspace(-1e-3, 1e-3, 41)
    with pytest.raises(amplifier.AmplifierError, match="never falls"):
        amplifier.transfer(inputs, GAIN * inputs)


def test_inverting_or_short_sweep_fails():
    inputs = np.linspace(-0.01, 0.01, 41)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.transfer(inputs, -clipping(inputs))
    with pytest.raises(amplifier.AmplifierError):
        amplifier.transfer(inputs[:5], clipping(inputs[:5]))
    garbled = clipping(inputs)
    garbled[7] = np.nan
    with pytest.raises(amplifier.AmplifierError):
        amplifier.transfer(inputs, garbled)


def test_unity_gain_and_second_pole_of_a_two_pole_amplifier():
    print("two poles at 4 MHz and 700 MHz with a gain of 230")
    frequencies = np.logspace(7, 10.3, 67)
    gains = two_pole(frequencies, GAIN, 4e6, 700e6)
    crossing, phase = amplifier.unity(frequencies, gains)
    # exact crossing of |A| = 1 for the two-pole gain, by bisection
    low, high = 1e8, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, GAIN, 4e6, 700e6)) > 1:
            low = middle
        else:
            high = middle
    assert crossing == pytest.approx(low, rel=0.005)
    assert phase == pytest.approx(math.degrees(np.angle(two_pole(low, GAIN, 4e6, 700e6))), abs=0.5)
    assert amplifier.second_pole(crossing, phase, GAIN) == pytest.approx(700e6, rel=0.02)


def test_unity_phase_is_unwrapped_past_minus_180():
    # three poles take the phase past -180 degrees below the crossing's neighbours
    frequencies = np.logspace(6, 10, 81)
    gains = 1000 / ((1 + 1j * frequencies / 1e6) * (1 + 1j * frequencies / 2e7) * (1 + 1j * frequencies / 3e7))
    _, phase = amplifier.unity(frequencies, gains)
    assert phase < -180


def test_unity_fails_without_a_crossing():
    frequencies = np.logspace(7, 8, 11)
    with pytest.raises(amplifier.AmplifierError, match="never falls"):
        amplifier.unity(frequencies, two_pole(frequencies, GAIN, 4e6, 700e6))
    with pytest.raises(amplifier.AmplifierError, match="below one"):
        amplifier.unity(frequencies, 0.5 * np.ones(11))
    with pytest.raises(amplifier.AmplifierError):
        amplifier.unity(frequencies[::-1], two_pole(frequencies, GAIN, 4e6, 700e6))


def test_second_pole_needs_lag_beyond_the_first():
    with pytest.raises(amplifier.AmplifierError):
        amplifier.second_pole(1e9, -80.0, GAIN)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.second_pole(1e9, -185.0, GAIN)
