"""Ideal second-order loop"""

import numpy as np

LEVELS = 8
AMPLITUDE = 10 ** (-3 / 20)


def thermometer_record(count, tone_bin, seed, settle=64):
    """Thermometer counts (0 to 7) of a -3 dBFS coherent tone through the discrete-time loop.

    This is the discrete-time equivalent loop, v = u + (1 - z^-1)^2 e in error-feedback form, not an
    exact-in-time model of the continuous-time loop. The seed sets the start state, the tone's phase
    and a dither of 1e-4 of full scale, so that records differ.
    """
    generator = np.random.default_rng(seed)
    step = 2 / (LEVELS - 1)
    last, before = generator.uniform(-step / 2, step / 2, 2)
    phase = generator.uniform(0, 2 * np.pi)
    dither = generator.uniform(-1e-4, 1e-4, settle + count)
    index = np.arange(-settle, count)
    tone = AMPLITUDE * np.sin(2 * np.pi * tone_bin * index / count + phase) + dither

    # mid-rise quantizer at -1, -5/7, ..., 1, and the error fed back twice
    codes = np.empty(settle + count, dtype=int)
    for position, value in enumerate(tone):
        wanted = value - 2 * last + before
        code = min(max(int(np.floor((wanted + 1) / step + 0.5)), 0), LEVELS - 1)
        codes[position] = code
        before, last = last, code * step - 1 - wanted
    return codes[settle:]
