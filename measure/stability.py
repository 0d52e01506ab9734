#!/usr/bin/env python3
"""Loop-gain phase margin"""

import argparse
import cmath
import math
import sys

from measure import cli

# figure suffix for each loop-gain vector that a stability deck writes
SUFFIXES = {"tdm": "", "tcm": "_cm"}
MIN_POINTS = 10


class MeasureError(cli.MeasureError):
    pass


def read_loop(path):
    """Read a wrdata table of one complex loop gain: frequency, real, imaginary."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    if len(header) != 3 or header[0] != "frequency" or header[1] != header[2]:
        raise MeasureError(f"{path}: header {' '.join(header)!r} is not frequency and one complex vector")
    name = header[1]
    if name not in SUFFIXES:
        raise MeasureError(f"{path}: unknown loop-gain vector {name!r}")

    frequency = []
    gain = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise MeasureError(f"{path} line {number}: expected 3 fields")
        try:
            f, real, imag = (float(field) for field in fields)
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in (f, real, imag)):
            raise MeasureError(f"{path} line {number}: value not finite")
        frequency.append(f)
        gain.append(complex(real, imag))

    if len(frequency) < MIN_POINTS:
        raise MeasureError(f"{path} holds {len(frequency)} points, fewer than {MIN_POINTS}")
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    if any(value == 0 for value in gain):
        raise MeasureError(f"{path}: loop gain is zero at some frequency")
    return name, frequency, gain


def unwrapped_phase(gain):
    # phase in degrees, continuous from the first point
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360.0 * round(step / 360.0)
        phase.append(phase[-1] + step)
    return phase


def margins(frequency, gain):
    """Phase margin at the highest 0 dB crossing, that frequency, the low-frequency gain,
    the worst margin over every crossing and the number of crossings."""
    # The decks write T so that negative feedback is a positive real number at low frequency.
    phase = unwrapped_phase(gain)
    if abs(phase[0]) > 90.0:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, so the loop is not negative feedback there"
        )

    level = [20.0 * math.log10(abs(value)) for value in gain]
    crossings = []
    for index in range(len(level) - 1):
        low, high = level[index], level[index + 1]
        if (low >= 0.0) == (high >= 0.0):
            continue
        share = low / (low - high)
        log_f = math.log10(frequency[index]) + share * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index])
        )
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10.0**log_f, 180.0 + angle))
    if not crossings:
        raise MeasureError(
            f"loop gain never crosses 0 dB between {frequency[0]:.4g} Hz and {frequency[-1]:.4g} Hz"
        )

    # The loop around either amplifier also holds the resonator of the loop filter,
    # whose notch near the NTF zeros can dip below 0 dB. Such crossings are printed
    # as the worst margin, and the amplifier's own margin is the one at the top.
    worst = min(margin for _, margin in crossings)
    crossing, margin = crossings[-1]
    return margin, crossing, level[0], worst, len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of loop gains written by a stability deck")
    parser.add_argument("files", nargs="+", help="wrdata tables, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    # print only once every file has been read
    def compute():
        result = {}
        seen = set()
        for name in args.files:
            path = cli.trace_path(name, None)
            print(f"reading {path}", file=sys.stderr)
            vector, frequency, gain = read_loop(path)
            if vector in seen:
                raise MeasureError(f"{path}: loop gain {vector} given twice")
            seen.add(vector)
            margin, crossing, low, worst, count = margins(frequency, gain)
            print(f"{vector}: {len(frequency)} points, {count} crossings, top at {crossing / 1e6:.1f} MHz", file=sys.stderr)
            suffix = SUFFIXES[vector]
            result.update({f"pm{suffix}_deg": margin, f"ugf{suffix}_mhz": crossing / 1e6,
                           f"dc_gain{suffix}_db": low, f"pm_worst{suffix}_deg": worst, f"crossings{suffix}": count})
        return result

    return cli.run("stability", compute)


if __name__ == "__main__":
    sys.exit(main())
