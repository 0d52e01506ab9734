#!/usr/bin/env python3
"""DAC centroid bench"""

import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from measure import centroid, rawfile, waveform  # noqa: E402

PERIOD = 1 / 288e6
RECORD = 1024
TONE_BIN = 16
AMPLITUDE = 10 ** (-3 / 20)
LEVELS = 8
# periods before the record, and the record with the two periods its fit looks back on
WARM = 8
COUNT = RECORD + centroid.LAGS - 1
# The codes change this long after the comparators' clock rises, about as the flash's latches
# would, well before clk90r.
CODE_DELAY = 0.3e-9
EDGE = 50e-12
SOURCE_OHMS = 1000
# the logic as kit cells, a load on clk0 and the retimed bits (make rtl)
LOGIC = f".include {deck.ROOT / 'build/rtl/ctdsm_logic.sp'}\n"
NODES = "v(clk0f) i(vg1p) i(vg1n) i(vg2p) i(vg2n)"


def modulator_codes(count, tone_bin=TONE_BIN, record=RECORD):
    """Codes of an ideal second-order modulator with an 8-level quantizer and a coherent tone.

    The quantization error is fed back through 2 z^-1 - z^-2, which gives the noise (1 - z^-1)^2.
    """
    step = 2 / (LEVELS - 1)
    codes = np.zeros(count, dtype=int)
    last, before = 0.0, 0.0
    for index in range(count):
        wanted = AMPLITUDE * np.sin(2 * np.pi * tone_bin * index / record) - 2 * last + before
        code = int(np.clip(np.round((wanted + 1) / step), 0, LEVELS - 1))
        codes[index] = code
        before, last = last, -1 + code * step - wanted
    return codes


def control(stop, nodes, raw):
    return f"""
.tran 5p {stop:.6e} 0 50p
.save {nodes}
.control
set num_threads=1
run
set filetype=binary
write {raw} {nodes}
.endc
"""


def code_sources(codes, start, supply):
    """PWL sources with real edges behind a source resistance on the retime inputs."""
    bits = centroid.thermometer(codes)
    lines = []
    for unit in range(bits.shape[1]):
        level = bits[0, unit] * supply
        points = [f"0 {level:g}"]
        for index in range(1, codes.size):
            new = bits[index, unit] * supply
            if new != level:
                change = start + index * PERIOD
                points.append(f"{change:.6e} {level:g} {change + EDGE:.6e} {new:g}")
                level = new
        lines.append(f"VT{unit} ts{unit} 0 pwl({' '.join(points)})")
        lines.append(f"RT{unit} ts{unit} t{unit} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def first_edge(setting):
    """The comparators' first clock edge after start-up, from a short run with the codes at zero."""
    stop = 14e-9
    extra = LOGIC + code_sources(np.zeros(2, dtype=int), 0.0, setting["dvdd"])
    extra += control(stop, "v(clk0f)", "phase.raw")
    deck.run(setting, "phase", deck.compose(setting, "benches/dac_centroid.sp", extra))
    record = rawfile.read(setting["folder"] / "phase.raw")
    return waveform.first_crossing(record["time"], record["v(clk0f)"], setting["dvdd"] / 2, after=6e-9)


def main():
    setting = deck.environment()
    supply = setting["dvdd"]
    edge = first_edge(setting)
    deck.say(f"clk0f first rises at {edge * 1e9:.3f} ns")

    # codes from the first edge on, the warm-up periods first
    codes = modulator_codes(WARM + COUNT)
    start = edge + CODE_DELAY
    stop = edge + (WARM + COUNT + 1.5) * PERIOD
    extra = LOGIC + code_sources(codes, start, supply) + control(stop, NODES, "dac_centroid.raw")
    deck.say(f"{WARM + COUNT} periods, tone in bin {TONE_BIN} of {RECORD}")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run(setting, "dac_centroid", deck.compose(setting, "benches/dac_centroid.sp", extra))
    rate = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began) / (stop / PERIOD)
    record = rawfile.read(setting["folder"] / "dac_centroid.raw")

    # every code must change at the same place in its period, long before clk90r opens the latches
    edges = waveform.crossings(record["time"], record["v(clk0f)"], supply / 2)
    edges = edges[edges > edge - PERIOD / 2][:WARM + COUNT]
    if edges.size < WARM + COUNT:
        raise deck.BenchError(f"{edges.size} clk0f edges, {WARM + COUNT} needed")
    late = np.abs(start + PERIOD * np.arange(edges.size) - edges - CODE_DELAY)
    if late.max() > 0.1e-9:
        raise deck.BenchError(f"clk0f drifts {late.max() * 1e12:.0f} ps from the code timing")

    result = centroid.figures(record, codes[WARM:], edges[WARM] - PERIOD / 2, supply, tone_bin=TONE_BIN)
    print(f"periods = {WARM + COUNT}")
    print(f"cpu_s_per_period = {rate:.3g}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, rawfile.RawFileError, waveform.WaveformError, centroid.MeasureError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"dac_centroid bench failed: {error}", file=sys.stderr)
        sys.exit(1)
