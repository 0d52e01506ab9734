#!/usr/bin/env python3
"""Amplifier DC gain and output swing from a slow input ramp"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import cli  # noqa: E402

# The swing ends where the small-signal gain has fallen to this share of its peak.
GAIN_FRACTION = 0.5
GRID_V = 10e-6
MIN_ROWS = 50


class MeasureError(cli.MeasureError):
    pass


def report(message):
    print(f"swing: {message}", file=sys.stderr, flush=True)


def load(path):
    """Time, input and differential output from a wrdata file with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no ramp file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "input", "output"]:
            raise MeasureError(f"{path}: header {' '.join(header)!r} is not time, input and output")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, 3 expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 2]


def split_ramps(inputs, outputs):
    """The rising and the falling part of an up-and-down ramp, each as rising input."""
    top = int(np.argmax(inputs))
    if top < MIN_ROWS // 2 or len(inputs) - top < MIN_ROWS // 2:
        raise MeasureError("the input does not ramp up and back down")
    up = (inputs[:top + 1], outputs[:top + 1])
    down = (inputs[top:][::-1], outputs[top:][::-1])
    return {"rising": up, "falling": down}


def ramp_figures(inputs, outputs):
    """Peak gain, the outputs where the gain falls to GAIN_FRACTION of it, the
    extreme outputs and the input at zero output, for one ramp."""
    # keep the samples where the input moves on, then resample on an even grid
    keep = np.concatenate(([True], np.diff(inputs) > 0))
    inputs, outputs = inputs[keep], outputs[keep]
    if np.any(np.diff(inputs) <= 0) or len(inputs) < MIN_ROWS // 2:
        raise MeasureError("the input is not monotonic along one ramp")
    grid = np.arange(inputs[0], inputs[-1], GRID_V)
    if len(grid) < 20:
        raise MeasureError("the ramp spans too little input")
    output = np.interp(grid, inputs, outputs)
    gain = np.gradient(output, grid)

    # peak gain, which must be positive
    peak_index = int(np.argmax(np.abs(gain)))
    peak = gain[peak_index]
    if peak <= 0:
        raise MeasureError("the output falls as the input rises")
    if peak <= 1:
        raise MeasureError(f"peak gain {peak:.3g} is no gain")

    # walk out from the peak to where the gain has fallen
    limit = GAIN_FRACTION * peak
    below = np.nonzero(gain[:peak_index] < limit)[0]
    above = np.nonzero(gain[peak_index:] < limit)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the gain never falls to its limit inside the ramp, so the output never clips")
    low_index = below[-1]
    high_index = peak_index + above[0]
    swing_low = crossing_output(gain, output, low_index, low_index + 1, limit)
    swing_high = crossing_output(gain, output, high_index - 1, high_index, limit)

    clip_low, clip_high = output.min(), output.max()
    if not clip_low < 0 < clip_high:
        raise MeasureError(f"the output stays on one side, {clip_low:.3f} V to {clip_high:.3f} V")
    zeros = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
    if len(zeros) != 1:
        raise MeasureError(f"the output crosses zero {len(zeros)} times")
    n = zeros[0]
    offset = grid[n] - output[n] * (grid[n + 1] - grid[n]) / (output[n + 1] - output[n])
    return {"gain": peak, "swing_low": swing_low, "swing_high": swing_high,
            "clip_low": clip_low, "clip_high": clip_high, "offset": offset}


def crossing_output(gain, output, first, second, limit):
    share = (limit - gain[first]) / (gain[second] - gain[first])
    return output[first] + share * (output[second] - output[first])


def figures(inputs, outputs):
    ramps = {name: ramp_figures(*parts) for name, parts in split_ramps(inputs, outputs).items()}
    for name, found in ramps.items():
        report(f"{name} ramp: gain {found['gain']:.1f}, swing {found['swing_low']:+.3f} V to "
               f"{found['swing_high']:+.3f} V, clips at {found['clip_low']:+.3f} V and "
               f"{found['clip_high']:+.3f} V, zero at {found['offset'] * 1e3:+.3f} mV")

    # worst of both ramps and both sides; the ramps lag by equal and opposite amounts
    results = list(ramps.values())
    low = max(found["swing_low"] for found in results)
    high = min(found["swing_high"] for found in results)
    clip_low = max(found["clip_low"] for found in results)
    clip_high = min(found["clip_high"] for found in results)
    if low >= 0 or high <= 0:
        raise MeasureError("the linear range does not hold zero output")
    return {
        "gain_db": 20 * np.log10(min(found["gain"] for found in results)),
        "swing_v": min(-low, high),
        "swing_low_v": low,
        "swing_high_v": high,
        "clip_v": min(-clip_low, clip_high),
        "offset_mv": np.mean([found["offset"] for found in results]) * 1e3,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: swing.py RAMP_FILE (relative to $SIGNOFF_DIR)", file=sys.stderr)
        return 2

    def compute():
        path = cli.trace_path(argv[1], None)
        report(f"reading {path}")
        _, inputs, outputs = load(path)
        return figures(inputs, outputs)

    return cli.run("swing", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
