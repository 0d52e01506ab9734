#!/usr/bin/env python3
"""Flash quantizer figures from the flash testbench waveforms."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import cli  # noqa: E402

STEP = 0.097
LEVELS = 7
IDEAL = [(k - 3) * STEP for k in range(LEVELS)]
OVERDRIVE = 1e-3
FIT_RANGE = (0.25e-3, 4e-3)
COMPARATOR_RANGE = (0.1e-3, 4e-3)
RESOLUTION = 2e-3
READ_AT = 0.9
FLASH_SUPPLIES = ["vdda", "vddd", "vrefp", "vrefn"]
SUPPLY_NODES = {
    "vdda": "v(vdda)",
    "vddd": "v(vddd)",
    "vdddr": "v(vdddr)",
    "vrefp": "v(refp_source)",
    "vrefn": "v(refn_source)",
}


class MeasureError(cli.MeasureError):
    pass


def report(message):
    print(f"flash: {message}", file=sys.stderr, flush=True)


def column_names():
    names = ["v(clk0)", "v(inp)", "v(inn)"]
    names += [f"v(t{k})" for k in range(LEVELS)]
    names += list(SUPPLY_NODES.values())
    names += [f"i({name})" for name in SUPPLY_NODES]
    return names


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    lowered = [name.lower().replace("#branch", "") for name in header]
    columns = {}
    for name in column_names():
        key = name.lower()
        alias = key[2:-1] if key.startswith("i(") else None
        if key in lowered:
            columns[name] = data[:, lowered.index(key)]
        elif alias in lowered:
            columns[name] = data[:, lowered.index(alias)]
        else:
            raise MeasureError(f"{path}: no column {name}")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # drop the first of two rows at one time point, as ngspice writes at breakpoints
    keep = np.append(step > 0, True)
    return time[keep], {name: values[keep] for name, values in columns.items()}


def crossings(time, values, level, rising=True, start=None):
    """Times where values cross level in the given direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    return found


def threshold(inputs, states):
    """Input level that best splits the low decisions from the high ones."""
    order = np.argsort(inputs)
    levels = inputs[order]
    decided = states[order]
    if decided.all() or not decided.any():
        raise MeasureError("comparator never changed state")

    # count misplaced decisions for each cut between neighbouring samples
    ones_below = np.concatenate(([0], np.cumsum(decided)))
    zeros_above = np.concatenate((np.cumsum((~decided)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    cut = best[len(best) // 2]
    if cut == 0 or cut == len(levels):
        raise MeasureError("threshold lies outside the sampled inputs")
    below, above = levels[cut - 1], levels[cut]
    if above - below > RESOLUTION:
        raise MeasureError(f"threshold not resolved: samples {below * 1e3:.2f} and {above * 1e3:.2f} mV")
    return 0.5 * (below + above), int(errors.min())


def measure(time, columns, skip=3):
    supply = np.median(columns["v(vddd)"])
    middle = 0.5 * supply
    edges = crossings(time, columns["v(clk0)"], middle, rising=True)
    if len(edges) < skip + 10:
        raise MeasureError(f"only {len(edges)} clk0 rising edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[skip:]
    edges = edges[edges + period < time[-1]]
    report(f"{len(edges)} clk0 edges, period {period * 1e12:.1f} ps")

    # sample the input and read every decision
    differential = columns["v(inp)"] - columns["v(inn)"]
    inputs = np.interp(edges, time, differential)
    results = {"thresholds": [], "inconsistent": [], "delays": []}
    for k in range(LEVELS):
        output = columns[f"v(t{k})"]
        read = np.interp(edges + READ_AT * period, time, output)
        if np.any((read > 0.1 * supply) & (read < 0.9 * supply)):
            raise MeasureError(f"t{k} undecided {READ_AT} period after a clk0 edge")
        states = read > middle
        level, wrong = threshold(inputs, states)
        results["thresholds"].append(level)
        results["inconsistent"].append(wrong)
        report(f"t{k} threshold {level * 1e3:+.2f} mV, ideal {IDEAL[k] * 1e3:+.1f} mV, {wrong} inconsistent")

        # time each change of state from its clk0 edge
        for n in range(1, len(edges)):
            if states[n] == states[n - 1]:
                continue
            found = crossings(time, output, middle, rising=bool(states[n]), start=edges[n])
            found = found[found < edges[n] + period]
            if len(found) == 0:
                raise MeasureError(f"t{k} changed state with no crossing after edge {n}")
            overdrive = abs(inputs[n] - level)
            results["delays"].append((k, bool(states[n]), overdrive, found[0] - edges[n]))

    # power over whole periods
    first, last = edges[0], edges[-1]
    window = (time >= first) & (time <= last)
    if window.sum() < 10:
        raise MeasureError("power window holds too few points")
    power = {}
    for name, node in SUPPLY_NODES.items():
        delivered = -columns[node] * columns[f"i({name})"]
        power[name] = np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0])
    results["power"] = power
    return results


def delay_at_overdrive(entries):
    """Delays of both output edges at 1 mV overdrive.

    Every decision fits delay = edge offset - tau * ln(overdrive), with one
    regeneration time constant tau for both edges and an offset for each.
    """
    overdrive = np.array([entry[2] for entry in entries])
    delay = np.array([entry[3] for entry in entries])
    rising = np.array([entry[1] for entry in entries], dtype=bool)
    use = (overdrive >= FIT_RANGE[0]) & (overdrive <= FIT_RANGE[1])
    for label, side in (("rising", rising), ("falling", ~rising)):
        if (use & side).sum() < 2:
            raise MeasureError(f"only {(use & side).sum()} {label} decisions between 0.25 and 4 mV overdrive")
    if use.sum() < 5:
        raise MeasureError(f"only {use.sum()} decisions between 0.25 and 4 mV overdrive")
    if overdrive[use].min() > OVERDRIVE or overdrive[use].max() < OVERDRIVE:
        raise MeasureError("decisions do not bracket 1 mV overdrive")

    # least squares with two offsets and a shared slope
    matrix = np.column_stack([rising[use], ~rising[use], -np.log(overdrive[use] / OVERDRIVE)])
    solution, _, rank, _ = np.linalg.lstsq(matrix.astype(float), delay[use], rcond=None)
    rise, fall, tau = solution
    if rank < 3 or tau <= 0:
        raise MeasureError("delay does not fall as the overdrive grows")
    report(f"{use.sum()} decisions fitted, rising {rise * 1e12:.1f} ps and falling {fall * 1e12:.1f} ps "
           f"at 1 mV, tau {tau * 1e12:.1f} ps")
    return rise, fall, tau


def comparator_delays(entries, tau):
    """Delay of each comparator at 1 mV overdrive, from the slower edge it showed.

    The ramps give most comparators only one or two decisions near 1 mV, too few
    for a fit of their own, so each decision is moved to 1 mV along the shared tau
    and the decisions of one edge are averaged.
    """
    delays = []
    for k in range(LEVELS):
        edges = {}
        for level, rising, overdrive, delay in entries:
            if level != k or not COMPARATOR_RANGE[0] <= overdrive <= COMPARATOR_RANGE[1]:
                continue
            edges.setdefault(rising, []).append(delay + tau * np.log(overdrive / OVERDRIVE))
        if not edges:
            raise MeasureError(f"t{k} made no decision between 0.1 and 4 mV overdrive")
        slower = max(float(np.mean(values)) for values in edges.values())
        shown = " and ".join(f"{len(edges[side])} {'rising' if side else 'falling'}"
                             for side in (True, False) if side in edges)
        report(f"t{k} delay {slower * 1e12:.1f} ps at 1 mV from {shown}")
        delays.append(slower)
    return delays


def figures(results):
    errors = [abs(level - ideal) for level, ideal in zip(results["thresholds"], IDEAL)]
    worst = int(np.argmax(errors))
    report(f"worst threshold error on t{worst}")

    # take the slower output edge
    rise, fall, tau = delay_at_overdrive(results["delays"])
    delay = max(rise, fall)
    each = comparator_delays(results["delays"], tau)

    flash_power = sum(results["power"][name] for name in FLASH_SUPPLIES)
    values = {
        "flash_offset_mv": max(errors) * 1e3,
        "delay_ps": delay * 1e12,
        "power_uw": flash_power * 1e6,
        "retime_power_uw": results["power"]["vdddr"] * 1e6,
        "inconsistent_decisions": float(sum(results["inconsistent"])),
        "tau_ps": tau * 1e12,
    }

    # each comparator, signed offset from its ideal threshold
    for k in range(LEVELS):
        values[f"t{k}_offset_mv"] = (results["thresholds"][k] - IDEAL[k]) * 1e3
        values[f"t{k}_delay_ps"] = each[k] * 1e12
    return values


def main(argv):
    if len(argv) > 2:
        print("usage: flash.py [waveform file]", file=sys.stderr)
        return 2

    def compute():
        path = cli.trace_path(argv[1] if len(argv) == 2 else None, "flash.dat")
        report(f"reading {path}")
        time, columns = load(path)
        return figures(measure(time, columns))

    return cli.run("flash", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
