"""Codes and sampling of the DAC pulse bench"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deck  # noqa: E402
from benches import pulse as bench  # noqa: E402
from measure import pulse  # noqa: E402

PERIODS = bench.PULSE + pulse.COUNT
SUPPLY = 1.2


def codes(case, path):
    return np.array([[bench.bits(case, path, period, unit) for unit in range(bench.UNITS)]
                     for period in range(PERIODS)])


@pytest.mark.parametrize("path", pulse.PATHS)
def test_pulse_raises_one_unit_for_one_period(path):
    print(f"{path}: pulse run against the baseline")
    change = codes(path, path) - codes("baseline", path)
    assert change.sum() == 1
    assert change[bench.PULSE, bench.PULSED] == 1
    other = "dac2" if path == "dac1" else "dac1"
    assert np.array_equal(codes(path, other), codes("baseline", other))


@pytest.mark.parametrize("path", pulse.PATHS)
def test_baseline_alternates_around_zero(path):
    # the middle unit alternates and sets the net units to +1 or -1, less 2 where DAC2 lifts x2
    rows = codes("baseline", path)
    assert np.all(rows[1:, bench.MIDDLE] != rows[:-1, bench.MIDDLE])
    net = 2 * rows.sum(axis=1) - bench.UNITS
    lifted = np.isin(np.arange(PERIODS), [bench.PULSE + lift for lift in bench.LIFTS]) & (path == "dac2")
    assert np.array_equal(net, 2 * rows[:, bench.MIDDLE] - 1 - 2 * lifted)


def test_lifts_are_common_to_every_run():
    for path in pulse.PATHS:
        for case in ("baseline",) + pulse.PATHS:
            rows = codes(case, path)
            for lift in bench.LIFTS:
                assert rows[bench.PULSE + lift, bench.LIFTED] == (0 if path == "dac2" else 1)


def test_sources_change_after_each_edge():
    text = bench.code_sources("dac1", PERIODS, SUPPLY)
    line = next(line for line in text.splitlines() if line.startswith(f"VT1_{bench.PULSED} "))
    times = [float(value) for value in line.split("(")[1].rstrip(")").split()[0::2]]
    rise = bench.FIRST_EDGE + bench.PULSE * bench.PERIOD + bench.CODE_DELAY
    assert times[1:] == pytest.approx([rise, rise + bench.EDGE, rise + bench.PERIOD, rise + bench.PERIOD + bench.EDGE])


def record(shift=0.0, x2=None):
    # a clk0f square wave from the planned first edge, and x2 as a staircase of known steps
    step = 5e-12
    time = np.arange(0, bench.FIRST_EDGE + (PERIODS + 1) * bench.PERIOD, step)
    phase = (time - bench.FIRST_EDGE - shift) % bench.PERIOD
    clock = np.where((time >= bench.FIRST_EDGE + shift - bench.PERIOD / 2) & (phase < bench.PERIOD / 2),
                     SUPPLY, 0.0)
    clock[time < bench.FIRST_EDGE + shift - bench.PERIOD / 4] = 0.0
    levels = x2 if x2 is not None else np.arange(PERIODS + 2) * 1e-3
    index = np.clip(np.floor((time - bench.FIRST_EDGE - shift + bench.PERIOD / 2) / bench.PERIOD), 0, None)
    half = levels[index.astype(int)] / 2
    return {"time": time, "v(clk0f)": clock, "v(x1p)": 0.6 + 0 * time, "v(x1n)": 0.6 + 0 * time,
            "v(x2p)": 0.6 + half, "v(x2n)": 0.6 - half}


def test_samples_at_the_edges_from_the_pulse_on():
    print("sampling a staircase that steps half a period before each edge")
    samples, peaks = bench.sampled(record(), SUPPLY, pulse.COUNT)
    expected = np.arange(bench.PULSE, bench.PULSE + pulse.COUNT) * 1e-3
    assert samples == pytest.approx(expected, abs=1e-9)
    assert peaks[1] == pytest.approx((PERIODS + 1) * 1e-3, abs=1e-6)


@pytest.mark.parametrize("shift", [-0.25e-9, 0.25e-9])
def test_clock_away_from_the_codes_fails(shift):
    with pytest.raises(deck.BenchError):
        bench.sampled(record(shift), SUPPLY, pulse.COUNT)


def test_short_record_fails():
    cut = record()
    keep = cut["time"] < bench.FIRST_EDGE + (PERIODS - 2) * bench.PERIOD
    with pytest.raises(deck.BenchError):
        bench.sampled({name: values[keep] for name, values in cut.items()}, SUPPLY, pulse.COUNT)
