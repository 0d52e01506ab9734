#!/usr/bin/env python3
"""Loop model with the corner's block parameters"""

import json
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck, model_blocks  # noqa: E402
from measure import spectrum  # noqa: E402
from model import blocks, design, loop, sweeps  # noqa: E402


def main():
    setting = deck.environment()
    figures = model_blocks.measure(setting)
    (setting["folder"] / "blocks.json").write_text(json.dumps(figures, indent=1))
    parts = blocks.from_figures(figures)

    # after trim, with the corner's measured timing
    deck.say(f"trim code {parts.trim_code}, {sweeps.RECORD} samples with the measured loop delay")
    run = loop.sndr(parts, sweeps.RECORD)
    first, start, end = parts.loop_delay()

    # loop delay sweep with the drawn coefficients
    deck.say("loop delay at a quarter period and 0.1 period either way")
    readings, loss, kept = sweeps.eld_sweep(parts)

    # thermal noise, an estimate from .noise
    rms, snr = sweeps.noise_estimate(parts)

    print(f"trim_code = {parts.trim_code}")
    print(f"sndr_db = {run['sndr_db']:.3f}")
    print(f"eld_loss_db = {loss:.3f}")
    for name, value in readings.items():
        print(f"sndr_{name}_db = {value:.3f}")
    print(f"eld_lags_kept = {int(kept)}")
    print(f"dac1_start_t = {first / design.PERIOD:.4f}")
    print(f"dac2_start_t = {start / design.PERIOD:.4f}")
    print(f"dac2_end_t = {end / design.PERIOD:.4f}")
    print(f"x1_peak_v = {run['x1_peak']:.4f}")
    print(f"x2_peak_v = {run['x2_peak']:.4f}")
    print(f"overloads = {run['overloads']}")
    print(f"noise_estimate_uv = {rms * 1e6:.2f}")
    print(f"thermal_snr_estimate_db = {snr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, blocks.BlockError, spectrum.SpectrumError, subprocess.CalledProcessError,
            OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
