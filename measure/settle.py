#!/usr/bin/env python3
"""Start-up figures of the bias and the flash references"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import cli  # noqa: E402


class MeasureError(cli.MeasureError):
    pass


def read_trace(path, columns):
    # read a wrdata table with a header row
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no trace")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")

    trace = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: expected {len(header)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: value not finite")
        for name, value in zip(header, values):
            trace[name].append(value)

    # ngspice repeats a time point at a breakpoint, so only a step back is an error
    time = trace[header[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is not increasing")
    return trace


def rising_edge(time, signal):
    # first rising crossing of half the high level
    high = max(signal)
    low = min(signal)
    if high - low <= 0.1 * abs(high):
        raise MeasureError("enable never changes level")
    threshold = 0.5 * (high + low)
    if signal[0] >= threshold:
        raise MeasureError("enable is already high at the start of the trace")
    for index in range(1, len(signal)):
        if signal[index - 1] < threshold <= signal[index]:
            span = signal[index] - signal[index - 1]
            share = (threshold - signal[index - 1]) / span
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError("enable never rises")


def mean_over(time, signal, start, stop):
    # time-weighted mean between start and stop
    points = [(t, y) for t, y in zip(time, signal) if start <= t <= stop]
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise MeasureError(f"too few samples between {start:.4g} s and {stop:.4g} s")
    area = 0.0
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        area += 0.5 * (y0 + y1) * (t1 - t0)
    return area / (points[-1][0] - points[0][0])


class NeverStarted(MeasureError):
    """The signal stayed below its floor, so it had not settled by the end of the record."""

    def __init__(self, message, window):
        super().__init__(message)
        self.window = window


def settle_time(time, signal, start, tolerance=0.02, floor=1e-6, tail=0.25):
    """Time from start until signal stays within tolerance of its final value."""
    after = [index for index, t in enumerate(time) if t >= start]
    if len(after) < 10:
        raise MeasureError("too few samples after enable")
    end = time[-1]
    window = end - start

    # final value from the last 5% of the window
    final = mean_over(time, signal, end - 0.05 * window, end)
    if abs(final) < floor:
        raise NeverStarted(f"final value {final:.4g} is below {floor:.4g}, so it never started", window)
    band = tolerance * abs(final)

    # refuse a trace that still moves at the end of the window
    flat_from = end - tail * window
    drift = max(abs(signal[index] - final) for index in after if time[index] >= flat_from)
    if drift > 0.5 * band:
        raise MeasureError(
            f"not settled: moves {drift / abs(final):.2%} in the last {tail:.0%} of the window"
        )

    outside = [index for index in after if abs(signal[index] - final) > band]
    if not outside:
        raise MeasureError("already within the band at enable, so no start-up was seen")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("outside the band at the end of the trace")

    # interpolate the exit from the band
    excess = abs(signal[last] - final) - band
    inside = abs(signal[last + 1] - final) - band
    share = excess / (excess - inside)
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return exit_time - start, final


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures from startup.dat")
    parser.add_argument("trace", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--floor", type=float, default=1e-6, help="least final unit current, A")
    parser.add_argument("--pd-start", type=float, default=500e-9, help="power-down window start before enable, s")
    parser.add_argument("--pd-stop", type=float, default=100e-9, help="power-down window end before enable, s")
    parser.add_argument("--references", nargs="*", default=[],
                        help="reference nodes written as v_NAME columns; vcm is reported on its own")
    args = parser.parse_args(argv)

    def compute():
        path = cli.trace_path(args.trace, "startup.dat")
        print(f"settle: reading {path}", file=sys.stderr)
        columns = [f"v_{name}" for name in args.references]
        trace = read_trace(path, ["time", "iunit", "isup", "enable", *columns])
        time = trace["time"]
        enable_time = rising_edge(time, trace["enable"])
        print(f"settle: enable rises at {enable_time * 1e6:.4f} us", file=sys.stderr)

        power_down = mean_over(time, trace["isup"], enable_time - args.pd_start, enable_time - args.pd_stop)
        # A bias that never starts has not settled by the end of the record, so the record's length
        # after enable is reported, which is a lower bound.
        try:
            settle, final = settle_time(time, trace["iunit"], enable_time, args.tolerance, args.floor)
        except NeverStarted as error:
            settle, final = error.window, mean_over(time, trace["iunit"], time[-1] - 0.05 * error.window, time[-1])
            print(f"settle: {error}; settle_ns is the record after enable, a lower bound", file=sys.stderr)
        result = {"iref_ua": final * 1e6, "ipd_na": power_down * 1e9, "settle_ns": settle * 1e9}

        # reference nodes, each to the same share of its final value
        nodes = {}
        for name in args.references:
            nodes[name], level = settle_time(time, trace[f"v_{name}"], enable_time, args.tolerance, 1e-3)
            print(f"settle: {name} within {args.tolerance:.0%} of {level:.4f} V after "
                  f"{nodes[name] * 1e9:.2f} ns", file=sys.stderr)
        if nodes:
            taps = [value for name, value in nodes.items() if name != "vcm"]
            if "vcm" in nodes:
                result["vcm_settle_ns"] = nodes["vcm"] * 1e9
            if taps:
                result["ladder_settle_ns"] = max(taps) * 1e9
            result["wake_settle_ns"] = max(settle, *nodes.values()) * 1e9
        return result

    return cli.run("settle", compute)


if __name__ == "__main__":
    sys.exit(main())
