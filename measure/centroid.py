#!/usr/bin/env python3
"""DAC unit charge centroids and residual harmonics"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import cli, rawfile, waveform  # noqa: E402

LAGS = 3
TONE_BIN = 16
# the comparators' clock, which starts each period
CLOCK = "v(clk0f)"


class MeasureError(cli.MeasureError):
    pass


def period_moments(time, current, edges):
    """Charge and first moment about its own start of each period between successive edges."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and current must be equal arrays with time rising")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two rising clock edges or more, in order")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("a clock edge lies outside the record")

    # running integrals of i and t i, taken at the edges
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    weighted = time * current
    moment = np.concatenate(([0.0], np.cumsum(np.diff(time) * (weighted[1:] + weighted[:-1]) / 2)))
    at_charge = np.interp(edges, time, charge)
    at_moment = np.interp(edges, time, moment)
    charges = np.diff(at_charge)
    moments = np.diff(at_moment) - edges[:-1] * charges
    return charges, moments


def regressors(bits, lags=LAGS):
    """Columns of the fit: a constant, each bit at each lag, and each unit's products of neighbouring lags.

    The products take up any difference between a unit's rising and falling edges, so that the linear
    terms are the response to one isolated period. A product that the others already give (a code that
    never holds for two periods running makes one) is left out.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] <= lags:
        raise MeasureError("bits must be a table of periods by units, longer than the lags")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    count, units = bits.shape
    rows = slice(lags - 1, count)
    lagged = [bits[lags - 1 - lag:count - lag] for lag in range(lags)]
    columns = [np.ones(count - lags + 1)]
    for unit in range(units):
        columns += [lagged[lag][:, unit] for lag in range(lags)]
    rank = np.linalg.matrix_rank(np.column_stack(columns))
    for unit in range(units):
        for lag in range(lags - 1):
            product = lagged[lag][:, unit] * lagged[lag + 1][:, unit]
            grown = np.linalg.matrix_rank(np.column_stack(columns + [product]))
            if grown > rank:
                columns.append(product)
                rank = grown
    return rows, np.column_stack(columns)


def unit_responses(bits, charges, moments, lags=LAGS):
    """Charge and moment of each unit's response to one period of its bit, lag by lag.

    bits[n, k] is unit k's bit in period n, and charges and moments are those of the same periods.
    Returns two (units, lags) arrays.
    """
    bits = np.asarray(bits, dtype=float)
    charges = np.asarray(charges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if charges.shape != (bits.shape[0],) or moments.shape != charges.shape:
        raise MeasureError(f"{bits.shape[0]} periods of bits against {charges.size} of charge")
    rows, matrix = regressors(bits, lags)
    rank = np.linalg.matrix_rank(matrix)
    if rank < matrix.shape[1]:
        raise MeasureError(f"the code sequence does not separate the units (rank {rank} of {matrix.shape[1]})")
    solution, *_ = np.linalg.lstsq(matrix, np.column_stack((charges[rows], moments[rows])), rcond=None)
    units = bits.shape[1]
    linear = solution[1:1 + units * lags]
    return linear[:, 0].reshape(units, lags), linear[:, 1].reshape(units, lags)


def centroids(charge, moment, period):
    """Centroid of each unit's pulse after the clock edge that starts the period of its bit.

    This is the first moment of the unit's response to its bit being set for one period, over the
    charge of that response, so it is the same for every unit when the units are alike.
    """
    charge = np.asarray(charge, dtype=float)
    moment = np.asarray(moment, dtype=float)
    offsets = period * np.arange(charge.shape[1])
    total = charge.sum(axis=1)
    if np.any(np.abs(total) <= 1e-3 * np.abs(charge).sum(axis=1)) or np.any(total == 0):
        raise MeasureError("a unit's pulse carries no net charge")
    return (moment + offsets * charge).sum(axis=1) / total


def residual_h2_dbc(charges, codes, tone_bin=TONE_BIN):
    """Second harmonic of the charge per period less its best fit on the present and previous codes.

    The record must hold a whole number of the tone's periods. The figure is the residual's power at
    twice the tone over the charge's own power at the tone.
    """
    charges = np.asarray(charges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (charges.size + 1,):
        raise MeasureError("codes must hold one period more than the charges, the one before the first")
    if 2 * tone_bin >= charges.size // 2:
        raise MeasureError(f"twice bin {tone_bin} lies beyond half of {charges.size} periods")
    matrix = np.column_stack((np.ones(charges.size), codes[1:], codes[:-1]))
    fit, *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    residual = charges - matrix @ fit
    tone = np.abs(np.fft.rfft(charges - charges.mean())[tone_bin])
    if tone <= 0:
        raise MeasureError("the charge holds no tone")
    harmonic = np.abs(np.fft.rfft(residual)[2 * tone_bin])
    return 20 * np.log10(max(harmonic, 1e-30) / tone)


def thermometer(codes, units=7):
    """Bits of thermometer codes: unit k is set while the code exceeds k."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or np.any(codes < 0) or np.any(codes > units) or np.any(codes != np.round(codes)):
        raise MeasureError(f"codes must be whole numbers from 0 to {units}")
    return (codes[:, None] > np.arange(units)[None, :]).astype(float)


def read_codes(path):
    """The code of every period, one a line."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        codes = np.array([int(line) for line in text.split()])
    except ValueError:
        raise MeasureError(f"{path}: a line is not a whole number") from None
    if codes.size == 0:
        raise MeasureError(f"{path}: no codes")
    return codes


def figures(record, codes, first, supply, units=7, tone_bin=TONE_BIN):
    """Every figure of the bench from its record and the code of each period.

    codes[n] is the code that the retime latches take in the period that starts at the clock's
    n-th rising edge after the time first.
    """
    time = record["time"]
    edges = waveform.crossings(time, record[CLOCK], supply / 2)
    edges = edges[edges > first]
    count = codes.size
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} clock edges after {first * 1e9:.2f} ns, {count + 1} needed")
    edges = edges[:count + 1]
    period = float(np.mean(np.diff(edges)))
    bits = thermometer(codes, units)
    result = {}

    # DAC1 units from the shared virtual grounds
    dac1 = record["i(vg1n)"] - record["i(vg1p)"]
    charges, moments = period_moments(time, dac1, edges)
    charge, moment = unit_responses(bits, charges, moments)
    places = centroids(charge, moment, period)
    for unit, place in enumerate(places):
        result[f"dac1_u{unit}_centroid_ps"] = place * 1e12
    result["dac1_centroid_spread_ps"] = (places.max() - places.min()) * 1e12
    window = slice(LAGS - 1, count)
    result["dac1_h2_dbc"] = residual_h2_dbc(charges[window], codes[LAGS - 2:count], tone_bin)

    # DAC2 as a whole
    dac2 = record["i(vg2n)"] - record["i(vg2p)"]
    charges2, _ = period_moments(time, dac2, edges)
    result["dac2_h2_dbc"] = residual_h2_dbc(charges2[window], codes[LAGS - 2:count], tone_bin)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="binary raw file with v(clk0f), i(vg1p), i(vg1n), i(vg2p), i(vg2n)")
    parser.add_argument("codes", help="code of each period, one a line")
    parser.add_argument("--first", type=float, required=True, help="time after which the first period starts, s")
    parser.add_argument("--supply", type=float, required=True, help="digital supply, V")
    arguments = parser.parse_args()

    def compute():
        try:
            record = rawfile.read(arguments.raw)
        except rawfile.RawFileError as error:
            raise MeasureError(str(error)) from None
        for name in ("time", CLOCK, "i(vg1p)", "i(vg1n)", "i(vg2p)", "i(vg2n)"):
            if name not in record:
                raise MeasureError(f"{arguments.raw}: no vector {name}")
        try:
            return figures(record, read_codes(arguments.codes), arguments.first, arguments.supply)
        except waveform.WaveformError as error:
            raise MeasureError(str(error)) from None

    return cli.run("centroid", compute, "{:.4g}")


if __name__ == "__main__":
    sys.exit(main())
