#!/usr/bin/env python3
"""Gate-level SPICE from a yosys JSON netlist"""

import argparse
import json
import pathlib
import re
import sys


def cell_ports(library):
    """{cell: [port, ...]} from the kit's standard-cell SPICE."""
    ports = {}
    for line in pathlib.Path(library).read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def convert(netlist, top, library, name, power, ground):
    design = json.loads(pathlib.Path(netlist).read_text())
    module = design["modules"].get(top)
    if module is None:
        raise SystemExit(f"no module {top} in {netlist}")
    ports = cell_ports(library)

    # name every bit by its port, else by a net name of its own
    # A bit on two ports would merge them into one node, so the flow must buffer it (insbuf).
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise SystemExit(f"{names[bit]} and {label} of {top} are one net; buffer one of them")
            names[bit] = label
    for net, info in module["netnames"].items():
        for index, bit in enumerate(info["bits"]):
            if bit not in names and isinstance(bit, int):
                clean = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
                names[bit] = f"n_{clean}_{index}"

    def node(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return power
        if bit not in names:
            raise SystemExit(f"undriven bit {bit} in {top}")
        return names[bit]

    outer = [names[bit] for info in module["ports"].values() for bit in info["bits"]]
    lines = [f"* {name}, written by scripts/gate_spice.py from {pathlib.Path(netlist).name}",
             f".subckt {name} {' '.join(outer)} {power} {ground}"]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"cell {kind} is not in {library}")
        nodes = []
        for port in ports[kind]:
            if port == "VDD":
                nodes.append(power)
            elif port == "VSS":
                nodes.append(ground)
            elif port in cell["connections"]:
                nodes.append(node(cell["connections"][port][0]))
            else:
                raise SystemExit(f"{kind} port {port} is unconnected in {instance}")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--library", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()
    text = convert(options.netlist, options.top, options.library, options.name, options.power, options.ground)
    pathlib.Path(options.output).write_text(text)
    print(f"wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
