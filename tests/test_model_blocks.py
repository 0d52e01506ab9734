"""Tests of the model bench's readers of the netlist and the drawn second integrator"""

import math

import pytest

from benches import deck, model_blocks

EXTRACTED = """* cells
.subckt amp1 inp inn outp outn
C0 d0 vss 9f
.ends amp1
.subckt integ1 inp inn gp gn outp outn x2p x2n d0 d1 d2 d3 d4 d5 d6 rst en vss
Cw0 d0 vddd 7.6756e-16
Cw1 d0 vss 1.75773e-15
Cw2 d1 xu0_b 1.263e-17
Cw3 xu1_dn d1 3.3874e-16
Cw4 d6 vss 2e-15
X13 xu0_dn d0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends integ1
"""


def test_wire_loads_sum_each_line_inside_integ1_only(tmp_path):
    print("summing the extracted capacitance on each DAC1 line")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    loads = model_blocks.wire_loads(netlist)
    assert loads[0] == pytest.approx(7.6756e-16 + 1.75773e-15)
    assert loads[1] == pytest.approx(1.263e-17 + 3.3874e-16)
    assert loads[6] == pytest.approx(2e-15)
    assert loads[2:6] == [0.0] * 4


def test_wire_loads_need_integ1(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt amp1 a b\n.ends amp1\n")
    with pytest.raises(deck.BenchError, match="integ1"):
        model_blocks.wire_loads(netlist)


def test_integ2_target_from_the_drawn_sizes():
    # R21 rppd 2 um by 54.85 um at 260 Ohm/sq, C2 fixed part 16.07 um square at 1.5 fF/um2 over 0.75
    r21 = 260 * 54.85 / 2
    c2 = 1.5e-3 * (16.07e-6) ** 2 / 0.75
    assert model_blocks.integ2_target() == pytest.approx(1 / (2 * math.pi * r21 * c2), rel=1e-9)


def test_resistance_from_a_slope():
    volts = [0.1, 0.2, 0.3, 0.4]
    assert model_blocks.slope_resistance(volts, [v / 7123.0 + 1e-6 for v in volts]) == pytest.approx(7123.0)
    with pytest.raises(deck.BenchError):
        model_blocks.slope_resistance(volts, [-v / 7123.0 for v in volts])
