"""Tests of the band-averaged noise and the resistor noise check"""

import math

import numpy as np
import pytest

from measure import noise

BOLTZMANN = 1.380649e-23


def test_flat_density_averages_to_itself():
    print("flat 33 nV/sqrt(Hz) from 0.1 to 9 MHz")
    frequencies = np.linspace(0.1e6, 9e6, 45)
    assert noise.band_average(frequencies, np.full(45, 33e-9), 0.1e6, 9e6) == pytest.approx(33e-9 ** 2, rel=1e-9)


def test_flicker_corner_known_answer():
    # S(f) = S0 (1 + fc / f) has the mean S0 (1 + fc ln(f2 / f1) / (f2 - f1))
    frequencies = np.geomspace(0.1e6, 9e6, 4001)
    floor, corner = 1e-15, 1e6
    densities = np.sqrt(floor * (1 + corner / frequencies))
    expected = floor * (1 + corner * math.log(90) / 8.9e6)
    assert noise.band_average(frequencies, densities, 0.1e6, 9e6) == pytest.approx(expected, rel=1e-3)


def test_band_must_be_covered_and_data_sound():
    frequencies = np.linspace(0.2e6, 9e6, 45)
    with pytest.raises(noise.NoiseError, match="not covered"):
        noise.band_average(frequencies, np.full(45, 1e-8), 0.1e6, 9e6)
    frequencies = np.linspace(0.1e6, 9e6, 45)
    densities = np.full(45, 1e-8)
    densities[3] = np.nan
    with pytest.raises(noise.NoiseError, match="NaN"):
        noise.band_average(frequencies, densities, 0.1e6, 9e6)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.band_average(frequencies, -np.abs(densities[:1]) * np.ones(45), 0.1e6, 9e6)


@pytest.mark.parametrize("temp_c", [-20.0, 27.0, 85.0])
def test_thermal_ratio_of_a_true_resistor_is_one(temp_c):
    print(f"14 kOhm at {temp_c} C")
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    resistance = 14.1e3
    output = np.full(3, math.sqrt(kt4 * resistance))
    input_ = np.full(3, math.sqrt(kt4 / resistance))
    assert noise.thermal_ratio(output, input_, temp_c) == pytest.approx(1.0, rel=1e-9)
    assert noise.check(noise.thermal_ratio(output, input_, temp_c)) == pytest.approx(1.0)


def test_check_fails_silent_or_doubled_resistors():
    kt4 = 4 * BOLTZMANN * 300.15
    output = np.full(3, math.sqrt(2 * kt4 * 1e4))
    input_ = np.full(3, math.sqrt(kt4 / 1e4))
    with pytest.raises(noise.NoiseError):
        noise.check(noise.thermal_ratio(output, input_, 27.0))
    with pytest.raises(noise.NoiseError):
        noise.check(noise.thermal_ratio(np.zeros(3), input_, 27.0))
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(output, input_[:2], 27.0)
