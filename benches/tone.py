#!/usr/bin/env python3
"""Tone bench with trim search"""

import argparse
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from measure import rawfile, spectrum, trim, waveform  # noqa: E402

PERIOD = 1 / 288e6
EN_AT = 20e-9
WAKE_ALLOWANCE = 0.35e-6
# last level plus half a step: 291 + 48.5 mV
OVERLOAD_V = 0.3395

# record length after valid, and the tone
# CI's record is as long as its CPU budget allows on the stock ngspice build, about 35 minutes a
# corner. The tone makes 7 cycles in 512 samples (3.94 MHz), so its second harmonic lies a bin and
# more inside the 9 MHz band. The sine fit needs no coherent tone, so the Hann reading is printed
# only where the record holds whole cycles.
RECORD = 512
LONG = 1024
SHORTEST = 256
TONE_HZ = 7 / (512 * PERIOD)
BAND = 9e6 * PERIOD

# solver settings: options, control lines and the largest time step
# Any XSPICE element makes ngspice lower trtol to 1, which about doubles the time points, so
# set xtrtol=7 restores it. gear7 stopped with "timestep too small" on long records at slow, and
# trap7, which bounds the step at 50 ps, reads the same SNDR on long records at about 75% of the CPU.
SETTINGS = {
    "first": (".options method=gear reltol=1e-3 klu", "", None),
    "gear7": (".options method=gear reltol=1e-3 klu", "set xtrtol=7", None),
    "trap7": (".options method=trap reltol=1e-3 klu", "set xtrtol=7", 50e-12),
}


def cosim_logic(folder, dvdd):
    """The sequencer and the encoder as RTL in d_cosim, with bridges at VDDD levels."""
    vvp = folder / "ctdsm_logic.vvp"
    sources = [str(deck.ROOT / "rtl" / name) for name in ("wake_seq.sv", "therm2bin.sv", "ctdsm_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], check=True)
    half = dvdd / 2
    therm = [f"therm_{index}" for index in range(7)]
    digital = " ".join(f"therm{index}d" for index in reversed(range(7)))
    return f"""
.subckt ctdsm_logic clk en {" ".join(therm)} rst valid dout_0 dout_1 dout_2 clkout vddd vss

* d_cosim takes each vector from its most significant bit, and its outputs follow 100 ps after
* an input event, about a kit flip-flop's delay, where its default is 1 ns.
alogicin [clk en {" ".join(reversed(therm))}] [clkd end {digital}] logicin
.model logicin adc_bridge in_low={half:g} in_high={half:g} rise_delay=20p fall_delay=20p
alogic [clkd end {digital}] [rstd validd dout2d dout1d dout0d clkoutd] logicrtl
.model logicrtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p
alogicout [rstd validd dout2d dout1d dout0d] [rst valid dout_2 dout_1 dout_0] logicout
.model logicout dac_bridge out_low=0 out_high={dvdd:g} t_rise=50p t_fall=50p

* CLKOUT through the kit buffer that synthesis puts there, in place of the RTL's output
* A bridge sets two breakpoints at every edge, which for a clock costs four time points a period.
Xclkout clkout clk vddd vss sg13g2_buf_1

* the other clock pins on clk0 in the kit-cell netlist, which ckgen's clk90 dummy balances
* Fourteen flip-flops (0.74/1.12 um each) and the falling-edge flip-flops' clock inverter (0.74/1.12 um).
XMCKN vss clk vss vss sg13_lv_nmos w=11.1u l=0.13u ng=2 ad=2.11p as=3.77p pd=11.86u ps=23.56u
XMCKP vddd clk vddd vddd sg13_lv_pmos w=16.8u l=0.13u ng=4 ad=3.19p as=4.45p pd=18.32u ps=27.32u
.ends ctdsm_logic
"""


def search_trim(setting):
    log = deck.run(setting, "trim", deck.compose(setting, "benches/trim.sp"))
    found = trim.parse(log)
    for code in sorted(found):
        deck.say(f"trim code {code}: unity gain at {found[code] / 1e6:.2f} MHz")
    return trim.pick(found)


def output_codes(record, valid, samples, half):
    """CLKOUT's rises after valid, DOUT at them, and the samples where DOUT is not the retimed count.

    The encoder counts the retimed bits as clk0 rises and launches the count half a period later,
    so DOUT at one rise of CLKOUT holds the count of the retimed bits at the rise before. The first
    rise used is the first whole period after valid.
    """
    time = record["time"]
    edges = waveform.crossings(time, record["v(clkout)"], half)
    edges = edges[edges > valid + PERIOD / 2]
    if edges.size < samples + 2:
        raise waveform.WaveformError(f"{edges.size} CLKOUT edges after valid, {samples + 2} needed")
    outputs = [record[f"v(dout{index})"] for index in range(3)]
    codes = waveform.binary_codes(time, outputs, edges[2:samples + 2], half)
    retimed = [record[f"v(xdut.d{index})"] for index in range(7)]
    counts = waveform.thermometer_codes(time, retimed, edges[1:samples + 1], half)
    return edges, codes, int(np.count_nonzero(codes != counts))


def figures(record, dvdd, vdd, samples, codes_file=None):
    time = record["time"]
    half = dvdd / 2

    # wake-up
    enable = waveform.first_crossing(time, record["v(en)"], half, after=EN_AT / 2)
    valid = waveform.first_crossing(time, record["v(valid)"], half, after=enable)

    # DOUT at the rises of CLKOUT
    edges, codes, mismatches = output_codes(record, valid, samples, half)
    if codes_file:
        np.savetxt(codes_file, codes, fmt="%d")
    levels = spectrum.codes_to_levels(codes)
    cycles = TONE_HZ * samples * PERIOD
    fit = spectrum.fit_sndr(levels, cycles, BAND)
    readings = {"sndr_db": fit["sndr_db"], "h2_dbc": fit["h2_dbc"], "h3_dbc": fit["h3_dbc"]}
    if abs(cycles - round(cycles)) < 1e-6:
        readings["sndr_hann_db"] = spectrum.sndr_db(levels, round(cycles), int(samples * BAND))

    # comparators' clock rises of the same samples
    sampling = waveform.crossings(time, record["v(xdut.clk0f)"], half)
    sampling = sampling[sampling > edges[0] - PERIOD / 2][:samples]

    # quantizer input at the sampling instants
    x2 = record["v(xdut.x2p)"] - record["v(xdut.x2n)"]
    overloads = waveform.overloads(waveform.sample(time, x2, sampling), OVERLOAD_V)

    # comparators' clock against the retime clock over the record
    instants = edges[1:samples + 1]
    inside = (time >= instants[0] - PERIOD / 8) & (time <= instants[-1] + PERIOD / 2)
    clocks = [record[f"v(xdut.{node})"][inside] for node in ("clk0f", "clk90r")]
    rise_mean, rise_worst = waveform.skew(time[inside], *clocks, half, PERIOD / 4)
    fall_mean, fall_worst = waveform.skew(time[inside], *clocks, half, PERIOD / 4, rising=False)

    # power over the record
    supplies = [(vdd, record["i(vdda)"]), (dvdd, record["i(vddd)"]),
                (1.0, record["i(vrefp)"]), (0.2, record["i(vrefn)"])]
    power = waveform.average_power(time, supplies, instants[0], instants[-1])

    # swings per side over the record
    inside = (time >= instants[0]) & (time <= instants[-1])
    swings = {}
    for node in ("x1p", "x1n", "x2p", "x2n"):
        wave = record[f"v(xdut.{node})"][inside]
        swings[node] = max(wave.max() - wave.mean(), wave.mean() - wave.min())
    return {
        "valid_ns": (valid - enable) * 1e9,
        "overloads": overloads,
        "encoder_mismatches": mismatches,
        **readings,
        "power_mw": power * 1e3,
        "skew_rise_ps": rise_mean * 1e12,
        "skew_fall_ps": fall_mean * 1e12,
        "skew_worst_ps": max(rise_worst, fall_worst) * 1e12,
        **{f"{node}_swing_mv": value * 1e3 for node, value in swings.items()},
    }


def control(setting_name, stop):
    options, fixes, largest = SETTINGS[setting_name]
    limit = f" 0 {largest:.3g}" if largest else ""
    retimed = " ".join(f"v(xdut.d{index})" for index in range(7))
    nodes = (f"v(en) v(valid) v(clkout) v(dout0) v(dout1) v(dout2) {retimed} v(xdut.clk0f) v(xdut.clk90r) "
             "v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdda) i(vddd) i(vrefp) i(vrefn)")
    return f"""{options}
.tran 200p {stop:.4e}{limit}
.save {nodes}
.control
set num_threads=1
{fixes}
run
set filetype=binary
write tone.raw {nodes}
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="trap7")
    parser.add_argument("--long", action="store_true", help=f"{LONG} samples")
    parser.add_argument("--samples", type=int, help="record length after valid, 256 or more")
    arguments = parser.parse_args()
    setting = deck.environment()
    samples = LONG if arguments.long else RECORD
    if arguments.samples:
        samples = arguments.samples
    if samples < SHORTEST:
        parser.error(f"a record of {samples} samples is shorter than {SHORTEST}")

    code = search_trim(setting)
    deck.say(f"trim code {code} chosen")

    # whole circuit from enable to the end of the record
    stop = EN_AT + WAKE_ALLOWANCE + (samples + 4) * PERIOD
    extra = cosim_logic(setting["folder"], setting["dvdd"])
    extra += f".param trim0={code & 1} trim1={(code >> 1) & 1} trim2={(code >> 2) & 1} ftone={TONE_HZ:.8g}\n"
    extra += control(arguments.setting, stop)
    deck.say(f"{samples} samples after valid, tone at {TONE_HZ / 1e6:.4f} MHz, {arguments.setting} setting")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run(setting, "tone", deck.compose(setting, "benches/tone.sp", extra))
    rate = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began) / (stop / PERIOD)
    record = rawfile.read(setting["folder"] / "tone.raw")
    # the output codes stay in the run folder for the datasheet's spectrum
    result = figures(record, setting["dvdd"], setting["vdd"], samples, setting["folder"] / "codes.txt")

    print(f"trim_code = {code}")
    print(f"samples = {samples}")
    print(f"cpu_s_per_period = {rate:.3g}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, rawfile.RawFileError, waveform.WaveformError,
            spectrum.SpectrumError, trim.TrimError, subprocess.CalledProcessError) as error:
        print(f"tone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
