"""Block parameters of the loop at one corner"""

import dataclasses
import math

from model import design

UNITS = design.UNITS


class BlockError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Amplifier:
    gain: float
    gbw_hz: float
    pole2_hz: float
    swing_v: float


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Effective values of the loop's parts at one corner and sample, in SI units."""

    rin: float
    rres: float
    c1: float
    rdac1: float
    r21: float
    c2: float
    rdac2: float
    dac1_current: tuple
    dac2_current: tuple
    dac1_edge: float
    dac1_lag: float
    dac2_start: float
    dac2_end: float
    dac2_lag: float
    amp1: Amplifier
    amp2: Amplifier
    thresholds: tuple
    comp_delay: float
    comp_tau: float
    noise_v2_per_hz: float
    trim_code: int = -1

    def moved(self, shift):
        """The same blocks with both DAC pulses moved by shift seconds."""
        return dataclasses.replace(self, dac1_edge=self.dac1_edge + shift, dac2_start=self.dac2_start + shift,
                                   dac2_end=self.dac2_end + shift)

    def at_quarter(self, keep_lags=True):
        """The same blocks with the loop delay of the technique: each DAC line's pulse start (its charge
        centroid less half a period for DAC1) a quarter period after the sample, its step a lag earlier, the
        DAC2 pulse half a period wide. Without keep_lags the pulses are rectangles starting there."""
        lag1, lag2 = (self.dac1_lag, self.dac2_lag) if keep_lags else (0.0, 0.0)
        return dataclasses.replace(self, dac1_edge=design.DAC1_EDGE - lag1, dac1_lag=lag1,
                                   dac2_start=design.DAC2_START - lag2, dac2_end=design.DAC2_END - lag2,
                                   dac2_lag=lag2)

    def loop_delay(self):
        """Time from the sample to the DAC1 charge centroid less half a period, and the DAC2 pulse's
        start and end, each step plus its lag."""
        return (self.dac1_edge + self.dac1_lag, self.dac2_start + self.dac2_lag, self.dac2_end + self.dac2_lag)


def ideal(gain=1e6, gbw_hz=1e13, noise_v2_per_hz=0.0, rres=design.RRES):
    """Drawn values with near-ideal amplifiers, comparators and DACs, edges at a quarter period."""
    amplifier = Amplifier(gain, gbw_hz, 1e14, 10.0)
    return Blocks(
        rin=design.RIN, rres=rres, c1=design.C1, rdac1=design.RDAC1, r21=design.R21, c2=design.C2,
        rdac2=design.RDAC2, dac1_current=(design.DAC1_CURRENT,) * UNITS,
        dac2_current=(design.DAC2_CURRENT,) * UNITS, dac1_edge=design.DAC1_EDGE, dac1_lag=0.0,
        dac2_start=design.DAC2_START, dac2_end=design.DAC2_END, dac2_lag=0.0, amp1=amplifier,
        amp2=amplifier, thresholds=design.THRESHOLDS, comp_delay=0.0, comp_tau=1e-15,
        noise_v2_per_hz=noise_v2_per_hz)


# block figures that the model reads, from benches/model_blocks.py
SCALARS = ("trim_code", "integ1_ugf_hz", "integ1_target_hz", "integ2_ugf_hz", "integ2_target_hz", "rin_ohm",
           "rres_ohm", "r21_ohm", "dac1_delay_s", "dac1_rise_s", "dac2_start_s", "dac2_end_s", "dac2_rise_s",
           "amp1_gain", "amp1_gbw_hz", "amp1_pole2_hz", "amp1_swing_v", "amp2_gain", "amp2_gbw_hz",
           "amp2_pole2_hz", "amp2_swing_v", "comp_delay_s", "comp_tau_s", "noise_v2_per_hz")
VECTORS = ("dac1_charge_c", "dac2_charge_c", "comp_threshold_v")

# a 10-90% edge of a first-order lag spans ln 9 time constants, and its 50% point lies ln 2 after the step
TEN_NINETY = math.log(9)
HALF = math.log(2)


# DC feedback of the trim search's deck, per side
TRIM_FEEDBACK = 100e3


def gain(amplifier, frequency):
    """The amplifier's open-loop gain at a frequency, as the model's two poles give it."""
    omega = 2 * math.pi * frequency
    tau1 = amplifier.gain / (2 * math.pi * amplifier.gbw_hz)
    tau2 = 1 / (2 * math.pi * amplifier.pole2_hz)
    return amplifier.gain / ((1 + 1j * omega * tau1) * (1 + 1j * omega * tau2))


def capacitance(unity_hz, resistor, load, feedback, amplifier):
    """Integrating capacitance for which an integrator has unit gain at unity_hz.

    The integrator has its input resistor, a conductance load and a feedback conductance (from the
    opposite output) at its virtual ground, and the model's amplifier, so that
    x/u = 1 / (R (jwC (1 + 1/A) + (1/R + load + feedback)/A + feedback)).
    """
    inverse = 1 / gain(amplifier, unity_hz)
    slope = 2j * math.pi * unity_hz * (1 + inverse)
    rest = (1 / resistor + load + feedback) * inverse + feedback

    # |slope C + rest| = 1/R, the larger root
    a = abs(slope) ** 2
    b = 2 * (slope * rest.conjugate()).real
    c = abs(rest) ** 2 - 1 / resistor ** 2
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise BlockError(f"no capacitance gives unit gain at {unity_hz:.4g} Hz with this amplifier")
    value = (-b + math.sqrt(discriminant)) / (2 * a)
    if value <= 0:
        raise BlockError(f"unit gain at {unity_hz:.4g} Hz needs a capacitance of {value:.4g} F")
    return value


def _figure(figures, name):
    if name not in figures:
        raise BlockError(f"block figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise BlockError(f"block figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"block figure {name} is not finite: {value}")
    return value


def _positive(figures, name):
    value = _figure(figures, name)
    if value <= 0:
        raise BlockError(f"block figure {name} must be positive, not {value}")
    return value


def from_figures(figures):
    """Blocks from the figures of the block runs. A missing, garbled or impossible figure raises."""
    for name in SCALARS:
        _figure(figures, name)
    vectors = {name: tuple(_figure(figures, f"{name}_{index}") for index in range(UNITS)) for name in VECTORS}

    def amplifier(name):
        return Amplifier(*(_positive(figures, f"{name}_{part}") for part in ("gain", "gbw_hz", "pole2_hz", "swing_v")))

    code = _figure(figures, "trim_code")
    if code != int(code) or not 0 <= code <= 7:
        raise BlockError(f"trim code {code} is not one of 0 to 7")

    # resistors as measured, the DAC units scaled with Rin because they are the same rppd
    rin = _positive(figures, "rin_ohm")
    r21 = _positive(figures, "r21_ohm")
    rres = _positive(figures, "rres_ohm")
    scale = rin / design.RIN
    amp1, amp2 = amplifier("amp1"), amplifier("amp2")

    # integrating capacitors that give each integrator its measured unity gain with the model's own
    # amplifier and loads, as the trim search (DAC1 off, 100 kOhm DC feedback) and the integ2 run
    # (DAC2 units returning, no feedback at AC) measure them
    c1 = capacitance(_positive(figures, "integ1_ugf_hz"), rin, 1 / rres, 1 / TRIM_FEEDBACK, amp1)
    c2 = capacitance(_positive(figures, "integ2_ugf_hz"), r21, UNITS / (design.RDAC2 * scale), 0.0, amp2)

    # DAC unit currents from their charges, DAC2 over its pulse width
    dac1_lag = _positive(figures, "dac1_rise_s") / TEN_NINETY
    dac2_lag = _positive(figures, "dac2_rise_s") / TEN_NINETY
    start = _positive(figures, "dac2_start_s")
    end = _positive(figures, "dac2_end_s")
    if end <= start:
        raise BlockError(f"the DAC2 pulse ends at {end:.4g} s, before it starts at {start:.4g} s")
    for name in ("dac1_charge_c", "dac2_charge_c"):
        if min(vectors[name]) <= 0:
            raise BlockError(f"a {name} figure is not positive: {vectors[name]}")
    thresholds = vectors["comp_threshold_v"]
    if list(thresholds) != sorted(thresholds):
        raise BlockError(f"the comparator thresholds are out of order: {thresholds}")

    noise = _figure(figures, "noise_v2_per_hz")
    if noise < 0:
        raise BlockError(f"negative noise density {noise}")
    return Blocks(
        rin=rin, rres=rres, c1=c1, rdac1=design.RDAC1 * scale, r21=r21, c2=c2, rdac2=design.RDAC2 * scale,
        dac1_current=tuple(charge / design.PERIOD for charge in vectors["dac1_charge_c"]),
        dac2_current=tuple(charge / (end - start) for charge in vectors["dac2_charge_c"]),
        dac1_edge=_positive(figures, "dac1_delay_s") - HALF * dac1_lag, dac1_lag=dac1_lag,
        dac2_start=start - HALF * dac2_lag, dac2_end=end - HALF * dac2_lag, dac2_lag=dac2_lag,
        amp1=amp1, amp2=amp2, thresholds=thresholds,
        comp_delay=_positive(figures, "comp_delay_s"), comp_tau=_positive(figures, "comp_tau_s"),
        noise_v2_per_hz=noise, trim_code=int(code))
