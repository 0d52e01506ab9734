"""Edges, samples, counts and power from transient waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise WaveformError("time and signal must be equal arrays of two points or more")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, signal, level, rising=True, after=None):
    """The first crossing, after a given time if one is given. Raises if there is none."""
    edges = crossings(time, signal, level, rising)
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        direction = "rise" if rising else "fall"
        raise WaveformError(f"the signal never {direction}s through {level:g}")
    return edges[0]


def sample(time, signal, instants):
    """Values of signal at the given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def thermometer_codes(time, bits, instants, threshold):
    """Count of high bits at each instant (bubble-tolerant, like a ones counter)."""
    total = np.zeros(len(instants), dtype=int)
    for bit in bits:
        total += sample(time, bit, instants) > threshold
    return total


def overloads(values, limit):
    """Number of samples whose magnitude exceeds limit."""
    values = np.asarray(values, dtype=float)
    return int(np.count_nonzero(np.abs(values) > limit))


def average_power(time, supplies, start, stop):
    """Mean power delivered by (voltage, current into the source's + node) pairs over [start, stop].

    ngspice gives a source's current as flowing into its positive node, so a supply that
    delivers power has a negative current.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("the power window lies outside the record")
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[inside], [stop]))
    energy = 0.0
    for voltage, current in supplies:
        power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
        energy += np.trapezoid(np.interp(window, time, power), window)
    return energy / (stop - start)
