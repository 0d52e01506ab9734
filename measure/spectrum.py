"""SNDR of a coherently sampled modulator output."""

import numpy as np

# bins left out around DC, and on each side of the tone
DC_BINS = 3
TONE_SIDE = 1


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
