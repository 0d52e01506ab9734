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


def binary_codes(time, bits, instants, threshold):
    """Binary value at each instant of bits given from the least significant."""
    total = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        total += (sample(time, bit, instants) > threshold).astype(int) << weight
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


def skew(time, first, second, level, offset, rising=True):
    """Mean and worst magnitude of (second's edge - first's edge - offset) over every edge pair.

    Each edge of first is paired with the next edge of second in the same direction, and
    exactly one such edge must fall before first's next edge. A missing or doubled edge of
    either signal breaks that and raises.
    """
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if time.shape != first.shape or time.shape != second.shape:
        raise WaveformError("time and both signals must be equal arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise WaveformError("the record holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not increasing")
    starts = crossings(time, first, level, rising)
    ends = crossings(time, second, level, rising)

    # one edge of second in each interval between edges of first, the last interval open
    bounds = np.append(starts, np.inf)
    errors = []
    for begin, stop in zip(bounds[:-1], bounds[1:]):
        inside = ends[(ends > begin) & (ends < stop)]
        if inside.size == 0 and np.isinf(stop):
            break
        if inside.size != 1:
            raise WaveformError(f"{inside.size} edges of the second signal follow the edge at {begin:.6g} s")
        errors.append(inside[0] - begin - offset)
    if not errors:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} edge pair in the record")
    errors = np.array(errors)
    return float(errors.mean()), float(np.abs(errors).max())
