"""SNDR of a coherently sampled modulator output."""

import numpy as np


class SpectrumError(ValueError):
    pass


def sndr_db(samples, tone_bin, band_bins):
    """SNDR in dB of a record holding a coherent tone in bin tone_bin.

    The noise and distortion are every bin from 1 to band_bins except the tone's.
    The window is rectangular, so the tone must be coherent.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or samples.ndim != 1:
        raise SpectrumError("the record must be one-dimensional with 16 samples or more")
    if not 0 < tone_bin < band_bins < count // 2:
        raise SpectrumError(f"bins out of order: tone {tone_bin}, band {band_bins}, record {count}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds NaN or infinity")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[tone_bin]
    noise = spectrum[1:band_bins + 1].sum() - signal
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
