"""Loop model tests"""

import dataclasses
import math

import numpy as np
import pytest

from model import blocks, design, loop, sweeps

T = design.PERIOD


def no_resonator():
    return blocks.ideal(rres=1e30)


# sampled double integral of an NRZ unit pulse from d to d + T, in units of T^2
def nrz_closed_form(delay, count):
    values = [0.0]
    for n in range(1, count):
        t = n * T
        if t <= delay + T:
            values.append(max(t - delay, 0) ** 2 / 2 / T**2)
        else:
            values.append((t - delay - T / 2) / T)
    return np.array(values)


def dac1_scale(parts, unit=3):
    # a bit raised from 0 to 1 swings the unit's differential current by twice its value, and the
    # DAC subtracts it
    return -2 * parts.dac1_current[unit] * T**2 / (parts.c1 * parts.r21 * parts.c2)


def test_dac1_pulse_matches_closed_form():
    print("DAC1 NRZ pulse from T/4 through two ideal integrators")
    parts = no_resonator()
    response = loop.pulse_responses(parts, 8)["dac1"] / dac1_scale(parts)
    assert response == pytest.approx(nrz_closed_form(T / 4, 8), rel=1e-3, abs=1e-4)
    assert response[1] == pytest.approx(0.28125, rel=1e-3)


def test_dac1_pulse_catches_wrong_quarter_and_sign():
    print("DAC1 pulse at 3T/4 and with its sign swapped")
    parts = dataclasses.replace(no_resonator(), dac1_edge=3 * T / 4)
    response = loop.pulse_responses(parts, 6)["dac1"] / dac1_scale(parts)
    assert response[1] == pytest.approx(0.03125, rel=1e-3)
    assert response[1] != pytest.approx(0.28125, rel=0.05)
    flipped = dataclasses.replace(no_resonator(), dac1_current=tuple(-c for c in no_resonator().dac1_current))
    assert loop.pulse_responses(flipped, 4)["dac1"][2] > 0


def test_dac2_pulse_matches_closed_form():
    print("DAC2 RZ pulse from T/4 to 3T/4 into the second integrator")
    parts = no_resonator()
    response = loop.pulse_responses(parts, 6)["dac2"]
    step = -2 * parts.dac2_current[3] * (T / 2) / parts.c2
    assert response[0] == pytest.approx(0, abs=1e-9)
    assert response[1:] == pytest.approx(np.full(5, step), rel=1e-3)


def test_factor_of_two_in_a_coefficient_moves_the_pulse():
    print("C2 halved doubles both paths")
    parts = no_resonator()
    halved = dataclasses.replace(parts, c2=parts.c2 / 2)
    ratio = loop.pulse_responses(halved, 4)["dac2"][2] / loop.pulse_responses(parts, 4)["dac2"][2]
    assert ratio == pytest.approx(2, rel=1e-3)


def test_resonator_poles_lie_at_the_drawn_resonance():
    print("sampled resonator poles against Rres, C1, R21 and C2")
    a1, a2 = loop.resonator_denominator(blocks.ideal())
    angle = 2 * math.pi * design.RESONANCE_HZ * T
    assert a1 == pytest.approx(-2 * math.cos(angle), abs=1e-5)
    assert a2 == pytest.approx(1, abs=1e-5)
    assert design.RESONANCE_HZ == pytest.approx(5.2e6, rel=0.02)


def test_ideal_loop_sqnr():
    print("ideal loop, -3 dBFS, 8192 samples")
    run = loop.sndr(blocks.ideal(), 8192)
    assert 63 < run["sndr_db"] < 68
    assert run["x1_peak"] < 0.5


def test_noise_lowers_sndr_as_sized():
    print("input noise of 1e-14 V^2/Hz against none")
    quiet = loop.sndr(blocks.ideal(), 4096)["sndr_db"]
    noisy = loop.sndr(blocks.ideal(noise_v2_per_hz=1e-14), 4096)["sndr_db"]
    tone = (0.8 * 10 ** (-3 / 20)) ** 2 / 2
    expected = -10 * math.log10(10 ** (-quiet / 10) + 1e-14 * 9e6 / tone)
    assert noisy == pytest.approx(expected, abs=1.5)


def test_clipped_amplifier_holds_its_swing():
    print("amp1 clipped at 0.2 V")
    parts = blocks.ideal()
    clipped = dataclasses.replace(parts, amp1=dataclasses.replace(parts.amp1, swing_v=0.2))
    run = loop.sndr(clipped, 1024)
    assert run["x1_peak"] < 0.21
    assert run["sndr_db"] < loop.sndr(parts, 1024)["sndr_db"] - 3


def test_worst_reading_either_order():
    print("lowest SNDR of several samples, in either order")
    assert sweeps.worst([61.0, 59.5, 62.0]) == (59.5, 1)
    assert sweeps.worst([59.5, 62.0, 61.0]) == (59.5, 0)


def test_worst_loss_either_order():
    print("loop delay loss, worst side in either order")
    assert sweeps.worst_loss({"early": 60.0, "quarter": 62.0, "late": 61.5}) == pytest.approx(2.0)
    assert sweeps.worst_loss({"early": 61.5, "quarter": 62.0, "late": 60.0}) == pytest.approx(2.0)
    assert sweeps.worst_loss({"early": 62.5, "quarter": 62.0, "late": 62.3}) == 0.0


def figures():
    values = {
        "trim_code": 3, "integ1_ugf_hz": 17.5e6, "integ1_target_hz": 17.5e6, "integ2_ugf_hz": 40e6,
        "integ2_target_hz": 40e6, "rin_ohm": 10e3, "rres_ohm": 278e3, "r21_ohm": 7.14e3,
        "dac1_delay_s": 0.5e-9, "dac1_rise_s": 0.2e-9, "dac2_start_s": 0.9e-9, "dac2_end_s": 2.6e-9,
        "dac2_rise_s": 0.1e-9, "amp1_gain": 200, "amp1_gbw_hz": 1e9, "amp1_pole2_hz": 3e9, "amp1_swing_v": 0.7,
        "amp2_gain": 200, "amp2_gbw_hz": 0.8e9, "amp2_pole2_hz": 3e9, "amp2_swing_v": 0.7,
        "comp_delay_s": 300e-12, "comp_tau_s": 35e-12, "noise_v2_per_hz": 1e-16,
    }
    for index in range(7):
        values[f"dac1_charge_c_{index}"] = 39.7e-15
        values[f"dac2_charge_c_{index}"] = 39.7e-15
        values[f"comp_threshold_v_{index}"] = 0.097 * (index - 3)
    return values


def test_figures_set_the_model():
    print("block figures near their design values")
    values = figures()
    parts = blocks.from_figures(values)
    amp2 = blocks.Amplifier(200, 0.8e9, 3e9, 0.7)
    assert parts.c2 == pytest.approx(blocks.capacitance(40e6, 7.14e3, 7 / 35e3, 0, amp2), rel=1e-9)
    assert 0.8e-12 < parts.c1 < 0.95e-12
    assert parts.rres == 278e3
    assert parts.dac1_current[0] == pytest.approx(39.7e-15 / T)
    assert parts.dac2_current[0] == pytest.approx(39.7e-15 / 1.7e-9)
    assert parts.dac1_edge + blocks.HALF * parts.dac1_lag == pytest.approx(0.5e-9)
    assert parts.dac1_lag == pytest.approx(0.2e-9 / math.log(9))


def test_slow_integrator_means_larger_capacitor():
    print("integ1 unity gain 10% low")
    values = figures()
    base = blocks.from_figures(values).c1
    values["integ1_ugf_hz"] /= 1.1
    assert blocks.from_figures(values).c1 == pytest.approx(base * 1.1, rel=2e-3)


def test_capacitance_of_an_ideal_integrator():
    print("unit gain of R into C with an ideal amplifier, with and without DC feedback")
    ideal = blocks.Amplifier(1e9, 1e18, 1e20, 1.0)
    assert blocks.capacitance(17.68e6, 10e3, 0, 0, ideal) == pytest.approx(0.9e-12, rel=2e-3)
    target = math.sqrt((100e3 / 10e3) ** 2 - 1) / (2 * math.pi * 100e3 * 0.9e-12)
    assert blocks.capacitance(target, 10e3, 1e-6, 1e-5, ideal) == pytest.approx(0.9e-12, rel=1e-6)


def test_capacitance_takes_the_amplifier_out():
    print("the same unity gain with a 1 GHz amplifier and a 200 uS load needs less capacitance")
    real = blocks.Amplifier(230, 0.8e9, 0.9e9, 1.0)
    ideal = blocks.Amplifier(1e9, 1e18, 1e20, 1.0)
    loaded = blocks.capacitance(40e6, 7.14e3, 200e-6, 0, real)
    assert loaded < 0.95 * blocks.capacitance(40e6, 7.14e3, 200e-6, 0, ideal)
    # the model's own integrator then has unit gain there
    omega = 2 * math.pi * 40e6
    inverse = 1 / blocks.gain(real, 40e6)
    response = 1 / (7.14e3 * (1j * omega * loaded * (1 + inverse) + (1 / 7.14e3 + 200e-6) * inverse))
    assert abs(response) == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"drop": "amp1_gbw_hz"}, {"drop": "dac1_charge_c_6"}, {"set": ("comp_tau_s", "fast")},
    {"set": ("rin_ohm", float("nan"))}, {"set": ("trim_code", 9)}, {"set": ("dac2_end_s", 0.5e-9)},
    {"set": ("comp_threshold_v_0", 0.5)}, {"set": ("dac1_charge_c_2", -1e-15)},
])
def test_missing_or_garbled_figure_fails(change):
    print(f"garbled block figures: {change}")
    values = figures()
    if "drop" in change:
        del values[change["drop"]]
    else:
        name, value = change["set"]
        values[name] = value
    with pytest.raises(blocks.BlockError):
        blocks.from_figures(values)
