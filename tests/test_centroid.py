"""Tests of the DAC centroid measurement"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import centroid  # noqa: E402

SCRIPT = ROOT / "measure" / "centroid.py"
CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 288e6
START = 2e-9
STEP = 5e-12
TAU = 150e-12
UNIT_CURRENT = 6e-6


def codes_for(count, seed=3):
    # every code and every pair of codes, in a fixed order
    return np.random.default_rng(seed).integers(0, 8, count)


def pulse(t, begin, end, tau=TAU):
    # a square pulse through one pole, whose centroid lies tau after the square's middle
    t = np.asarray(t)
    rising = 1 - np.exp(-np.clip(t - begin, 0, None) / tau)
    top = 1 - np.exp(-(end - begin) / tau)
    falling = top * np.exp(-np.clip(t - end, 0, None) / tau)
    return np.where(t < begin, 0.0, np.where(t < end, rising, falling))


def unit_current(time, codes, unit, delay, scale=1.0, late_rise=0.0):
    # the unit sends +I while its bit is set and -I otherwise, from T/4 to 5T/4 of each period
    bits = centroid.thermometer(codes)[:, unit]
    current = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = START + index * PERIOD
        begin = edge + PERIOD / 4 + delay + (late_rise if bit else 0.0)
        end = edge + 5 * PERIOD / 4 + delay
        near = slice(np.searchsorted(time, begin), np.searchsorted(time, end + 12 * TAU))
        current[near] += (2 * bit - 1) * scale * UNIT_CURRENT * pulse(time[near], begin, end)
    return current


def record_for(codes, delays, scales=None, late_rise=None, supply=1.2):
    scales = scales or [1.0] * 7
    late_rise = late_rise or [0.0] * 7
    time = np.arange(0, START + (codes.size + 1.2) * PERIOD, STEP)
    # 20 ps ramps centred on the edges at START + n T
    lead = np.mod(time - START + PERIOD / 4, PERIOD) - PERIOD / 4
    clock = supply * np.clip(0.5 + np.minimum(lead, PERIOD / 2 - lead) / 20e-12, 0, 1)
    total = sum(unit_current(time, codes, unit, delays[unit], scales[unit], late_rise[unit]) for unit in range(7))
    return {"time": time, "v(clk0f)": clock, "i(vg1n)": total / 2, "i(vg1p)": -total / 2,
            "i(vg2n)": 0.5 * total / 2, "i(vg2p)": -0.5 * total / 2}


def expected(delay):
    return 3 * PERIOD / 4 + TAU + delay


@pytest.mark.parametrize("delays", [np.arange(7) * 15e-12, np.arange(7)[::-1] * 15e-12,
                                    np.array([30, 0, 60, 10, 50, 20, 40]) * 1e-12])
def test_known_delays_in_either_order(delays):
    codes = codes_for(400)
    result = centroid.figures(record_for(codes, delays), codes, START - PERIOD / 2, 1.2)
    for unit in range(7):
        assert result[f"dac1_u{unit}_centroid_ps"] == pytest.approx(expected(delays[unit]) * 1e12, abs=0.5)
    assert result["dac1_centroid_spread_ps"] == pytest.approx(90 if delays.max() > 80e-12 else 60, abs=0.5)


def test_clock_edge_and_code_alignment():
    # a falling clock edge or a code one period off would move every centroid by T/2 or T
    codes = codes_for(300)
    result = centroid.figures(record_for(codes, [0.0] * 7), codes, START - PERIOD / 2, 1.2)
    assert result["dac1_u3_centroid_ps"] == pytest.approx(expected(0.0) * 1e12, abs=0.5)
    shifted = centroid.figures(record_for(codes, [0.0] * 7), codes, START + PERIOD / 2, 1.2)
    with pytest.raises(AssertionError):
        assert shifted["dac1_u3_centroid_ps"] == pytest.approx(expected(0.0) * 1e12, abs=50)


def test_double_unit_keeps_its_centroid_and_doubles_its_charge():
    codes = codes_for(300)
    record = record_for(codes, [0.0] * 7, scales=[1, 1, 1, 2, 1, 1, 1])
    edges = START + PERIOD * np.arange(codes.size + 1)
    charges, moments = centroid.period_moments(record["time"], record["i(vg1n)"] - record["i(vg1p)"], edges)
    charge, moment = centroid.unit_responses(centroid.thermometer(codes), charges, moments)
    totals = charge.sum(axis=1)
    assert totals[3] / totals[2] == pytest.approx(2.0, rel=1e-3)
    assert totals[2] == pytest.approx(2 * UNIT_CURRENT * PERIOD, rel=1e-3)
    places = centroid.centroids(charge, moment, PERIOD)
    assert places[3] == pytest.approx(places[2], abs=0.5e-12)


def test_late_edge_of_one_polarity():
    # Unit 4's positive pulses start 40 ps late and end on time, which moves them by 20 ps. The response
    # to the bit is the positive pulse less the negative one, so it moves by 10 ps.
    codes = codes_for(400)
    record = record_for(codes, [0.0] * 7, late_rise=[0, 0, 0, 0, 40e-12, 0, 0])
    result = centroid.figures(record, codes, START - PERIOD / 2, 1.2)
    assert result["dac1_u4_centroid_ps"] - result["dac1_u3_centroid_ps"] == pytest.approx(10, abs=0.5)
    assert result["dac1_centroid_spread_ps"] == pytest.approx(10, abs=0.5)


def test_period_moments_of_a_constant_current():
    time = np.linspace(0, 10 * PERIOD, 2001)
    edges = PERIOD * np.arange(1, 9) + 0.3e-12
    charges, moments = centroid.period_moments(time, np.full_like(time, 2e-6), edges)
    assert charges == pytest.approx(2e-6 * PERIOD, rel=1e-9)
    assert moments == pytest.approx(2e-6 * PERIOD ** 2 / 2, rel=1e-9)


def test_second_harmonic_known_answer_and_factor_of_two():
    index = np.arange(1025)
    codes = np.sin(2 * np.pi * 16 * index / 1024)
    # the square gives half its size at twice the tone, against the tone of both code terms
    tone = abs(2 + 0.3 * np.exp(-2j * np.pi * 16 / 1024))
    for size in (0.01, 0.02):
        charges = 2 * codes[1:] + 0.3 * codes[:-1] + size * codes[1:] ** 2
        answer = 20 * np.log10(size / 2 / tone)
        assert centroid.residual_h2_dbc(charges, codes, 16) == pytest.approx(answer, abs=0.01)
    assert answer == pytest.approx(-47.23, abs=0.01)


def test_linear_memory_leaves_no_second_harmonic():
    index = np.arange(1025)
    codes = np.round(3.5 + 3.4 * np.sin(2 * np.pi * 16 * index / 1024))
    charges = 2 * codes[1:] + 0.7 * codes[:-1] + 5
    assert centroid.residual_h2_dbc(charges, codes, 16) < -150


def test_codes_that_do_not_separate_the_units_fail():
    codes = np.where(np.arange(200) % 2, 7, 0)
    with pytest.raises(centroid.MeasureError, match="does not separate"):
        centroid.unit_responses(centroid.thermometer(codes), np.ones(200), np.ones(200))


def test_bad_codes_fail():
    with pytest.raises(centroid.MeasureError):
        centroid.thermometer(np.array([0, 3, 8]))
    with pytest.raises(centroid.MeasureError):
        centroid.residual_h2_dbc(np.ones(100), np.ones(100), 16)


def test_too_few_clock_edges_fail():
    codes = codes_for(50)
    record = record_for(codes, [0.0] * 7)
    with pytest.raises(centroid.MeasureError, match="clock edges"):
        centroid.figures(record, codes_for(80), START - PERIOD / 2, 1.2)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_missing_raw_file_fails():
    result = run(CASES / "no_such.raw", CASES / "centroid_codes.txt", "--first", "1e-9", "--supply", "1.2")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_raw_file_fails():
    result = run(CASES / "centroid_garbled.raw", CASES / "centroid_codes.txt", "--first", "1e-9", "--supply", "1.2")
    assert result.returncode == 1
    assert "error" in result.stderr


def test_garbled_codes_fail():
    assert centroid.read_codes(CASES / "centroid_codes.txt").size == 12
    with pytest.raises(centroid.MeasureError, match="not a whole number"):
        centroid.read_codes(CASES / "centroid_codes_garbled.txt")
    result = run(CASES / "divider_binary.raw", CASES / "centroid_codes_garbled.txt", "--first", "1e-9", "--supply", "1.2")
    assert result.returncode == 1
