#!/usr/bin/env python3
"""Logic benches and reset test in Icarus"""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("wake_seq.sv", "therm2bin.sv", "ctdsm_logic.sv")]
BENCHES = [
    ("failures", ROOT / "rtl/tb/wake_seq_tb.sv"),
    ("failures", ROOT / "rtl/tb/therm2bin_tb.sv"),
    ("reset_unknowns", ROOT / "rtl/tb/ctdsm_logic_reset_tb.sv"),
]
LEAST_CHECKS = 100


def simulate(bench, figure, folder):
    print(f"running {bench.name}", file=sys.stderr, flush=True)
    image = folder / f"{bench.stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench.stem, "-o", str(image), *map(str, RTL), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout.replace(" = ", ": "), file=sys.stderr)
    checks = re.findall(r"^checks = (\d+)$", result.stdout, re.M)
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.M)
    if len(checks) != 1 or len(values) != 1:
        raise RuntimeError(f"{bench.name} did not report its checks and {figure} once each")
    if int(checks[0]) < LEAST_CHECKS:
        raise RuntimeError(f"{bench.name} made only {checks[0]} checks")
    return int(values[0])


def main():
    # sum each figure over the benches that report it
    results = {}
    with tempfile.TemporaryDirectory() as folder:
        for figure, bench in BENCHES:
            results[figure] = results.get(figure, 0) + simulate(bench, figure, pathlib.Path(folder))
    for figure, value in results.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
