"""Loop delay, amplitude and mismatch sweeps of the model"""

import math

from model import design, loop

RECORD = 32768
DELAY_STEP = 0.1 * design.PERIOD


def eld_sweep(parts, samples=RECORD):
    """SNDR at a quarter-period loop delay and 0.1 period either way, coefficients held, the loss, and
    whether the measured DAC lags were kept.

    The pulses keep their measured lags where the earliest step still follows the sample. A lag
    longer than that cannot place its pulse's start 0.15 period after the sample, and the sweep
    then takes rectangular pulses.
    """
    centre, keep = quarter(parts, design.DAC1_EDGE - DELAY_STEP)
    readings = {name: loop.sndr(centre.moved(shift), samples)["sndr_db"]
                for name, shift in (("early", -DELAY_STEP), ("quarter", 0.0), ("late", DELAY_STEP))}
    return readings, worst_loss(readings), keep


def quarter(parts, earliest):
    """The blocks at a quarter-period loop delay, with their measured lags where a pulse start as early
    as earliest after the sample can still be reached, and as rectangular pulses where not."""
    keep = max(parts.dac1_lag, parts.dac2_lag) < earliest
    return parts.at_quarter(keep_lags=keep), keep


def worst_loss(readings):
    """Largest SNDR loss of the moved delays against the quarter period, zero where both read higher."""
    return max(readings["quarter"] - readings["early"], readings["quarter"] - readings["late"], 0.0)


def worst(values):
    """The lowest of several SNDR readings and where it lies."""
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], index


def noise_estimate(parts):
    """Input-referred in-band noise and the SNR it allows for a -3 dBFS tone."""
    power = parts.noise_v2_per_hz * design.BAND_HZ
    tone = (design.FULL_SCALE * 10 ** (-3 / 20)) ** 2 / 2
    return math.sqrt(power), 10 * math.log10(tone / power) if power > 0 else math.inf
