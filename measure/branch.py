#!/usr/bin/env python3
"""Trim branch time constants and gate lines"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import cli, settle, waveform  # noqa: E402

PERIOD = 1 / 288e6
GATES = ("gate0", "gate1", "gate2")
SUPPLIES = ("refp_current", "vddd_current")
BRANCHES = tuple(f"c{stage}_unit{weight}_{side}" for stage in (1, 2) for weight in (1, 2, 4) for side in "pn")
COLUMNS = ("time", "enable", "drive") + GATES + SUPPLIES + BRANCHES
GRID = 0.25e-12


class MeasureError(cli.MeasureError):
    pass


def read_table(path, columns=COLUMNS):
    """{name: array} from a wrdata table with a header row."""
    try:
        trace = settle.read_trace(path, columns)
    except settle.MeasureError as error:
        raise MeasureError(str(error)) from error
    return {name: np.asarray(values) for name, values in trace.items()}


def enable_edges(time, enable):
    """Rise and fall of the enable, at half its high level."""
    high = enable.max()
    if high <= 0.5:
        raise MeasureError("enable never rises")
    try:
        rise = waveform.first_crossing(time, enable, high / 2)
        fall = waveform.first_crossing(time, enable, high / 2, rising=False, after=rise)
    except waveform.WaveformError as error:
        raise MeasureError(f"enable: {error}") from error
    return rise, fall


def step_time(time, drive):
    """Centre of the drive's one step, and its size."""
    change = np.abs(np.diff(drive))
    if change.max() <= 0:
        raise MeasureError("the drive never steps")
    index = int(np.argmax(change))
    size = drive[-1] - drive[0]
    if abs(size) < 1e-4:
        raise MeasureError(f"the drive steps by {size:.3g} V, too little to measure")
    return time[index], size


def drive_centre(time, drive, start, stop):
    """Centroid of the drive's change over [start, stop], by parts: (t y) over the ends less the area."""
    grid = np.arange(start, stop, GRID)
    values = np.interp(grid, time, drive)
    area = np.trapezoid(values, grid)
    change = values[-1] - values[0]
    return (grid[-1] * values[-1] - grid[0] * values[0] - area) / change


def branch_constant(time, current, drive, step, period=PERIOD, before=0.2e-9, after=2.5e-9, settled=0.01):
    """Time constant and capacitance of one branch from its current after the drive step.

    The current of the period before is taken off first, because the gate line's ripple
    draws the same small current in every period. The time constant is the delay of the
    charge's centroid behind the centroid of the drive's change, which is exact for one
    pole whatever the edge.
    """
    start, stop = step - before, step + after
    if after + before >= period:
        raise MeasureError("the window must be shorter than one clock period")
    if start - period < time[0] or stop > time[-1]:
        raise MeasureError("the step window and the period before it must lie inside the trace")
    grid = np.arange(start, stop, GRID)
    flowing = np.interp(grid, time, current) - np.interp(grid - period, time, current)
    change = np.interp(stop, time, drive) - np.interp(start, time, drive)

    charge = np.trapezoid(flowing, grid)
    capacitance = charge / change
    if capacitance <= 1e-15:
        raise MeasureError(f"the branch takes {capacitance * 1e15:.3g} fF, so its switch is open or the sign is wrong")
    peak = np.abs(flowing).max()
    if abs(flowing[-1]) > settled * peak:
        raise MeasureError(f"the branch current has not settled {after * 1e9:.3g} ns after the step")

    centre = np.trapezoid(grid * flowing, grid) / charge
    return centre - drive_centre(time, drive, start, stop), capacitance


def gate_lines(trace, rise, step, period=PERIOD, span=10e-9, tolerance=0.02):
    """Mean level of each line, the highest level, the ripple and the start-up time."""
    time = trace["time"]
    stop = step - period - 0.5e-9
    start = stop - span
    if start <= rise:
        raise MeasureError("the lines are not given time to settle before the step")
    inside = (time >= start) & (time <= stop)
    levels, highest, ripple, settle = {}, 0.0, 0.0, 0.0
    for name in GATES:
        line = trace[name]
        level = float(line[inside].mean())
        if level < 0.5:
            raise MeasureError(f"{name} stays at {level:.3g} V, so its booster never ran")
        levels[name] = level
        highest = max(highest, float(line[inside].max()))
        ripple = max(ripple, float(line[inside].max() - line[inside].min()))

        # last exit from the band before the level window
        outside = np.nonzero((time > rise) & (time < stop) & (np.abs(line - level) > tolerance * level))[0]
        if outside.size == 0:
            raise MeasureError(f"{name} is already at its level when enable rises")
        last = outside[-1]
        if time[last] >= start:
            raise MeasureError(f"{name} is still outside {tolerance:.0%} of its level in the level window")
        settle = max(settle, time[last + 1] - rise)
    return levels, highest, ripple, settle


def supply_current(trace, start, stop):
    """Mean current drawn from VREFP and VDDD over [start, stop]."""
    time = trace["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the current window lies outside the trace")
    grid = np.arange(start, stop, 1e-12)
    total = sum(np.interp(grid, time, trace[name]) for name in SUPPLIES)
    return float(np.trapezoid(total, grid) / (grid[-1] - grid[0]))


def figures(trace, period=PERIOD):
    time = trace["time"]
    rise, fall = enable_edges(time, trace["enable"])
    step, _ = step_time(time, trace["drive"])
    if not rise < step < fall:
        raise MeasureError("the drive must step while enable is high")

    result = {}
    worst = 0.0
    for name in BRANCHES:
        tau, capacitance = branch_constant(time, trace[name], trace["drive"], step, period)
        result[f"{name}_tau_ps"] = tau * 1e12
        result[f"{name}_ff"] = capacitance * 1e15
        worst = max(worst, tau)
    result["tau_max_ps"] = worst * 1e12

    levels, highest, ripple, settle = gate_lines(trace, rise, step, period)
    for name, level in levels.items():
        result[f"{name}_v"] = level
    result["gate_max_v"] = highest
    result["gate_ripple_mv"] = ripple * 1e3
    result["gate_settle_ns"] = settle * 1e9
    result["boost_current_ua"] = supply_current(trace, step - period - 10e-9, step - period) * 1e6
    result["gate_off_v"] = max(float(trace[name][-1]) for name in GATES)

    # idle current before enable, from the operating point at rest
    # After enable falls the lines take a few hundred ns to return to VREFP through the rest
    # resistor, and that charge flows back into VREFP, so the window after the fall is not used.
    if rise - time[0] < 2e-9:
        raise MeasureError("enable rises too early to read the idle current before it")
    result["pd_current_na"] = supply_current(trace, time[0] + 0.5e-9, rise - 0.5e-9) * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim branch figures from trim_branch.dat")
    parser.add_argument("trace", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/trim_branch.dat)")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period, s")
    args = parser.parse_args(argv)

    def compute():
        path = cli.trace_path(args.trace, "trim_branch.dat")
        print(f"branch: reading {path}", file=sys.stderr)
        return figures(read_table(path), args.period)

    return cli.run("branch", compute, "{:.4g}")


if __name__ == "__main__":
    sys.exit(main())
