"""Step and pulse times and charges from sampled waveforms."""

import numpy as np

from measure import waveform


class EdgeError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 3:
        raise EdgeError("time and signal must be equal arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EdgeError("the waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time does not increase")
    return time, signal


def window(time, signal, start, stop):
    """Samples strictly inside (start, stop) with the waveform interpolated at both ends."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise EdgeError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, signal)


def step_times(time, signal, start, stop, before, after, fractions=(0.1, 0.5, 0.9)):
    """Times at which a step from level before to level after first passes each fraction of its
    height after start. The step may rise or fall; the levels are given, not read off the record."""
    height = after - before
    if not np.isfinite(height) or height == 0:
        raise EdgeError("the step has no height")
    times, values = window(time, signal, start, stop)
    share = (values - before) / height
    found = []
    for fraction in fractions:
        crossed = waveform.crossings(times, share, fraction, rising=True)
        if crossed.size == 0:
            raise EdgeError(f"the step never reaches {fraction:.0%} of its height")
        found.append(float(crossed[0]))
    return found


def pulse_times(time, signal, start, stop):
    """A single pulse in the window, either sign, returning to its base level.

    Returns its height, its 50% start and end, its 10-90% rise on the leading edge and
    its 90-10% fall on the trailing edge. The height is the median of the samples above
    80% of the peak, so ringing on the top does not set it, and the base is the level at
    the window's start.
    """
    times, values = window(time, signal, start, stop)
    base = values[0]
    values = values - base
    peak_index = int(np.argmax(np.abs(values)))
    sign = 1.0 if values[peak_index] > 0 else -1.0
    shape = sign * values
    top = shape >= 0.8 * shape[peak_index]
    height = float(np.median(shape[top]))
    if not height > 0:
        raise EdgeError("the window holds no pulse")
    if abs(shape[-1]) > 0.1 * height:
        raise EdgeError("the pulse has not returned within 10% of its base by the window's end")
    share = shape / height
    rising = {fraction: waveform.crossings(times, share, fraction, rising=True) for fraction in (0.1, 0.5, 0.9)}
    falling = {fraction: waveform.crossings(times, share, fraction, rising=False) for fraction in (0.9, 0.5, 0.1)}
    for label, edges in (("leading", rising), ("trailing", falling)):
        if any(edges[fraction].size == 0 for fraction in edges):
            raise EdgeError(f"the pulse's {label} edge does not cross 10%, 50% and 90%")
    start50 = float(rising[0.5][0])
    end50 = float(falling[0.5][-1])
    if end50 <= start50:
        raise EdgeError("the pulse ends before it starts")
    rise = float(rising[0.9][0] - rising[0.1][0])
    fall = float(falling[0.1][-1] - falling[0.9][-1])
    return {"height": sign * height, "start": start50, "end": end50, "rise": rise, "fall": fall}


def charge(time, signal, start, stop):
    """Integral of the signal over [start, stop], trapezoidal on the samples."""
    times, values = window(time, signal, start, stop)
    return float(np.trapezoid(values, times))
