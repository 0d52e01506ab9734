#!/usr/bin/env python3
"""Block figures for the loop model"""

import json
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck, tone  # noqa: E402
from measure import amplifier, comparator, edges, noise, rawfile, trim, waveform, wrdata  # noqa: E402

PERIOD = 1 / 288e6
UNITS = 7
BAND = (0.1e6, 9e6)

# drawn second integrator, and the kit's nominal rppd sheet and MIM density for it
INTEG2 = deck.ROOT / "circuits/integ2.sp"
RPPD_OHM_PER_SQUARE = 260.0
MIM_FARAD_PER_M2 = 1.5e-3
FIXED_SHARE = 0.75

# model_amp.sp's sweep: the outputs fall from +1.2 V to -1.2 V over this range of the sweep
# variable, and DAC1 code m is applied at CODE_START + m * CODE_STEP
FALLING = (0.04, 0.44)
CODE_START = 0.49
CODE_STEP = 0.01
# outputs held within this of zero for the resistor fits, where both amplifiers are linear
LINEAR_V = 0.3

# model_dac1.sp's unit steps: unit m rises at RISE_AT + m * STEP_GAP, falls at FALL_AT + (6 - m) * STEP_GAP
RISE_AT = 1e-9
FALL_AT = 71e-9
STEP_GAP = 10e-9

# model_flash.sp searches this comparator finer and times its decisions near the threshold
MIDDLE = 3

# model_dac.sp: the code falls from 7 to 0 at this time, while the retime latches hold between the
# first and second period
CODE_FALL = 5.95e-9


class Runner:
    """Runs the decks of one corner and keeps their CPU time."""

    def __init__(self, setting):
        self.setting = setting
        self.cpu = {}

    def run(self, name, extra=""):
        began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = deck.run(self.setting, name, deck.compose(self.setting, f"benches/{name}.sp", extra, stdcells=False))
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
        deck.say(f"{name}: {self.cpu[name]:.1f} s of CPU")
        return log

    def search_trim(self):
        began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        code = tone.search_trim(self.setting)
        self.cpu["trim"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
        deck.say(f"trim: {self.cpu['trim']:.1f} s of CPU")
        return code

    def table(self, name):
        return wrdata.read(self.setting["folder"] / name)

    def record(self, name):
        return rawfile.read(self.setting["folder"] / name)


def code_parameters(code):
    return f".param trim0={code & 1} trim1={(code >> 1) & 1} trim2={(code >> 2) & 1}\n"


def dac2_start(instance, bits, ground=0.6, supply=1.2):
    """Starting points of DAC2's units in their return phase, each half's two lines at its
    reference and falling in five equal steps to the virtual ground.

    Without them the second integrator's operating point, closed by amp2, took 20 s of gmin
    stepping at the slow corner.
    """
    lines = []
    for unit, high in enumerate(bits):
        values = {f"xu{unit}.db": 0.0 if high else supply}
        for half, reference in (("n", 0.2), ("p", 1.0)):
            start = reference + 0.025 * (ground - reference)
            for line in "ab":
                values[f"xu{unit}.x{half}.{line}"] = start
                for step in range(1, 5):
                    values[f"xu{unit}.x{half}.{line}{step}"] = start + step / 5 * (ground - start)
            # a switched-off pair leaves its middle node near 0.8 V (PMOS) or 0.15 V (NMOS)
            values[f"xu{unit}.x{half}.an"] = 0.2 if high else 0.15
            values[f"xu{unit}.x{half}.ap"] = 0.8 if high else 1.0
            values[f"xu{unit}.x{half}.bn"] = 0.15 if high else 0.2
            values[f"xu{unit}.x{half}.bp"] = 1.0 if high else 0.8
        lines.append(".nodeset " + " ".join(f"v({instance}.{node})={value:.4g}" for node, value in values.items()))
    return "\n".join(lines) + "\n"


def integ2_target():
    """1/(2 pi R21 C2) of the drawn R21 and of C2's nominal value, its fixed part over 0.75."""
    text = INTEG2.read_text()

    def size(instance, model):
        match = re.search(rf"^{instance}\s.*\b{model}\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
        if not match:
            raise deck.BenchError(f"no {instance} ({model}) with its w and l in {INTEG2.name}")
        return float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6

    width, length = size("XR21p", "rppd")
    r21 = RPPD_OHM_PER_SQUARE * length / width
    width, length = size("XCfp", "cap_cmim")
    c2 = MIM_FARAD_PER_M2 * width * length / FIXED_SHARE
    deck.say(f"drawn R21 {r21 / 1e3:.3f} kOhm, C2 {c2 * 1e15:.1f} fF")
    return 1 / (2 * math.pi * r21 * c2)


def slope_resistance(volts, amps):
    """Resistance as the inverse slope of current against voltage over several points."""
    volts, amps = np.asarray(volts), np.asarray(amps)
    if volts.size < 3 or np.ptp(volts) < 0.1:
        raise deck.BenchError("too few points or too little voltage for a resistance")
    slope = np.polyfit(volts, amps, 1)[0]
    if not slope > 0:
        raise deck.BenchError("current does not rise with voltage")
    return 1 / slope


def amplifiers_and_network(run, code):
    supply = run.setting["dvdd"]
    run.run("model_amp", code_parameters(code) + dac2_start("xinteg2.xdac2", [False] * UNITS, supply=supply))
    results = {}

    # gain and swing on the falling part of the sweep
    table = run.table("amp_dc.txt")
    sweep = wrdata.column(table, "v-sweep")
    falling = (sweep >= FALLING[0] - 1e-9) & (sweep <= FALLING[1] + 1e-9)
    gains = {}
    for amp in (1, 2):
        found = amplifier.transfer(table[f"in{amp}"][falling], table[f"out{amp}"][falling])
        gains[amp] = found["gain"]
        results[f"amp{amp}_gain"] = found["gain"]
        results[f"amp{amp}_swing_v"] = found["swing"]
        deck.say(f"amp{amp}: gain {found['gain']:.1f}, half gain at {found['swing_low']:+.3f} V "
                 f"and {found['swing_high']:+.3f} V")

    # unity gain and the second pole from the AC gain
    ac = run.table("amp_ac.txt")
    frequency = wrdata.column(ac, "frequency").real
    for amp in (1, 2):
        crossing, phase = amplifier.unity(frequency, wrdata.column(ac, f"a{amp}"))
        results[f"amp{amp}_gbw_hz"] = crossing
        results[f"amp{amp}_pole2_hz"] = amplifier.second_pole(crossing, phase, gains[amp])
        deck.say(f"amp{amp}: unity gain at {crossing / 1e6:.0f} MHz, phase {phase:.1f} degrees")

    # resistors per side, from currents into the held virtual grounds
    linear = falling & (np.abs(table["out1"]) < LINEAR_V) & (np.abs(table["out2"]) < LINEAR_V)
    rin = [np.mean(table[f"v(r1{side})"] - table[f"v(g1{side})"]) / np.mean(-table[f"i(vr1{side})"])
           for side in "pn"]
    rres = [slope_resistance(table["rres_p"][linear], table["i(vg1n)"][linear]),
            slope_resistance(table["rres_n"][linear], table["i(vg1p)"][linear])]
    r21 = [slope_resistance(table["r21_p"][linear], table["i(vg2p)"][linear]),
           slope_resistance(table["r21_n"][linear], table["i(vg2n)"][linear])]
    for name, sides in (("rin_ohm", rin), ("rres_ohm", rres), ("r21_ohm", r21)):
        if not all(value > 0 for value in sides):
            raise deck.BenchError(f"{name}: a side reads {sides}")
        results[name] = float(np.mean(sides))
        deck.say(f"{name}: {sides[0]:.1f} and {sides[1]:.1f} Ohm")

    # DAC1 unit charge per period, high less low over two, from the code steps
    difference = table["i(vg1n)"] - table["i(vg1p)"]
    steps = []
    for m in range(UNITS + 1):
        at = np.nonzero(np.abs(sweep - (CODE_START + m * CODE_STEP)) < CODE_STEP / 10)[0]
        if at.size != 1:
            raise deck.BenchError(f"the sweep holds no point for DAC1 code {m}")
        steps.append(difference[at[0]])
    currents = np.diff(steps)
    if not np.all(currents > 0):
        raise deck.BenchError(f"a DAC1 unit does not push current with its bit: {currents}")
    for k, current in enumerate(currents):
        results[f"dac1_charge_c_{k}"] = current * PERIOD / 2
    return results, currents


def integrators_and_noise(run, code, temp_c):
    # model_integ.sp holds code 4 on both DACs
    bits = [True] * 4 + [False] * 3
    run.run("model_integ", code_parameters(code) + dac2_start("xinteg2.xdac2", bits, supply=run.setting["dvdd"]))
    results = {}
    ac = run.table("integ2_ac.txt")
    crossing, _ = amplifier.unity(wrdata.column(ac, "frequency").real, wrdata.column(ac, "h2"))
    results["integ2_ugf_hz"] = crossing
    results["integ2_target_hz"] = integ2_target()

    spectrum = run.table("integ1_noise.txt")
    results["noise_v2_per_hz"] = noise.band_average(
        wrdata.column(spectrum, "frequency"), wrdata.column(spectrum, "inoise_spectrum"), *BAND)

    run.run("model_rnoise")
    check = run.table("rnoise.txt")
    ratio = noise.thermal_ratio(wrdata.column(check, "onoise_spectrum"),
                                wrdata.column(check, "inoise_spectrum"), temp_c)
    deck.say(f"lone rppd makes {ratio:.3f} of 4kTR at {temp_c:g} C")
    results["noise_check_ratio"] = noise.check(ratio)
    return results


def flash(run, supply):
    run.run("model_flash")
    tested = comparator.parse((run.setting["folder"] / "decisions.txt").read_text())
    record = run.record("flash.raw")
    outputs = {k: record[f"v(t{k})"] for k in range(comparator.LEVELS)}
    found = comparator.decisions(record["time"], record["v(clk0f)"], outputs, tested, supply)
    levels = comparator.thresholds(found)
    law = comparator.delay_law(found, levels, comparators=[MIDDLE])
    deck.say(f"flash: {law['count']} decisions fitted, rising {law['rise'] * 1e12:.1f} ps and falling "
             f"{law['fall'] * 1e12:.1f} ps at 1 mV, tau {law['tau'] * 1e12:.1f} ps")
    results = {f"comp_threshold_v_{k}": level for k, level in enumerate(levels)}
    results["comp_delay_s"] = law["delay"]
    results["comp_tau_s"] = law["tau"]
    return results


def wire_loads(netlist):
    """Capacitance on each DAC line inside the first integrator's extraction, zero on its schematic."""
    text = pathlib.Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+integ1\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise deck.BenchError("the netlist holds no integ1")
    loads = [0.0] * UNITS
    for line in block.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        for k in range(UNITS):
            if f"d{k}" in (fields[1].lower(), fields[2].lower()):
                loads[k] += float(fields[3])
    return loads


def dac_edges(run, supply):
    loads = wire_loads(run.setting["netlist"])
    deck.say("DAC1 line wiring " + ", ".join(f"{load * 1e15:.2f}" for load in loads) + " fF")
    run.run("model_dac", "".join(f".param wire{k}={load:.4e}\n" for k, load in enumerate(loads)))
    record = run.record("dac.raw")
    time = record["time"]
    half = supply / 2
    clock = waveform.crossings(time, record["v(clk0f)"], half)
    retime = waveform.crossings(time, record["v(clk90r)"], half)
    closes = waveform.crossings(time, record["v(clk90r)"], half, rising=False)
    if clock.size < 3 or retime.size < 3 or retime[-1] < clock[2]:
        raise deck.BenchError("the DAC bench ran fewer than three periods")
    opens = [retime[retime > clock[n]][0] for n in range(3)]
    if not closes[closes > opens[0]][0] < CODE_FALL < opens[1]:
        raise deck.BenchError("the code fell while the retime latches of the first or second period were open")

    # each line's edges after clk0f, rising in the first period and falling in the second
    line_delays = []
    for k in range(UNITS):
        line = record[f"v(d{k})"]
        rise = waveform.first_crossing(time, line, half, rising=True, after=clock[0]) - clock[0]
        fall = waveform.first_crossing(time, line, half, rising=False, after=clock[1]) - clock[1]
        if not 0 < rise < PERIOD and 0 < fall < PERIOD:
            raise deck.BenchError(f"DAC line {k} did not switch within its period")
        line_delays.append((rise, fall))

    # DAC2 pulses high in the first period and low in the second, one window from clk90r to clk90r
    results = {}
    starts, ends, edge_times = [], [], []
    for k in range(UNITS):
        current = record[f"i(vu{k}n)"] - record[f"i(vu{k}p)"]
        charges = []
        for n in range(2):
            pulse = edges.pulse_times(time, current, opens[n], opens[n + 1])
            if (pulse["height"] > 0) != (n == 0):
                raise deck.BenchError(f"DAC2 unit {k}'s pulse in period {n} has the wrong sign")
            starts.append(pulse["start"] - clock[n])
            ends.append(pulse["end"] - clock[n])
            edge_times += [pulse["rise"], pulse["fall"]]
            charges.append(edges.charge(time, current, opens[n], opens[n + 1]))
        results[f"dac2_charge_c_{k}"] = (charges[0] - charges[1]) / 2
    results["dac2_start_s"] = float(np.mean(starts))
    results["dac2_end_s"] = float(np.mean(ends))
    results["dac2_rise_s"] = float(np.mean(edge_times))
    return results, line_delays


def dac1_steps(run, code, currents):
    """Each DAC1 unit's 50% point after its line's 50% point, and its 10-90% time, rising and falling."""
    run.run("model_dac1", code_parameters(code))
    record = run.record("dac1.raw")
    time = record["time"]
    total = record["i(vg1n)"] - record["i(vg1p)"]
    supply = run.setting["dvdd"]
    found = {}
    for k in range(UNITS):
        found[k] = []
        for start, sign in ((RISE_AT + k * STEP_GAP, 1), (FALL_AT + (UNITS - 1 - k) * STEP_GAP, -1)):
            stop = start + STEP_GAP
            line = waveform.first_crossing(time, record[f"v(d{k})"], supply / 2, rising=sign > 0, after=start)
            if line > stop:
                raise deck.BenchError(f"DAC line {k} did not switch within its step")
            before = float(np.interp(start, time, total))
            low, middle, high = edges.step_times(time, total, start, stop, before, before + sign * currents[k])
            found[k].append((middle - line, high - low))
    return found


def measure(setting):
    """Every block figure that the loop model takes, at the setting's corner and sample."""
    run = Runner(setting)
    temp_c = setting.get("temp")
    if temp_c is None:
        raise deck.BenchError("SIGNOFF_TEMP is not set; run this bench through signoff")

    code = run.search_trim()
    found = trim.parse((setting["folder"] / "trim.log").read_text(errors="replace"))
    results = {"trim_code": code, "integ1_ugf_hz": found[code], "integ1_target_hz": trim.TARGET_HZ}

    figures, currents = amplifiers_and_network(run, code)
    results.update(figures)
    results.update(integrators_and_noise(run, code, temp_c))
    results.update(flash(run, setting["dvdd"]))
    figures, line_delays = dac_edges(run, setting["dvdd"])
    results.update(figures)

    # DAC1 timing: clk0f to the line from the clocked bench, the line to the current from the unit steps
    steps = dac1_steps(run, code, currents)
    rises = []
    for k in range(UNITS):
        delays = [line + step for line, (step, _) in zip(line_delays[k], steps[k])]
        results[f"dac1_delay_s_{k}"] = float(np.mean(delays))
        rises += [rise for _, rise in steps[k]]
    results["dac1_delay_s"] = float(np.mean([results[f"dac1_delay_s_{k}"] for k in range(UNITS)]))
    results["dac1_rise_s"] = float(np.mean(rises))

    results["cpu_s"] = sum(run.cpu.values())
    deck.say("CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in run.cpu.items()))
    return results


# figures in the order that the loop model lists them, each list in index order
ORDER = ["trim_code", "integ1_ugf_hz", "integ1_target_hz", "integ2_ugf_hz", "integ2_target_hz",
         "rin_ohm", "rres_ohm", "r21_ohm", "dac1_charge_c", "dac2_charge_c", "dac1_delay_s",
         "dac1_rise_s", "dac2_start_s", "dac2_end_s", "dac2_rise_s", "amp1_gain", "amp1_gbw_hz",
         "amp1_pole2_hz", "amp1_swing_v", "amp2_gain", "amp2_gbw_hz", "amp2_pole2_hz", "amp2_swing_v",
         "comp_threshold_v", "comp_delay_s", "comp_tau_s", "noise_v2_per_hz", "noise_check_ratio", "cpu_s"]


def ordered(results):
    def rank(name):
        base = re.sub(r"_\d$", "", name)
        return (ORDER.index(base) if base in ORDER else len(ORDER), name)

    return dict(sorted(results.items(), key=lambda item: rank(item[0])))


def main():
    setting = deck.environment()
    results = ordered(measure(setting))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    (setting["folder"] / "blocks.json").write_text(json.dumps(results, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, trim.TrimError, amplifier.AmplifierError, comparator.ComparatorError,
            edges.EdgeError, noise.NoiseError, wrdata.TableError, rawfile.RawFileError,
            waveform.WaveformError, subprocess.CalledProcessError, OSError) as error:
        print(f"model block runs failed: {error}", file=sys.stderr)
        sys.exit(1)
