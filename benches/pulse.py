#!/usr/bin/env python3
"""DAC pulse bench"""

import argparse
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck, tone  # noqa: E402
from measure import pulse, rawfile, waveform  # noqa: E402

PERIOD = 1 / 288e6
UNITS = 7
MIDDLE = 3

# 576 MHz clock from 0.3 ns, with 50 ps edges
CLOCK_FIRST = 0.3e-9
EDGE = 50e-12
# ckgen's enable rises inside CLK's first high phase, so the synchroniser releases the divider as
# that phase ends and clk0f first rises after CLK's second rising edge, about 0.5 ns later at typical.
CLOCK_ON = 0.5e-9
FIRST_EDGE = CLOCK_FIRST + EDGE / 2 + PERIOD / 2 + 0.5e-9

# The codes change this long after each clk0f edge, about as the comparators' latches would. The
# retime latches open on clk90r, a quarter period after clk0f, so a change between EARLIEST and
# LATEST after the edge reaches the DACs on clk90r alone.
CODE_DELAY = 0.3e-9
EARLIEST = 0.1e-9
LATEST = 0.5e-9
SOURCE_OHMS = 1000

# The integrators leave reset as DAC1's middle unit turns from high to low, about 1.8 periods after
# the clk0f edge that set it high. The drop that the unit's current leaves across the reset switches
# is then about half of x1's ripple, which centres the ripple and keeps x2 from drifting.
RELEASE = 1
RELEASE_PHASE = 0.75
PULSE = RELEASE + 1
# a unit that is low in the baseline
PULSED = MIDDLE + 1
# A DAC1 pulse alone takes x2 to -0.6 V differential by sample 12, past amp2's linear swing. Every
# run therefore lowers one DAC2 unit for one period at these samples, which lifts x2 by about half
# as much in the baseline, and no run's samples leave 0.32 V at typical.
LIFTED = 2
LIFTS = (3, 5, 10)
NODES = "v(clk0f) v(x1p) v(x1n) v(x2p) v(x2n)"

# solver settings: options and the largest time step
# gminsteps=0 sends the operating point straight to source stepping. Gmin stepping never converges
# on this deck, and skipping it cut the operating point from 21 s to 7 s with the same solution.
SETTINGS = {
    "gear4": (".options gminsteps=0", 20e-12),
    "trap3": (".options method=trap reltol=1e-3 klu gminsteps=0", 50e-12),
}


def bits(case, path, period, unit):
    """Bit of one unit in one period: units 0 to 2 high, 4 to 6 low, the middle one alternating."""
    if unit == MIDDLE:
        level = (period - RELEASE) % 2 == 1
    else:
        level = unit < MIDDLE
    if case == path and period == PULSE and unit == PULSED:
        level = True
    if path == "dac2" and period - PULSE in LIFTS and unit == LIFTED:
        level = False
    return int(level)


def code_changes(periods):
    return FIRST_EDGE + np.arange(periods) * PERIOD + CODE_DELAY


def code_sources(case, periods, supply):
    """PWL sources with real edges behind a source resistance on both retimes' inputs."""
    changes = code_changes(periods)
    lines = []
    for number, path in ((1, "dac1"), (2, "dac2")):
        for unit in range(UNITS):
            level = bits(case, path, 0, unit)
            points = [f"0 {level * supply:g}"]
            for period in range(1, periods):
                new = bits(case, path, period, unit)
                if new != level:
                    change = changes[period]
                    points.append(f"{change:.6e} {level * supply:g} {change + EDGE:.6e} {new * supply:g}")
                    level = new
            lines.append(f"VT{number}_{unit} ts{number}_{unit} 0 pwl({' '.join(points)})")
            lines.append(f"RT{number}_{unit} ts{number}_{unit} t{number}_{unit} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def control_sources(supply):
    """The clock, the enables and the reset line, through real source impedances."""
    high = PERIOD / 4 - EDGE
    release = FIRST_EDGE + (RELEASE + RELEASE_PHASE) * PERIOD
    return (f"VCLK clk_s 0 pulse(0 {supply:g} {CLOCK_FIRST:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {PERIOD / 2:.7g})\n"
            f"RCLK clk_s clk 50\n"
            f"VEN en_s 0 {supply:g}\nREN en_s en 100\n"
            f"VENCK enck_s 0 pwl(0 0 {CLOCK_ON:.4g} 0 {CLOCK_ON + EDGE:.4g} {supply:g})\nRENCK enck_s enck 100\n"
            f"VRST seq_rst_s 0 pwl(0 {supply:g} {release:.6e} {supply:g} {release + EDGE:.6e} 0)\n"
            f"RRST seq_rst_s seq_rst 100\n")


def boost_start(code):
    """Start every trim gate line whose bit is set at the level that trimboost pumps it to.

    The operating point cannot pump, and the lines would otherwise take about 40 ns to rise.
    """
    lines = [f"v(tg{bit})=1.86 v(xtrimboost.xu{bit}.fo)=1.86" for bit in range(3) if code >> bit & 1]
    return f".ic {' '.join(lines)}\n" if lines else ""


def control(setting_name, stop, raw):
    options, largest = SETTINGS[setting_name]
    return f"""{options}
.tran 5p {stop:.6e} 0 {largest:.3g}
.save {NODES}
.control
set num_threads=1
run
set filetype=binary
write {raw} {NODES}
.endc
"""


def simulate(setting, case, code, periods, stop, setting_name):
    supply = setting["dvdd"]
    extra = f".param trim0={code & 1} trim1={(code >> 1) & 1} trim2={(code >> 2) & 1}\n"
    extra += boost_start(code) + control_sources(supply) + code_sources(case, periods, supply)
    extra += control(setting_name, stop, f"{case}.raw")
    deck.run(setting, case, deck.compose(setting, "benches/pulse.sp", extra))
    return rawfile.read(setting["folder"] / f"{case}.raw")


def sampled(record, supply, count):
    """x2 at the clk0f edges from the pulse's period on, and the peaks of x1 and x2 after the release."""
    time = record["time"]
    periods = PULSE + count
    edges = waveform.crossings(time, record["v(clk0f)"], supply / 2)
    edges = edges[edges > FIRST_EDGE - PERIOD / 2][:periods]
    if edges.size < periods:
        raise deck.BenchError(f"{edges.size} clk0f edges, {periods} needed")

    # every code must change after its clk0f edge and well before clk90r opens the latches
    lag = code_changes(periods) - edges
    if lag.min() < EARLIEST or lag.max() > LATEST:
        raise deck.BenchError(f"the codes change {lag.min() * 1e12:.0f} ps to {lag.max() * 1e12:.0f} ps after "
                              f"clk0f, outside {EARLIEST * 1e12:.0f} ps to {LATEST * 1e12:.0f} ps")

    x1 = record["v(x1p)"] - record["v(x1n)"]
    x2 = record["v(x2p)"] - record["v(x2n)"]
    inside = time >= edges[RELEASE] + RELEASE_PHASE * PERIOD
    peaks = (np.abs(x1[inside]).max(), np.abs(x2[inside]).max())
    return waveform.sample(time, x2, edges[PULSE:]), peaks


def model_side(setting, count):
    """The loop model's pulse responses for the same unit, and its resonator denominator, at this corner."""
    try:
        from benches import model_blocks
        from model import blocks, loop
    except ImportError as error:
        raise deck.BenchError(f"the loop model cannot be loaded ({error})") from None
    parts = blocks.from_figures(model_blocks.measure(setting))
    return loop.pulse_responses(parts, count, unit=PULSED), loop.resonator_denominator(parts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="trap3")
    parser.add_argument("--count", type=int, default=pulse.COUNT, help="samples from the pulse's period on")
    arguments = parser.parse_args()
    if arguments.count < pulse.COUNT:
        parser.error(f"{arguments.count} samples, {pulse.COUNT} or more needed")
    setting = deck.environment()
    supply = setting["dvdd"]
    count = arguments.count
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    code = tone.search_trim(setting)
    deck.say(f"trim code {code} chosen")

    # baseline, then one unit raised for one period on each DAC alone
    periods = PULSE + count
    stop = FIRST_EDGE + (periods - 1) * PERIOD + 0.1e-9
    samples, peaks = {}, {}
    for case in ("baseline",) + pulse.PATHS:
        deck.say(f"{case} run, {periods} periods, {arguments.setting} setting")
        record = simulate(setting, case, code, periods, stop, arguments.setting)
        samples[case], peaks[case] = sampled(record, supply, count)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    measured = {path: samples[path] - samples["baseline"] for path in pulse.PATHS}
    pulse.write_responses(setting["folder"] / "transistor_responses.txt", measured)

    print(f"trim_code = {code}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"x1_peak_mv = {max(peak[0] for peak in peaks.values()) * 1e3:.4g}")
    print(f"x2_peak_mv = {max(peak[1] for peak in peaks.values()) * 1e3:.4g}")
    for path in pulse.PATHS:
        for index, value in enumerate(measured[path]):
            print(f"{path}_h{index}_mv = {value * 1e3:.5g}")

    responses, (a1, a2) = model_side(setting, count)
    pulse.write_responses(setting["folder"] / "model_responses.txt", responses)
    result = pulse.compare(measured, responses, a1, a2, count)
    pulse.report(result, a1, a2, stream=sys.stderr)
    for name, value in pulse.figures(result).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
