"""Gate-level SPICE from a yosys netlist"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gate_spice  # noqa: E402

LIBRARY = ROOT / "tests/cases/gate_library.spice"


def netlist(tmp_path, ports, cells):
    path = tmp_path / "netlist.json"
    module = {"ports": ports, "cells": cells, "netnames": {"inner": {"bits": [9]}}}
    path.write_text(json.dumps({"modules": {"top": module}}))
    return path


def port(direction, *bits):
    return {"direction": direction, "bits": list(bits)}


def test_ports_cells_and_inner_nets(tmp_path):
    ports = {"a": port("input", 2), "y": port("output", 3, 4)}
    cells = {
        "first": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [9]}},
        "second": {"type": "sg13g2_buf_1", "connections": {"A": [9], "X": [3]}},
        "third": {"type": "sg13g2_buf_1", "connections": {"A": ["1"], "X": [4]}},
    }
    text = gate_spice.convert(netlist(tmp_path, ports, cells), "top", LIBRARY, "logic", "vddd", "vss")
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".subckt logic a y_0 y_1 vddd vss"
    assert lines[2] == "X0 n_inner_0 a vddd vss sg13g2_inv_1"
    assert lines[3] == "X1 y_0 n_inner_0 vddd vss sg13g2_buf_1"
    assert lines[4] == "X2 y_1 vddd vddd vss sg13g2_buf_1"
    assert lines[-1] == ".ends logic"


def test_ports_on_one_net_fail(tmp_path):
    ports = {"clk": port("input", 2), "clkout": port("output", 2)}
    with pytest.raises(SystemExit, match="one net"):
        gate_spice.convert(netlist(tmp_path, ports, {}), "top", LIBRARY, "logic", "vddd", "vss")


def test_unknown_cell_fails(tmp_path):
    cells = {"first": {"type": "sg13g2_nokit_1", "connections": {"A": [2], "Y": [3]}}}
    ports = {"a": port("input", 2), "y": port("output", 3)}
    with pytest.raises(SystemExit, match="not in"):
        gate_spice.convert(netlist(tmp_path, ports, cells), "top", LIBRARY, "logic", "vddd", "vss")


def test_unconnected_pin_fails(tmp_path):
    cells = {"first": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    ports = {"a": port("input", 2)}
    with pytest.raises(SystemExit, match="unconnected"):
        gate_spice.convert(netlist(tmp_path, ports, cells), "top", LIBRARY, "logic", "vddd", "vss")
