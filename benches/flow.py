#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def say(message):
    print(message, file=sys.stderr, flush=True)


def run(command, log, environment=None):
    say(f"running {' '.join(command[:3])} ...")
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} stopped with code {result.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    WORK.mkdir(parents=True, exist_ok=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"CTDSM_ROOT={ROOT}",
         f"WORK_HOME={WORK}", "NUM_CORES=1"], WORK / "flow.log")
    results = WORK / "results" / PLATFORM / "ctdsm_logic/base"
    reports = WORK / "reports" / PLATFORM / "ctdsm_logic/base"

    # routing and antenna violations
    violations = 0
    drc = reports / "5_route_drc.rpt"
    if not drc.exists():
        raise RuntimeError(f"{drc} is missing")
    violations += len(re.findall(r"^\s*violation type", drc.read_text(), re.M | re.I))
    antenna_log = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/antenna.tcl")], WORK / "antenna.log",
                      os.environ | {"FLOW_ODB": str(results / "6_final.odb")})
    match = re.search(r"Found (\d+) net violations", antenna_log)
    if not match:
        raise RuntimeError("the antenna check printed no count")
    violations += int(match.group(1))

    # slack at each corner, one corner loaded at a time
    setup, hold = [], []
    for corner, library in CORNERS.items():
        environment = os.environ | {"FLOW_ODB": str(results / "6_final.odb"), "FLOW_LIB": str(LIBRARY / library),
                                    "FLOW_SDC": str(results / "6_final.sdc"), "FLOW_SPEF": str(results / "6_final.spef"),
                                    "FLOW_CORNER": corner}
        log = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")], WORK / f"timing_{corner}.log",
                  environment)
        slacks = re.findall(r"^worst slack (?:max|min) (\S+)$", log, re.M)
        if len(slacks) != 2:
            raise RuntimeError(f"expected a setup and a hold slack at the {corner} corner, found {len(slacks)}")
        setup.append(float(slacks[0]))
        hold.append(float(slacks[1]))
        say(f"{corner}: setup slack {setup[-1]:.3f} ns, hold slack {hold[-1]:.3f} ns")

    # each corner's figure is judged, so the worst holds the row
    for value in setup:
        print(f"setup_slack_ns = {value:.4f}")
    for value in hold:
        print(f"hold_slack_ns = {value:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
