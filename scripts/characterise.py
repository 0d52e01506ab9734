#!/usr/bin/env python3
"""Block characterisation table from the runs of make characterise"""

import argparse
import math
import pathlib
import re
import statistics
import sys

BENCHES = ["flash", "stab1", "stab2", "swing1", "swing2", "dac_charge", "trim_branch", "trim", "ckgen"]
CORNERS = ["typ", "slow", "fast"]
SAMPLES = 8
LOGS = ["run.log", "post.log", "command.log"]

# figures the loop model reads, by bench and name
MODEL_FIGURES = [
    ("amp1 DC gain (dB)", "swing1", "gain_db"),
    ("amp1 loop UGF (MHz)", "stab1", "ugf_mhz"),
    ("amp1 phase margin (deg)", "stab1", "pm_deg"),
    ("amp1 linear swing, differential (V)", "swing1", "swing_v"),
    ("amp1 clipping level, differential (V)", "swing1", "clip_v"),
    ("amp2 DC gain (dB)", "swing2", "gain_db"),
    ("amp2 loop UGF (MHz)", "stab2", "ugf_mhz"),
    ("amp2 phase margin (deg)", "stab2", "pm_deg"),
    ("amp2 linear swing, differential (V)", "swing2", "swing_v"),
    ("amp2 clipping level, differential (V)", "swing2", "clip_v"),
    *[(f"comparator t{k} offset (mV)", "flash", f"t{k}_offset_mv") for k in range(7)],
    *[(f"comparator t{k} delay at 1 mV (ps)", "flash", f"t{k}_delay_ps") for k in range(7)],
    ("comparator regeneration tau (ps)", "flash", "tau_ps"),
    ("DAC1 clk90 to current, code rising (ps)", "dac_charge", "dac1_delay_d1_ps"),
    ("DAC1 clk90 to current, code falling (ps)", "dac_charge", "dac1_delay_d0_ps"),
    ("DAC2 clk90 to pulse start, code rising (ps)", "dac_charge", "dac2_delay_d1_ps"),
    ("DAC2 pulse width, code rising (ps)", "dac_charge", "dac2_width_d1_ps"),
    ("DAC2 clk90 fall to pulse end, code rising (ps)", "dac_charge", "dac2_return_d1_ps"),
    ("DAC1 unit 0 charge per period (fC)", "dac_charge", "dac1_u0_d1_fc"),
    ("DAC2 unit 0 charge per period (fC)", "dac_charge", "dac2_u0_first_d1_fc"),
    ("DAC2 unit charge spread (%)", "dac_charge", "dac2_spread_pct"),
    ("worst trim branch time constant (ps)", "trim_branch", "tau_max_ps"),
    ("trim code picked", "trim", "trim_code"),
    ("integ1 UGF at that code (MHz)", "trim", "ugf_mhz"),
    ("integ1 RC error after trim (%)", "trim", "rc_error_pct"),
]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
# ngspice warns of failed gmin stepping on every amplifier bench, so a bare "failed" is no failure
FAILURE = re.compile(r"error:|aborted|too small|traceback|failed:|measurement failed", re.IGNORECASE)


def read_run(folder):
    """Figures a run printed, and the line that says why it failed, if it did."""
    if not folder.is_dir():
        return {}, "not run"
    figures = {}
    trouble = None
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        return {}, "no log"
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                name, text = match.groups()
                try:
                    value = float(text)
                except ValueError:
                    trouble = trouble or f"{log.name}: unparsed figure {line.strip()!r}"
                    continue
                while name in figures:
                    name += "+"
                figures[name] = value
            elif FAILURE.search(line) and not line.startswith("OSDI"):
                trouble = trouble or f"{log.name}: {line.strip()[:120]}"
    return figures, trouble


def collect(root, bench):
    """{column: (figures, trouble)} for the corners and the samples of one bench."""
    runs = {}
    for corner in CORNERS:
        runs[corner] = read_run(root / bench / corner / "spec" / bench / corner)
    for sample in range(1, SAMPLES + 1):
        runs[f"s{sample}"] = read_run(root / bench / "samples" / "spec" / bench / f"typ_sample_{sample}")
    return runs


def number(value):
    if value is None:
        return "-"
    if isinstance(value, float) and math.isfinite(value) and value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def spread(values):
    found = [value for value in values if value is not None]
    if len(found) < 2:
        return [None, None, None]
    return [min(found), max(found), statistics.stdev(found)]


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(row, widths)))
             for row in [header] + rows]
    rule = "  ".join("-" * width for width in widths)
    return "\n".join([lines[0], rule] + lines[1:])


def columns():
    return CORNERS + [f"s{sample}" for sample in range(1, SAMPLES + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterisation table from signoff sim run folders")
    parser.add_argument("root", type=pathlib.Path, help="folder that make characterise ran into")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--command", default="make characterise")
    parser.add_argument("--note", action="append", default=[], help="a line for the header, about how the runs were made")
    args = parser.parse_args(argv)

    commit_file = args.root / "commit.txt"
    if not commit_file.is_file():
        print(f"characterise: no {commit_file}, so the run cannot be named", file=sys.stderr)
        return 1
    commit = commit_file.read_text().strip()

    # read every run
    results = {}
    failures = []
    for bench in BENCHES:
        print(f"characterise: reading {bench}", file=sys.stderr, flush=True)
        runs = collect(args.root, bench)
        names = []
        for figures, _ in runs.values():
            names += [name for name in figures if name not in names]
        if all(trouble == "not run" for _, trouble in runs.values()):
            failures.append((bench, "every run", "not run"))
            results[bench] = (names, runs)
            continue
        for column, (figures, trouble) in runs.items():
            missing = [name for name in names if name not in figures]
            if trouble or missing or not figures:
                reason = trouble or (f"no figure {missing[0]}" if missing else "no figures")
                failures.append((bench, column, reason))
        results[bench] = (names, runs)

    header = ["figure"] + columns() + ["min", "max", "std"]
    out = [
        "Block characterisation figures of ctdsm",
        "",
        "Generated by scripts/characterise.py from the run folders of make characterise. Do not edit.",
        f"Command: {args.command}",
        f"Commit: {commit}",
        "Source: ngspice through signoff sim benches/blocks.toml, which simulates amp1 and integ1 from the",
        "extraction of their layout and every other block from its schematic, unless a note says otherwise.",
        "Columns typ, slow and fast are the corners of the specification. s1 to s8 are mismatch",
        "samples at typ with seeds 1 to 8. min, max and std (sample standard deviation) are over s1 to s8.",
        "A dash is a figure that the run did not print. Failed runs are listed at the end.",
        *args.note,
        "",
        "",
        "Loop model figures",
        "==================",
        "",
    ]
    rows = []
    for label, bench, name in MODEL_FIGURES:
        _, runs = results[bench]
        values = [runs[column][0].get(name) for column in columns()]
        rows.append([f"{label} [{bench}.{name}]"] + [number(value) for value in values]
                    + [number(value) for value in spread(values[len(CORNERS):])])
    out += [table(header, rows), "", ""]

    for bench in BENCHES:
        names, runs = results[bench]
        out += [f"Bench {bench}", "=" * (6 + len(bench)), ""]
        if not names:
            out += ["No run printed a figure.", "", ""]
            continue
        rows = []
        for name in names:
            values = [runs[column][0].get(name) for column in columns()]
            rows.append([name] + [number(value) for value in values]
                        + [number(value) for value in spread(values[len(CORNERS):])])
        out += [table(header, rows), "", ""]

    out += ["Failed or incomplete runs", "=========================", ""]
    if failures:
        out += [f"{bench} {column}: {reason}" for bench, column, reason in failures]
    else:
        out += ["None."]
    args.output.write_text("\n".join(out) + "\n")
    print(f"characterise: wrote {args.output}, {len(failures)} failed or incomplete runs", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
