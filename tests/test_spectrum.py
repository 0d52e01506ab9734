"""SNDR measurement"""

import functools

import ideal_loop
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


# fit_sndr: band edge as a fraction of the sample rate, and the tone bench's tone bins
EDGE = 9 / 288
BENCH_TONES = {256: 4, 512: 5, 1024: 11}


def mean_sndr_db(readings):
    """The SNDR of the mean noise-to-signal ratio over several readings in dB."""
    return -10 * np.log10(np.mean(10 ** (-np.asarray(readings) / 10)))


@functools.lru_cache(maxsize=None)
def shaped_readings(count, records):
    """Both readers on records of shaped_record, and its closed-form SNDR."""
    tone_bin = BENCH_TONES[count]
    fitted, hann = [], []
    for seed in range(records):
        record, expected = shaped_record(count, tone_bin, seed)
        fitted.append(spectrum.fit_sndr(record, tone_bin, EDGE)["sndr_db"])
        hann.append(spectrum.sndr_db(record, tone_bin, count // 32))
    return mean_sndr_db(fitted), mean_sndr_db(hann), expected


@pytest.mark.parametrize("count, bound", [(256, 0.5), (1024, 0.3)])
def test_fit_shaped_noise_known_answer(count, bound):
    # One record of this noise holds few in-band degrees of freedom (about six at 256 samples), so a
    # single reading scatters by several dB. The mean over 400 records is checked.
    fitted, hann, expected = shaped_readings(count, 400)
    print(f"{count} samples: closed form {expected:.2f} dB, fit {fitted:.2f} dB, Hann {hann:.2f} dB")
    assert fitted == pytest.approx(expected, abs=bound)


@pytest.mark.parametrize("count, bound", [(256, 1.5), (1024, 0.3)])
def test_fit_noise_with_zeros_in_band(count, bound):
    # noise shaped by a zero pair at 5.2 MHz, where the loop places its NTF zeros
    # The fit's count of the noise it took out assumes (1 - z^-1)^2 shaping, so at 256 samples it reads
    # about 1 dB low here.
    theta = 2 * np.pi * 5.2 / 288
    edge = np.pi / 16
    sigma, amplitude, tone_bin = 0.05, 0.5, BENCH_TONES[count]
    noise = 4 * sigma ** 2 / np.pi * (edge / 2 + np.sin(2 * edge) / 4 - 2 * np.cos(theta) * np.sin(edge)
                                      + edge * np.cos(theta) ** 2)
    expected = 10 * np.log10((amplitude ** 2 / 2) / noise)
    index = np.arange(count)
    readings = []
    for seed in range(400):
        white = np.random.default_rng(seed).normal(0, sigma, count + 2)
        shaped = white[2:] - 2 * np.cos(theta) * white[1:-1] + white[:-2]
        record = amplitude * np.sin(2 * np.pi * tone_bin * index / count + 0.4) + shaped
        readings.append(spectrum.fit_sndr(record, tone_bin, EDGE)["sndr_db"])
    print(f"{count} samples, zeros at 5.2 MHz: closed form {expected:.2f} dB, fit {mean_sndr_db(readings):.2f} dB")
    assert mean_sndr_db(readings) == pytest.approx(expected, abs=bound)


def test_fit_counts_half_a_harmonic_on_the_band_edge():
    # second harmonic in bin 8 of 256, on the band edge, at -50 dBc over noise near -90 dBc
    record = harmonic_record(256, 4, -50.0, None)
    result = spectrum.fit_sndr(record, 4, EDGE)
    assert result["sndr_db"] == pytest.approx(53.0, abs=0.3)


def test_fit_misses_shaped_noise_less_than_hann():
    # At 1024 samples the Hann reader misses by 0.1 to 0.3 dB, no more than the fit, so only 256 is checked.
    fitted, hann, expected = shaped_readings(256, 400)
    print(f"256 samples: fit misses by {fitted - expected:+.2f} dB, Hann by {hann - expected:+.2f} dB")
    assert abs(hann - expected) > abs(fitted - expected) + 0.3


def harmonic_record(count, tone_bin, second, third, seed=5):
    index = np.arange(count)
    record, _ = shaped_record(count, tone_bin, seed, sigma=0.002)
    for order, level in ((2, second), (3, third)):
        if level is not None:
            amplitude = 0.5 * 10 ** (level / 20)
            record += amplitude * np.sin(2 * np.pi * order * tone_bin * index / count + 0.4 * order + 1.1)
    return record


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("level", [-60.0, -50.0])
def test_fit_reads_second_harmonic(level, sign):
    # 256 samples with the tone in bin 4, as the tone bench takes them, so the harmonic sits on the band edge
    index = np.arange(256)
    record = harmonic_record(256, 4, None, None) + sign * 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * 8 * index / 256)
    result = spectrum.fit_sndr(record, 4, EDGE)
    print(f"second harmonic at {level} dBc, sign {sign}: read {result['h2_dbc']:.2f} dBc")
    assert result["h2_dbc"] == pytest.approx(level, abs=1.0)
    assert result["h3_dbc"] < -75


@pytest.mark.parametrize("second, third", [(-60.0, -50.0), (-50.0, -60.0)])
def test_fit_keeps_harmonics_apart(second, third):
    # tone in bin 7 of 1024, so both harmonics fall inside the band and set the SNDR
    result = spectrum.fit_sndr(harmonic_record(1024, 7, second, third), 7, EDGE)
    print(f"harmonics at {second} and {third} dBc: read {result['h2_dbc']:.2f} and {result['h3_dbc']:.2f} dBc, "
          f"SNDR {result['sndr_db']:.2f} dB")
    assert result["h2_dbc"] == pytest.approx(second, abs=1.0)
    assert result["h3_dbc"] == pytest.approx(third, abs=1.0)
    assert result["sndr_db"] == pytest.approx(mean_sndr_db([-second, -third]) - 10 * np.log10(2), abs=0.5)


def test_fit_harmonic_out_of_band_is_not_noise():
    # third harmonic in bin 33 of 1024, past the band edge at bin 32
    record = harmonic_record(1024, 11, None, -40.0)
    clean = spectrum.fit_sndr(harmonic_record(1024, 11, None, None), 11, EDGE)
    result = spectrum.fit_sndr(record, 11, EDGE)
    assert result["h3_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert result["sndr_db"] == pytest.approx(clean["sndr_db"], abs=0.5)


def test_fit_amplitude_doubling_moves_sndr_by_six_db():
    record, _ = shaped_record(1024, 11, 3)
    noise = record - 0.5 * np.sin(2 * np.pi * 11 * np.arange(1024) / 1024 + 0.4)
    low = spectrum.fit_sndr(record, 11, EDGE)["sndr_db"]
    high = spectrum.fit_sndr(record + (record - noise), 11, EDGE)["sndr_db"]
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_fit_finds_a_tone_off_its_bin():
    index = np.arange(1024)
    record, _ = shaped_record(1024, 11, 4)
    record += 0.3 * np.sin(2 * np.pi * 11.3 * index / 1024 + 0.2) - 0.5 * np.sin(2 * np.pi * 11 * index / 1024 + 0.4)
    assert spectrum.fit_sndr(record, 11, EDGE)["frequency"] == pytest.approx(11.3, abs=1e-3)


def test_fit_spread_on_ideal_loop():
    # 24 records of the discrete-time loop at each length the tone bench takes
    spread = {}
    for count, tone_bin in BENCH_TONES.items():
        readings = {"fit": [], "Hann": []}
        for seed in range(24):
            levels = spectrum.codes_to_levels(ideal_loop.thermometer_record(count, tone_bin, seed))
            readings["fit"].append(spectrum.fit_sndr(levels, tone_bin, EDGE)["sndr_db"])
            readings["Hann"].append(spectrum.sndr_db(levels, tone_bin, count * 9 // 288))
        for reader, values in readings.items():
            spread[count, reader] = max(values) - min(values)
            print(f"{count} samples, {reader}: min {min(values):.1f}, mean {np.mean(values):.1f}, "
                  f"max {max(values):.1f} dB")
    assert spread[256, "fit"] < spread[256, "Hann"]


@pytest.mark.parametrize("record, cycles", [
    (np.concatenate([tone()[:100], [np.nan], tone()[101:]]), TONE),
    (np.sin(np.arange(8)), 1),
    (np.vstack([tone(), tone()]), TONE),
    (tone(), COUNT * 9 // 288 + 1),
    (tone(), COUNT * 9 // 288),
    (tone(), 0.5),
    (np.full(COUNT, 0.3), TONE),
    (tone(), TONE),
])
def test_fit_bad_record_fails(record, cycles):
    # the last two: a constant record, and a tone with no residual
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fit_sndr(record, cycles, EDGE)
