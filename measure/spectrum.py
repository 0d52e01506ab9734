"""SNDR of a coherently sampled modulator output."""

import functools

import numpy as np
import scipy.signal
from scipy.signal.windows import dpss

# bins left out around DC, and on each side of the tone
DC_BINS = 3
TONE_SIDE = 1

# sine fit and multitaper settings
# NW = 2 and three tapers (2NW - 1) smooth the spectrum over +-2 bins, a quarter of the band of a
# 256-sample record. More tapers at a wider NW scatter less there but smooth the band edge over more
# bins, and read low when the loop's noise zeros sit near the tone.
TIME_BANDWIDTH = 2.0
TAPERS = 3
MIN_RECORD = 64
FIT_ITERATIONS = 30
FIT_TOLERANCE = 1e-9
HARMONICS = (2, 3)

# double pole of the whitening filter, as a fraction of the band edge
WHITENING_POLE = 0.25


class SpectrumError(ValueError):
    pass


def sndr_db(samples, tone_bin, band_bins):
    """SNDR in dB of a record holding a coherent tone in bin tone_bin, under a Hann window.

    A coherent tone under the periodic Hann window fills exactly bins tone_bin - 1 to
    tone_bin + 1, which are the signal. The noise and distortion are the other bins up to
    band_bins, less the window's main lobe around DC (bins 0 to 2), which holds the record's
    offset and slow drift.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or samples.ndim != 1:
        raise SpectrumError("the record must be one-dimensional with 16 samples or more")
    if not (DC_BINS <= tone_bin - TONE_SIDE and tone_bin + TONE_SIDE < band_bins < count // 2):
        raise SpectrumError(f"bins out of order: tone {tone_bin}, band {band_bins}, record {count}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds NaN or infinity")

    # periodic Hann window, so a coherent tone fills exactly three bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(window * (samples - samples.mean()))) ** 2

    # tone lobe against the rest of the band
    signal = spectrum[tone_bin - TONE_SIDE:tone_bin + TONE_SIDE + 1].sum()
    noise = spectrum[DC_BINS:band_bins + 1].sum() - signal
    if signal <= 0:
        raise SpectrumError("no power in the tone bin")
    if noise <= 0:
        raise SpectrumError("no noise in the band, so the SNDR is undefined")
    return 10 * np.log10(signal / noise)


def codes_to_levels(codes, levels=8):
    """Thermometer counts 0..levels-1 to DAC levels in [-1, 1]."""
    codes = np.asarray(codes, dtype=float)
    if codes.min() < 0 or codes.max() > levels - 1:
        raise SpectrumError("a code lies outside the quantizer's range")
    return (2 * codes - (levels - 1)) / (levels - 1)


@functools.lru_cache(maxsize=8)
def _tapers(count):
    return dpss(count, TIME_BANDWIDTH, TAPERS)


def _design(count, omega, orders, pole):
    index = np.arange(count)
    columns = [np.ones(count), pole ** index, index / count * pole ** index]
    for order in orders:
        columns += [np.cos(order * omega * index), np.sin(order * omega * index)]
    return np.column_stack(columns)


def _tone_powers(coefficients, omega, orders, pole):
    # the whitening filter divides a sine's power by |1 - a e^-jw|^4
    return {order: (coefficients[2 * position + 3] ** 2 + coefficients[2 * position + 4] ** 2) / 2
            * np.abs(1 - pole * np.exp(-1j * order * omega)) ** 4 for position, order in enumerate(orders)}


def _four_parameter_fit(white, omega, pole):
    # three-parameter fit at the nominal frequency, then Gauss-Newton steps on the frequency
    count = white.size
    index = np.arange(count)
    a, b = np.linalg.lstsq(_design(count, omega, (1,), pole), white, rcond=None)[0][3:]
    nominal = omega
    for _ in range(FIT_ITERATIONS):
        slope = index * (b * np.cos(omega * index) - a * np.sin(omega * index))
        design = np.column_stack([_design(count, omega, (1,), pole), slope])
        a, b, step = np.linalg.lstsq(design, white, rcond=None)[0][3:]
        omega += step
        if abs(omega - nominal) > np.pi / count:
            raise SpectrumError("the sine fit left the tone's bin")
        if abs(step) < FIT_TOLERANCE / count:
            return omega
    raise SpectrumError(f"the sine fit did not converge in {FIT_ITERATIONS} iterations")


def _band_power(white, band, pole, fitted):
    """Power from DC to the band edge of a whitened residual, shaped back, by multitaper estimate.

    The columns of fitted span what the fit took out of the residual, with the noise it held. The
    noise's variance after the whitening filter is returned too.
    """
    count = white.size
    shaping = np.array([1.0, -2 * pole, pole ** 2])

    # band kernel: the integral of exp(j 2 pi f d) over -band to band
    lags = np.arange(-(count + 1), count + 2)
    kernel = 2 * band * np.sinc(2 * band * lags)

    # each tapered record shaped back and integrated over the band
    # The fitted columns go through the same taper, so the quadratic form over them is known too.
    columns = np.column_stack([white, fitted])
    form = np.zeros((columns.shape[1], columns.shape[1]))
    for taper in _tapers(count):
        padded = np.vstack([taper[:, None] * columns, np.zeros((2, columns.shape[1]))])
        shaped = scipy.signal.lfilter(shaping, [1.0], padded, axis=0)
        banded = scipy.signal.fftconvolve(shaped, kernel[:, None], axes=0)[count + 1:2 * count + 3]
        form += shaped.T @ banded
    form /= TAPERS

    # degrees of freedom the fit took, for noise that is white after the whitening filter
    # white noise of unit variance reads the shaping's autocorrelation against the kernel
    autocorrelation = np.correlate(shaping, shaping, "full")
    unit = autocorrelation @ kernel[count - 1:count + 4]
    taken = np.trace(np.linalg.solve(fitted.T @ fitted, form[1:, 1:]))
    density = form[0, 0] / (unit - taken)
    return density * unit, density


def fit_sndr(samples, cycles, band):
    """SNDR of a modulator record from a sine fit and a multitaper estimate of the residual's in-band power.

    cycles is the tone's nominal count of periods in the record and band the band edge as a fraction of
    the sample rate. The second and third harmonics are fitted with the tone and returned in dBc.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_RECORD:
        raise SpectrumError(f"the record must be one-dimensional with {MIN_RECORD} samples or more")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds NaN or infinity")
    count = samples.size
    if not 0 < band < 0.5:
        raise SpectrumError(f"band edge {band} does not lie between DC and half the sample rate")
    if not 1 <= cycles < band * count:
        raise SpectrumError(f"a tone of {cycles} cycles lies outside 1 to {band * count:g}, the band")

    # whitening by a leaky double integrator
    # The loop's noise rises as f^4 out of band. Without this filter the fit picks up that noise's
    # leakage from the record's ends, and the tapers' leakage swamps the band. A pole inside the band,
    # not at DC, keeps white in-band noise from piling up at low frequency. The filter's start state
    # and the offset are fitted with the tone.
    pole = 1 - WHITENING_POLE * 2 * np.pi * band
    white = scipy.signal.lfilter([1.0], [1.0, -2 * pole, pole ** 2], samples - samples.mean())
    if not np.any(white):
        raise SpectrumError("the record is constant")

    # tone frequency, then the tone and its harmonics at that frequency
    omega = _four_parameter_fit(white, 2 * np.pi * cycles / count, pole)
    orders = (1,) + HARMONICS
    design = _design(count, omega, orders, pole)
    coefficients, _, rank, _ = np.linalg.lstsq(design, white, rcond=None)
    if rank < design.shape[1]:
        raise SpectrumError("a harmonic aliases onto the tone or DC")
    powers = _tone_powers(coefficients, omega, orders, pole)
    if powers[1] <= 1e-20 * np.mean(samples ** 2):
        raise SpectrumError("the record holds no tone near the given frequency")

    # noise in the residual, with the harmonics taken out
    # A harmonic near the band edge would reach across it through the tapers, so each is counted by
    # its fitted power less the noise that the fit put into it. One within half a bin of the edge
    # straddles it and counts half.
    index = np.arange(count)
    residual = white - design @ coefficients
    slope = index * (coefficients[4] * np.cos(omega * index) - coefficients[3] * np.sin(omega * index))
    noise, density = _band_power(residual, band, pole, np.column_stack([design, slope]))
    if noise <= 1e-20 * powers[1]:
        raise SpectrumError("the residual holds no noise, so the SNDR is undefined")
    distortion = 0.0
    for order in HARMONICS:
        distance = (abs((order * omega / (2 * np.pi) + 0.5) % 1 - 0.5) - band) * count
        weight = 1.0 if distance < -0.5 else 0.5 if distance <= 0.5 else 0.0
        fitted_noise = 2 * density / count * np.abs(1 - pole * np.exp(-1j * order * omega)) ** 4
        distortion += weight * (powers[order] - fitted_noise)
    return {
        "sndr_db": 10 * np.log10(powers[1] / (noise + distortion)),
        "h2_dbc": 10 * np.log10(powers[2] / powers[1]),
        "h3_dbc": 10 * np.log10(powers[3] / powers[1]),
        "frequency": omega * count / (2 * np.pi),
    }
