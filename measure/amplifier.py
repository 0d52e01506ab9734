"""Amplifier gain and swing from a DC sweep, unity-gain frequency and second pole from AC."""

import math

import numpy as np

# The swing ends where the incremental gain has fallen to this share of its peak.
GAIN_FRACTION = 0.5


class AmplifierError(ValueError):
    pass


def transfer(inputs, outputs, fraction=GAIN_FRACTION):
    """Peak incremental gain of a DC transfer curve and the outputs at which the gain has fallen
    to fraction of it on either side.

    The gain between neighbouring points is taken at their mean output, and the crossing is
    interpolated between those means. Returns the peak gain, both swing ends, and swing_v,
    the smaller end's magnitude.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 10:
        raise AmplifierError("the sweep needs ten points or more of input and output")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise AmplifierError("the sweep holds NaN or infinity")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    step = np.diff(inputs)
    if np.any(step <= 0):
        raise AmplifierError("two points of the sweep share one input")
    gains = np.diff(outputs) / step
    middles = 0.5 * (outputs[1:] + outputs[:-1])
    peak_index = int(np.argmax(gains))
    peak = gains[peak_index]
    if not peak > 1:
        raise AmplifierError(f"peak gain {peak:.3g} is no gain")
    limit = fraction * peak

    # walk out from the peak to the first gain under the limit on each side
    ends = []
    for direction in (-1, 1):
        index = peak_index
        while 0 <= index + direction < gains.size and gains[index] >= limit:
            index += direction
        if gains[index] >= limit:
            side = "low" if direction < 0 else "high"
            raise AmplifierError(f"the gain never falls to {fraction:.0%} of its peak on the {side} side")
        inner = index - direction
        share = (limit - gains[inner]) / (gains[index] - gains[inner])
        ends.append(middles[inner] + share * (middles[index] - middles[inner]))
    low, high = ends
    if not low < 0 < high:
        raise AmplifierError(f"the linear range {low:.3f} V to {high:.3f} V does not hold zero output")
    return {"gain": float(peak), "swing_low": float(low), "swing_high": float(high),
            "swing": float(min(-low, high))}


def unity(frequencies, gains):
    """Frequency where the open-loop gain's magnitude first falls through one, and the phase there
    in degrees, unwrapped from the lowest frequency. Both are interpolated in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.shape != gains.shape or frequencies.size < 3:
        raise AmplifierError("frequencies and gains must be equal arrays of three points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise AmplifierError("the AC data hold NaN or infinity")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise AmplifierError("the frequencies are not positive and rising")
    magnitude = np.abs(gains)
    if np.any(magnitude == 0):
        raise AmplifierError("a gain is zero")
    if magnitude[0] <= 1:
        raise AmplifierError("the gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise AmplifierError("the gain never falls to one")
    index = below[0]
    log_f = np.log(frequencies[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    share = -log_m[0] / (log_m[1] - log_m[0])
    crossing = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    at = float(phase[index - 1] + share * (phase[index] - phase[index - 1]))
    return crossing, at


def second_pole(crossing, phase, dc_gain):
    """Second pole of a two-pole amplifier with the given unity-gain frequency, phase there
    (degrees) and DC gain. The first pole then contributes atan(dc_gain) of the lag."""
    if not (crossing > 0 and dc_gain > 1 and math.isfinite(phase)):
        raise AmplifierError("second pole needs a positive crossing and a DC gain above one")
    excess = -phase - math.degrees(math.atan(dc_gain))
    if not 0 < excess < 90:
        raise AmplifierError(f"phase {phase:.1f} degrees at unity gain leaves {excess:.1f} degrees "
                             "for a second pole, outside 0 to 90")
    return crossing / math.tan(math.radians(excess))
