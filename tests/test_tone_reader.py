"""DOUT reader of the tone bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import tone  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = tone.PERIOD
HIGH = 1.2
VALID = 3.1 * PERIOD


def step(time, changes, edge=20e-12):
    """A logic wave from (time, level) pairs with linear edges."""
    wave = np.zeros_like(time)
    level = 0
    for start, new in changes:
        wave += (new - level) * np.clip((time - start) / edge, 0, 1)
        level = new
    return HIGH * wave


def record(counts, launch_delay=0.5, clock_edges=None):
    """CLKOUT rising 0.05 T after each clk0 rise, retimed bits holding counts[k] from 0.3 T after rise k,
    and DOUT launching the count held at rise k at rise k plus launch_delay periods."""
    periods = len(counts) + 3
    time = np.arange(0, periods * PERIOD, 2e-12)
    rises = np.arange(periods) * PERIOD + 0.05 * PERIOD
    if clock_edges is not None:
        rises = rises[:clock_edges]
    clkout = np.zeros_like(time)
    for rise in rises:
        clkout += step(time, [(rise, 1), (rise + PERIOD / 2, 0)]) / HIGH
    result = {"time": time, "v(clkout)": HIGH * clkout}
    for unit in range(7):
        result[f"v(xdut.d{unit})"] = step(time, [(k * PERIOD + 0.3 * PERIOD, int(count > unit))
                                                  for k, count in enumerate(counts)])
    for bit in range(3):
        # the count held at rise k + 1 is counts[k]
        changes = [((k + 1 + launch_delay) * PERIOD, (count >> bit) & 1) for k, count in enumerate(counts)]
        result[f"v(dout{bit})"] = step(time, changes)
    return result


COUNTS = [3, 5, 0, 7, 2, 6, 1, 4, 5, 6, 0, 1]


def test_dout_codes_and_no_mismatch():
    edges, codes, mismatches = tone.output_codes(record(COUNTS), VALID, 6, HIGH / 2)
    print(f"codes {list(codes)}")
    # rise 4 is the first whole period after valid, and DOUT at rise 6 holds the bits of rise 5
    assert edges[0] == pytest.approx(4.05 * PERIOD + 10e-12, abs=2e-12)
    assert list(codes) == COUNTS[4:10]
    assert mismatches == 0


def test_dout_a_period_late_shows():
    _, codes, mismatches = tone.output_codes(record(COUNTS, launch_delay=1.5), VALID, 6, HIGH / 2)
    print(f"codes {list(codes)}")
    assert list(codes) == COUNTS[3:9]
    assert mismatches == 6


def test_short_record_fails():
    with pytest.raises(waveform.WaveformError):
        tone.output_codes(record(COUNTS, clock_edges=8), VALID, 6, HIGH / 2)


def test_missing_output_fails():
    broken = record(COUNTS)
    del broken["v(dout2)"]
    with pytest.raises(KeyError):
        tone.output_codes(broken, VALID, 6, HIGH / 2)
