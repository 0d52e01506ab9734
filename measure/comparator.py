"""Flash thresholds, decision delay and regeneration time constant from a bisection run."""

import re

import numpy as np

from measure import waveform

LEVELS = 7
STEP = 0.097
IDEAL = [(k - 3) * STEP for k in range(LEVELS)]
RESOLUTION = 2e-3
OVERDRIVE = 1e-3
# overdrives fitted for the delay law, where regeneration sets the delay
FIT_RANGE = (0.4e-3, 6e-3)
READ_AT = 0.85

LINE = re.compile(r"^decision\s+(\S+)\s+comparator\s+(\S+)\s+input\s+(\S+)\s+output\s+(\S+)\s*$")


class ComparatorError(ValueError):
    pass


def parse(text):
    """[(period, comparator, input)] from the search's 'decision N comparator K input V output O' lines."""
    found = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith("decision"):
                raise ComparatorError(f"garbled decision line: {line.strip()}")
            continue
        try:
            period, comparator = int(match.group(1)), int(match.group(2))
            value, _ = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise ComparatorError(f"garbled decision line: {line.strip()}") from None
        if not 0 <= comparator < LEVELS or not np.isfinite(value):
            raise ComparatorError(f"decision line out of range: {line.strip()}")
        found.append((period, comparator, value))
    if not found:
        raise ComparatorError("the search printed no decision")
    periods = [entry[0] for entry in found]
    if periods != list(range(len(found))):
        raise ComparatorError("the decisions are not numbered one a period from 0")
    missing = sorted(set(range(LEVELS)) - {entry[1] for entry in found})
    if missing:
        raise ComparatorError(f"comparators {missing} were never tested")
    return found


def decisions(time, clock, outputs, tested, supply):
    """Each tested comparator's decision and, where its output changed, its delay.

    tested holds the comparator under test and the input applied in each period, as parse()
    returns them. The input is the source's, which the comparators' kickback does not move.
    Period n starts at the clock's n-th rising edge, and the decision is read READ_AT of a
    period later. The first period's output starts from the operating point and gives no
    delay. Returns a list of (comparator, input, high, delay or None).
    """
    half = supply / 2
    edges = waveform.crossings(time, clock, half, rising=True)
    if edges.size < len(tested):
        raise ComparatorError(f"{edges.size} clock edges for {len(tested)} decisions")
    period = float(np.median(np.diff(edges)))
    if edges[len(tested) - 1] + READ_AT * period > time[-1] + 1e-12:
        raise ComparatorError("the record ends before the last decision is read")
    result = []
    for n, (_, comparator, applied) in enumerate(tested):
        start = edges[n]
        stop = start + READ_AT * period
        output = outputs[comparator]
        level = float(np.interp(stop, time, output))
        if 0.1 * supply < level < 0.9 * supply:
            raise ComparatorError(f"comparator {comparator} undecided {READ_AT} period after edge {n}")
        high = level > half
        inside = (time >= start) & (time <= stop)
        crossed = waveform.crossings(time[inside], output[inside], half, rising=high)
        delay = float(crossed[0] - start) if crossed.size and n > 0 else None
        result.append((comparator, applied, high, delay))
    return result


def thresholds(found, resolution=RESOLUTION):
    """Each comparator's threshold as the middle of its bracket: the highest input decided low
    and the lowest decided high. Raises if the bracket is inverted or wider than resolution."""
    result = []
    for k in range(LEVELS):
        lows = [value for comparator, value, high, _ in found if comparator == k and not high]
        highs = [value for comparator, value, high, _ in found if comparator == k and high]
        if not lows or not highs:
            raise ComparatorError(f"comparator {k} was never seen on both sides of its threshold")
        below, above = max(lows), min(highs)
        if below >= above:
            raise ComparatorError(f"comparator {k} decided high at {above * 1e3:.2f} mV and low at "
                                  f"{below * 1e3:.2f} mV")
        if above - below > resolution * 1.01:
            raise ComparatorError(f"comparator {k}'s threshold lies within {(above - below) * 1e3:.2f} mV only")
        result.append(0.5 * (below + above))
    return result


def delay_law(found, levels, comparators=range(LEVELS), fit_range=FIT_RANGE):
    """Delays of the given comparators fitted to delay = edge offset - tau ln(overdrive / 1 mV),
    one tau for both output edges. Returns the slower edge's delay at 1 mV, tau, both offsets
    and the number of decisions fitted."""
    rows = []
    for comparator, value, high, delay in found:
        if delay is None or comparator not in comparators:
            continue
        overdrive = abs(value - levels[comparator])
        if fit_range[0] <= overdrive <= fit_range[1]:
            rows.append((high, overdrive, delay))
    rising = np.array([row[0] for row in rows], dtype=bool)
    for label, side in (("rising", rising), ("falling", ~rising)):
        if side.sum() < 2:
            raise ComparatorError(f"only {side.sum()} {label} decisions between "
                                  f"{fit_range[0] * 1e3:g} and {fit_range[1] * 1e3:g} mV of overdrive")
    overdrive = np.array([row[1] for row in rows])
    delay = np.array([row[2] for row in rows])
    if np.log(overdrive.max() / overdrive.min()) < 1:
        raise ComparatorError("the fitted overdrives span too little to give a slope")
    matrix = np.column_stack([rising, ~rising, -np.log(overdrive / OVERDRIVE)]).astype(float)
    (rise, fall, tau), _, rank, _ = np.linalg.lstsq(matrix, delay, rcond=None)
    if rank < 3 or not tau > 0:
        raise ComparatorError("the delay does not fall as the overdrive grows")
    return {"delay": max(rise, fall), "tau": tau, "rise": rise, "fall": fall, "count": len(rows)}
