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
    # 27 bins count as noise: 3 to 32 less the tone's three, which scatter by about 1.1 dB from record to record
    generator = np.random.default_rng(7)
    sigma = 1e-3
    record = tone() + generator.normal(0, sigma, COUNT)
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * 27 / (COUNT / 2)))
    assert spectrum.sndr_db(record, TONE, BAND) == pytest.approx(expected, abs=1.5)


def shaped_record(count, tone_bin, seed, amplitude=0.5, sigma=0.05):
    """A coherent sine plus white noise shaped by (1 - z^-1)^2, and its in-band SNR in closed form.

    The shaped noise has the density sigma^2 (2 sin(w/2))^4 over 0 to pi, so over the band
    0 to pi/16 its power is 16 sigma^2 / pi times the integral of sin^4(w/2), which is
    3w/8 - sin(w)/2 + sin(2w)/16.
    """
    generator = np.random.default_rng(seed)
    white = generator.normal(0, sigma, count + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    index = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * tone_bin * index / count + 0.4) + shaped
    edge = np.pi / 16
    noise = 16 * sigma ** 2 / np.pi * (3 * edge / 8 - np.sin(edge) / 2 + np.sin(2 * edge) / 16)
    return record, 10 * np.log10((amplitude ** 2 / 2) / noise)


def rectangular_sndr_db(samples, tone_bin, band_bins):
    """The first reader: no window, every bin from 1 to the band edge but the tone's."""
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10 * np.log10(spectrum[tone_bin] / (spectrum[1:band_bins + 1].sum() - spectrum[tone_bin]))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shaped_noise_known_answer(seed):
    record, expected = shaped_record(8192, 89, seed)
    assert spectrum.sndr_db(record, 89, 8192 // 32) == pytest.approx(expected, abs=1.0)


def test_shaped_noise_rectangular_reader_misses():
    # the first reader, 256 samples with the tone in bin 1, leaks the out-of-band noise into the band
    record, expected = shaped_record(256, 1, 1)
    assert abs(rectangular_sndr_db(record, 1, 8) - expected) > 1.0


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


@pytest.mark.parametrize("tone_bin", [BAND + 1, BAND, 3, 1])
def test_bins_out_of_order_fail(tone_bin):
    # the tone's bins must clear the band edge and the lobe around DC
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(), tone_bin, BAND)


def test_noiseless_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(COUNT), TONE, BAND)


def test_codes_to_levels():
    assert list(spectrum.codes_to_levels([0, 7, 3, 4])) == pytest.approx([-1, 1, -1 / 7, 1 / 7])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.codes_to_levels([0, 8])
