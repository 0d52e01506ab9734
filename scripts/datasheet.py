#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import spectrum  # noqa: E402
from model import blocks, design, loop, sweeps  # noqa: E402

LONG = 32768
AMPLITUDES_DB = np.arange(-60, 1, 3)
DELAYS_T = np.arange(0.05, 0.451, 0.025)
SIZE = (6.4, 3.4)


def say(message):
    print(message, file=sys.stderr, flush=True)


def hann_psd(levels):
    count = levels.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(window * (levels - levels.mean()))) ** 2
    return power / power.max()


def spectrum_plot(parts, transistor, source, output):
    # model record, then the transistor record where one is given
    say(f"model spectrum, {LONG} samples")
    tone_bin, tone_hz = loop.tone(LONG)
    run = loop.simulate(parts, LONG, tone_hz, design.FULL_SCALE * 10 ** (-3 / 20))
    levels = spectrum.codes_to_levels(run["codes"])
    reading = spectrum.sndr_db(levels, tone_bin, int(LONG * design.BAND_HZ * design.PERIOD))
    panels = 2 if transistor else 1
    figure, axes = plt.subplots(1, panels, figsize=(SIZE[0], SIZE[1] + 0.4), squeeze=False)
    records = [("model", levels, f"{reading:.1f} dB, {LONG} samples")]
    caption = f"Output spectrum, -3 dBFS. {source}"
    if transistor:
        codes = np.loadtxt(transistor["codes"], dtype=int)
        records.append(("transistors", spectrum.codes_to_levels(codes), f"{codes.size} samples"))
        caption += f"\nRight: {transistor['label']}"
    for axis, (name, values, note) in zip(axes[0], records):
        frequency = np.arange(values.size // 2 + 1) / (values.size * design.PERIOD) / 1e6
        axis.semilogx(frequency[1:], 10 * np.log10(hann_psd(values)[1:] + 1e-20), linewidth=0.6)
        axis.axvline(design.BAND_HZ / 1e6, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("power (dB, Hann)")
        axis.set_title(f"{name}: {note}", fontsize=8)
        axis.set_ylim(-140, 5)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "datasheet_spectrum.png", dpi=100)
    return reading


def amplitude_plot(parts, source, output):
    say(f"SNDR against amplitude, {len(AMPLITUDES_DB)} levels")
    readings = [loop.sndr(parts, sweeps.RECORD, level_db=float(level))["sndr_db"] for level in AMPLITUDES_DB]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(AMPLITUDES_DB, readings, marker="o", markersize=3)
    axis.set_xlabel("input (dBFS, 0.8 V peak differential)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against input level, {sweeps.RECORD} samples, Hann\n{source}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "datasheet_amplitude.png", dpi=100)
    return dict(zip(AMPLITUDES_DB.tolist(), readings))


def delay_plot(parts, source, output):
    say(f"SNDR against loop delay, {len(DELAYS_T)} delays")
    centre, kept = sweeps.quarter(parts, DELAYS_T[0] * design.PERIOD)
    pulses = "measured lags" if kept else "rectangular pulses"
    readings = [loop.sndr(centre.moved((delay - 0.25) * design.PERIOD), sweeps.RECORD)["sndr_db"] for delay in DELAYS_T]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(DELAYS_T, readings, marker="o", markersize=3)
    for edge in (0.15, 0.35):
        axis.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("loop delay, DAC pulse start after the sample (T)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against loop delay, coefficients as drawn, {pulses}, -3 dBFS\n{source}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "datasheet_delay.png", dpi=100)
    return dict(zip(np.round(DELAYS_T, 3).tolist(), readings))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", type=pathlib.Path, help="blocks.json of a model bench run")
    parser.add_argument("--source", required=True, help="the run that made the block figures")
    parser.add_argument("--transistor", type=pathlib.Path, help="codes.txt of a tone record")
    parser.add_argument("--transistor-label", default="")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()
    parts = blocks.from_figures(json.loads(arguments.blocks.read_text()))
    transistor = None
    if arguments.transistor:
        transistor = {"codes": arguments.transistor, "label": arguments.transistor_label}
    source = f"Model, blocks from {arguments.source}"
    results = {"spectrum_sndr_db": spectrum_plot(parts, transistor, source, arguments.output),
               "amplitude": amplitude_plot(parts, source, arguments.output),
               "delay": delay_plot(parts, source, arguments.output)}
    print(json.dumps(results, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
