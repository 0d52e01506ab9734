#!/usr/bin/env python3
"""Wiring of each DAC1 unit in the extracted integ1"""

import argparse
import collections
import sys

UNITS = 7
NETS = ("d", "dn", "ga", "gb", "a", "b")


class WiringError(RuntimeError):
    pass


def read_netlist(path):
    """Capacitance on every net (fF, couplings counted on both nets) and the rppd segments."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None
    wiring = collections.defaultdict(float)
    resistors = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("C"):
            if len(fields) < 4:
                raise WiringError(f"{path}: unreadable capacitor line: {line}")
            try:
                value = float(fields[3]) * 1e15
            except ValueError:
                raise WiringError(f"{path}: unreadable capacitor line: {line}") from None
            for net in fields[1:3]:
                wiring[net] += value
        elif fields[0].upper().startswith("X") and len(fields) > 4 and fields[4] == "rppd":
            resistors.append((fields[1], fields[2]))
    if not wiring:
        raise WiringError(f"{path}: no capacitors")
    return wiring, resistors


def string_nodes(start, end, resistors):
    """The inner nodes of the resistor string from start to end, in order."""
    links = collections.defaultdict(list)
    for first, second in resistors:
        links[first].append(second)
        links[second].append(first)
    nodes, previous, node = [], None, start
    while node != end:
        onward = [other for other in links[node] if other != previous]
        if len(onward) != 1:
            raise WiringError(f"string from {start} branches or stops at {node}")
        previous, node = node, onward[0]
        if node != end:
            nodes.append(node)
        if len(nodes) > 10:
            raise WiringError(f"string from {start} never reaches {end}")
    return nodes


def unit_wiring(wiring, resistors):
    """{unit: {column: fF}} for the unit's nets and the links of its two strings."""
    table = {}
    for unit in range(UNITS):
        names = {"d": f"d{unit}"} | {role: f"xu{unit}_{role}" for role in NETS[1:]}
        row = {}
        for role, net in names.items():
            if net not in wiring:
                raise WiringError(f"net {net} is not in the extraction")
            row[role] = wiring[net]
        for side, end in (("a", "gp"), ("b", "gn")):
            nodes = string_nodes(names[side], end, resistors)
            if len(nodes) != 4:
                raise WiringError(f"unit {unit} side {side}: {len(nodes)} inner nodes, 4 expected")
            for index, node in enumerate(nodes, 1):
                row[f"{side}{index}"] = wiring.get(node, 0.0)
        table[unit] = row
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/integ1.spice")
    parser.add_argument("--rst", action="store_true", help="print the table as reStructuredText")
    arguments = parser.parse_args()
    try:
        table = unit_wiring(*read_netlist(arguments.netlist))
    except WiringError as error:
        print(f"dac_wiring: {error}", file=sys.stderr)
        return 1
    columns = list(table[0])
    spread = {column: max(row[column] for row in table.values()) - min(row[column] for row in table.values())
              for column in columns}
    if arguments.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        print("   * - Net\n" + "".join(f"     - {unit}\n" for unit in table) + "     - Spread\n", end="")
        for column in columns:
            print(f"   * - {column}\n" + "".join(f"     - {row[column]:.2f}\n" for row in table.values())
                  + f"     - {spread[column]:.2f}\n", end="")
        return 0
    print("unit " + " ".join(f"{column:>6}" for column in columns))
    for unit, row in table.items():
        print(f"{unit:>4} " + " ".join(f"{row[column]:6.2f}" for column in columns))
    print("span " + " ".join(f"{spread[column]:6.2f}" for column in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
