"""SNDR measurement"""

import numpy as np
import pytest

from measure import spectrum

COUNT = 1024
TONE = 7
BAND = 32


def tone(amplitude=0.5, phase=0.3):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * TONE * index / COUNT + phase)


def test_harmonic_sets_sndr():
    # third harmonic 40 dB below the tone, inside the band
    index = np.arange(COUNT)
    record = tone() + 0.005 * np.sin(2 * np.pi * 3 * TONE * index / COUNT)
    assert spectrum.sndr_db(record, TONE, BAND) == pytest.approx(40.0, abs=0.01)


def test_harmonic_outside_band_is_ignored():
    index = np.arange(COUNT)
    record = tone() + 0.05 * np.sin(2 * np.pi * 100 * index / COUNT) + 1e-6 * np.sin(2 * np.pi * 20 * index / COUNT)
    assert spectrum.sndr_db(record, TONE, BAND) > 100


def test_white_noise_in_band():
    # in-band share of white noise is BAND / (COUNT / 2), known to about 1 dB from 64 degrees of freedom
    generator = np.random.default_rng(7)
    sigma = 1e-3
    record = tone() + generator.normal(0, sigma, COUNT)
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * BAND / (COUNT / 2)))
    assert spectrum.sndr_db(record, TONE, BAND) == pytest.approx(expected, abs=1.5)


def test_amplitude_doubling_moves_sndr_by_six_db():
    generator = np.random.default_rng(3)
    noise = generator.normal(0, 1e-3, COUNT)
    low = spectrum.sndr_db(tone(0.25) + noise, TONE, BAND)
    high = spectrum.sndr_db(tone(0.5) + noise, TONE, BAND)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_dc_offset_is_not_noise():
    index = np.arange(COUNT)
    record = tone() + 0.2 + 0.005 * np.sin(2 * np.pi * 2 * TONE * index / COUNT)
    assert spectrum.sndr_db(record, TONE, BAND) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("record", [np.zeros(8), np.full(COUNT, np.nan), np.zeros((2, COUNT))])
def test_bad_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, TONE, BAND)


def test_bins_out_of_order_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(), BAND + 1, BAND)


def test_noiseless_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(COUNT), TONE, BAND)


def test_codes_to_levels():
    assert list(spectrum.codes_to_levels([0, 7, 3, 4])) == pytest.approx([-1, 1, -1 / 7, 1 / 7])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.codes_to_levels([0, 8])
