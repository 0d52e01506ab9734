"""Capacitor trim choice from the integrator's unity-gain frequency at each code."""

import math
import re

# design values of the first integrator, and the trim bench's DC feedback resistor
RIN_OHM = 10e3
C1_FARAD = 0.9e-12
FEEDBACK_OHM = 100e3

# unity gain of Rin into C1 in parallel with the feedback resistor
TARGET_HZ = math.sqrt((FEEDBACK_OHM / RIN_OHM) ** 2 - 1) / (2 * math.pi * FEEDBACK_OHM * C1_FARAD)
CODES = range(8)


class TrimError(ValueError):
    pass


def parse(text):
    """{code: ugf in Hz} from lines 'trim_code = C ugf_hz = F' printed by the trim deck."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*trim_code\s*=\s*(\d+)\s+ugf_hz\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            ugf = float(match.group(2))
        except ValueError:
            raise TrimError(f"garbled unity-gain frequency: {line.strip()}") from None
        if code in found:
            raise TrimError(f"code {code} measured twice")
        found[code] = ugf
    missing = [code for code in CODES if code not in found]
    if missing:
        raise TrimError(f"no unity-gain frequency for codes {missing}")
    return found


def pick(ugf_by_code, target=TARGET_HZ):
    """The code whose unity-gain frequency is nearest the target.

    A larger code adds capacitance, so the frequency must fall as the code rises.
    """
    codes = sorted(ugf_by_code)
    if codes != list(CODES):
        raise TrimError(f"codes {codes} measured, 0 to 7 needed")
    values = [ugf_by_code[code] for code in codes]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise TrimError("a unity-gain frequency is not a positive number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise TrimError("the unity-gain frequency does not fall with the code")
    return min(codes, key=lambda code: abs(math.log(ugf_by_code[code] / target)))


def rc_error_pct(ugf_hz, target=TARGET_HZ):
    """Error of the first integrator's RC product from its design value, in percent.

    The unity-gain frequency goes as one over RC, so a frequency 10% low is an RC 11% high.
    """
    if not math.isfinite(ugf_hz) or ugf_hz <= 0:
        raise TrimError(f"unity-gain frequency {ugf_hz} is not a positive number")
    return (target / ugf_hz - 1) * 100
