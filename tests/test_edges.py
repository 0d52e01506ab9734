"""Tests of the step, pulse and charge readers of the DAC runs"""

import math

import numpy as np
import pytest

from measure import edges

TAU = 1e-9


def exponential_step(start=1e-9, height=22.5e-6, base=-80e-6, stop=12e-9, points=4001):
    time = np.linspace(0.0, stop, points)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / TAU), 0.0)
    return time, base + height * rise


@pytest.mark.parametrize("height", [22.5e-6, -22.5e-6])
def test_step_known_answer_either_direction(height):
    print(f"first-order step of {height * 1e6:+.1f} uA, tau 1 ns")
    time, current = exponential_step(height=height)
    low, middle, high = edges.step_times(time, current, 0.5e-9, 11e-9, -80e-6, -80e-6 + height)
    assert middle - 1e-9 == pytest.approx(TAU * math.log(2), rel=0.005)
    assert high - low == pytest.approx(TAU * math.log(9), rel=0.005)


def test_step_uses_the_given_levels_not_the_record():
    # a step read against twice its true height reaches its 50% point at its true 100%
    time, current = exponential_step()
    with pytest.raises(edges.EdgeError, match="never reaches"):
        edges.step_times(time, current, 0.5e-9, 11e-9, -80e-6, -80e-6 + 45e-6)


def test_step_fails_outside_the_record_or_on_bad_data():
    time, current = exponential_step()
    with pytest.raises(edges.EdgeError, match="outside"):
        edges.step_times(time, current, 5e-9, 20e-9, -80e-6, -57.5e-6)
    with pytest.raises(edges.EdgeError, match="no height"):
        edges.step_times(time, current, 0.5e-9, 11e-9, 1e-6, 1e-6)
    garbled = current.copy()
    garbled[100] = np.inf
    with pytest.raises(edges.EdgeError, match="NaN"):
        edges.step_times(time, garbled, 0.5e-9, 11e-9, -80e-6, -57.5e-6)
    with pytest.raises(edges.EdgeError, match="increase"):
        edges.step_times(time[::-1], current, 0.5e-9, 11e-9, -80e-6, -57.5e-6)


def trapezoid(time, start, end, edge, height):
    """Pulse with linear edges of the given 0-100% time, 50% points at start and end."""
    up = np.clip((time - start) / edge + 0.5, 0, 1)
    down = np.clip((end - time) / edge + 0.5, 0, 1)
    return height * np.minimum(up, down)


@pytest.mark.parametrize("height", [22e-6, -22e-6])
def test_pulse_known_answer_either_sign(height):
    print(f"trapezoid pulse of {height * 1e6:+.0f} uA from 1.42 ns to 3.17 ns, 300 ps edges")
    time = np.linspace(0, 3.5e-9, 3501)
    found = edges.pulse_times(time, trapezoid(time, 1.42e-9, 3.17e-9, 300e-12, height), 0.2e-9, 3.47e-9)
    assert found["height"] == pytest.approx(height, rel=1e-3)
    assert found["start"] == pytest.approx(1.42e-9, abs=2e-12)
    assert found["end"] == pytest.approx(3.17e-9, abs=2e-12)
    assert found["rise"] == pytest.approx(240e-12, abs=2e-12)
    assert found["fall"] == pytest.approx(240e-12, abs=2e-12)


def test_pulse_edges_are_told_apart():
    # a slow leading edge and a fast trailing one must not be swapped
    time = np.linspace(0, 3.5e-9, 7001)
    up = np.clip((time - 1.0e-9) / 400e-12, 0, 1)
    down = np.clip((3.0e-9 - time) / 100e-12, 0, 1)
    found = edges.pulse_times(time, 20e-6 * np.minimum(up, down), 0.2e-9, 3.4e-9)
    assert found["rise"] == pytest.approx(320e-12, abs=2e-12)
    assert found["fall"] == pytest.approx(80e-12, abs=2e-12)


def test_pulse_must_return_and_exist():
    time = np.linspace(0, 3.5e-9, 3501)
    with pytest.raises(edges.EdgeError, match="returned"):
        edges.pulse_times(time, trapezoid(time, 1.4e-9, 5e-9, 300e-12, 22e-6), 0.2e-9, 3.4e-9)
    with pytest.raises(edges.EdgeError, match="no pulse"):
        edges.pulse_times(time, np.zeros_like(time), 0.2e-9, 3.4e-9)


def test_charge_known_answer():
    time = np.linspace(0, 3.5e-9, 3501)
    pulse = trapezoid(time, 1.42e-9, 3.17e-9, 300e-12, 22e-6)
    assert edges.charge(time, pulse, 0.2e-9, 3.47e-9) == pytest.approx(22e-6 * 1.75e-9, rel=1e-4)
    assert edges.charge(time, -pulse, 0.2e-9, 3.47e-9) == pytest.approx(-22e-6 * 1.75e-9, rel=1e-4)
