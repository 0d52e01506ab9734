"""Tests of the bias start-up measurement"""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import settle  # noqa: E402

from conftest import parse_figures

SCRIPT = ROOT / "measure" / "settle.py"
CASES = ROOT / "tests" / "cases"
ENABLE_AT = 1e-6
STOP = 2.5e-6
STEP = 0.5e-9
LEVEL = 10e-6


def write_trace(path, unit, supply=lambda t: 50e-9, enable=None):
    # sample a start-up on a 0.5 ns grid, as the bench writes it
    if enable is None:
        enable = lambda t: 1.2 if t >= ENABLE_AT else 0.0
    count = int(round(STOP / STEP))
    with open(path, "w") as handle:
        handle.write(" time iunit isup enable\n")
        for index in range(count + 1):
            t = index * STEP
            handle.write(f" {t:.9e} {unit(t):.9e} {supply(t):.9e} {enable(t):.9e}\n")
    return path


def run_script(path, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True
    )


def exponential(tau, start=0.0):
    def unit(t):
        if t < ENABLE_AT:
            return start
        return LEVEL + (start - LEVEL) * math.exp(-(t - ENABLE_AT) / tau)

    return unit


def test_exponential_from_below(tmp_path):
    print("checking an exponential rise with tau = 20 ns")
    path = write_trace(tmp_path / "rise.dat", exponential(20e-9))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(20 * math.log(50), abs=1.0)
    assert values["iref_ua"] == pytest.approx(10.0, rel=1e-3)
    assert values["ipd_na"] == pytest.approx(50.0, rel=1e-3)


def test_exponential_from_above(tmp_path):
    print("checking an exponential fall onto the final value")
    path = write_trace(tmp_path / "fall.dat", exponential(40e-9, start=2 * LEVEL))
    values = parse_figures(run_script(path).stdout)
    assert values["settle_ns"] == pytest.approx(40 * math.log(50), abs=1.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_excursion_either_sign(tmp_path, sign):
    print(f"checking a late excursion of sign {sign}")

    def unit(t):
        if t < ENABLE_AT:
            return 0.0
        if t < ENABLE_AT + 300e-9:
            return LEVEL * (1 + sign * 0.2)
        return LEVEL

    values = parse_figures(run_script(write_trace(tmp_path / "step.dat", unit)).stdout)
    assert values["settle_ns"] == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_last_excursion_wins_in_both_orders(tmp_path, first, second):
    print(f"checking excursions of {first:.0%} then {second:.0%}")

    def unit(t):
        since = t - ENABLE_AT
        if since < 0:
            return 0.0
        if since < 100e-9:
            return LEVEL * (1 + first)
        if since < 200e-9:
            return LEVEL
        if since < 400e-9:
            return LEVEL * (1 - second)
        return LEVEL

    values = parse_figures(run_script(write_trace(tmp_path / "two.dat", unit)).stdout)
    assert values["settle_ns"] == pytest.approx(400.0, abs=1.0)


def test_power_down_current_is_taken_before_enable(tmp_path):
    print("checking that the power-down current comes from before enable")
    supply = lambda t: 80e-9 if t < ENABLE_AT else 60e-6
    values = parse_figures(run_script(write_trace(tmp_path / "pd.dat", exponential(20e-9), supply)).stdout)
    assert values["ipd_na"] == pytest.approx(80.0, rel=1e-3)


def test_falling_enable_fails(tmp_path):
    print("checking that a falling enable is refused")
    enable = lambda t: 0.0 if t >= ENABLE_AT else 1.2
    result = run_script(write_trace(tmp_path / "edge.dat", exponential(20e-9), enable=enable))
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_still_moving_fails(tmp_path):
    print("checking that a trace still moving at the end fails")
    result = run_script(write_trace(tmp_path / "slow.dat", exponential(600e-9)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_dead_bias_reads_the_whole_record(tmp_path):
    print("checking that a bias stuck at zero current reads as not settled by the end of the record")
    result = run_script(write_trace(tmp_path / "dead.dat", lambda t: 1e-10))
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["settle_ns"] == pytest.approx((STOP - ENABLE_AT) * 1e9, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(1e-4, rel=1e-3)
    assert "never started" in result.stderr


def test_dead_bias_in_the_function_raises():
    print("checking that settle_time itself refuses a dead trace")
    time = [index * STEP for index in range(int(STOP / STEP) + 1)]
    with pytest.raises(settle.NeverStarted):
        settle.settle_time(time, [1e-10] * len(time), ENABLE_AT)


def test_no_step_fails(tmp_path):
    print("checking that a current already on before enable fails")
    result = run_script(write_trace(tmp_path / "on.dat", lambda t: LEVEL))
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    print("checking a missing trace")
    result = run_script(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails():
    print("checking a garbled trace")
    result = run_script(CASES / "settle_garbled.dat")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    print("checking a trace without its supply column")
    path = tmp_path / "columns.dat"
    path.write_text(" time iunit enable\n 0 0 0\n 1e-9 0 0\n 2e-9 0 0\n")
    result = run_script(path)
    assert result.returncode != 0


def test_settle_time_function():
    print("checking settle_time directly")
    time = [index * STEP for index in range(int(STOP / STEP) + 1)]
    unit = exponential(10e-9)
    signal = [unit(t) for t in time]
    settled, final = settle.settle_time(time, signal, ENABLE_AT)
    assert settled == pytest.approx(10e-9 * math.log(50), abs=0.5e-9)
    assert final == pytest.approx(LEVEL, rel=1e-4)


def write_references(path, taus, unit=None):
    # bias current and reference nodes from 0.2 V to their own levels, each with its own tau
    unit = unit or exponential(20e-9)
    levels = {name: 0.45 + 0.05 * index for index, name in enumerate(taus)}
    count = int(round(STOP / STEP))
    names = " ".join(f"v_{name}" for name in taus)
    with open(path, "w") as handle:
        handle.write(f" time iunit isup enable {names}\n")
        for index in range(count + 1):
            t = index * STEP
            since = max(t - ENABLE_AT, 0.0)
            values = [levels[name] + (0.2 - levels[name]) * math.exp(-since / tau) for name, tau in taus.items()]
            fields = [t, unit(t), 50e-9, 1.2 if t >= ENABLE_AT else 0.0, *values]
            handle.write(" " + " ".join(f"{value:.9e}" for value in fields) + "\n")
    return path


@pytest.mark.parametrize("taus", [{"r6p": 30e-9, "r6n": 10e-9, "vcm": 20e-9},
                                  {"r6p": 10e-9, "r6n": 30e-9, "vcm": 20e-9}])
def test_slowest_tap_in_either_order(tmp_path, taus):
    print(f"checking the slowest ladder tap of {taus}")
    path = write_references(tmp_path / "taps.dat", taus)
    result = run_script(path, "--references", *taus)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # a node from 0.2 V to L is within 2% of L after tau ln((L - 0.2) / 0.02 L)
    levels = {name: 0.45 + 0.05 * index for index, name in enumerate(taus)}
    expect = {name: tau * math.log((levels[name] - 0.2) / (0.02 * levels[name])) for name, tau in taus.items()}
    slowest = max(expect["r6p"], expect["r6n"])
    assert values["ladder_settle_ns"] == pytest.approx(slowest * 1e9, abs=1.0)
    assert values["vcm_settle_ns"] == pytest.approx(expect["vcm"] * 1e9, abs=1.0)
    assert values["wake_settle_ns"] == pytest.approx(max(slowest, expect["vcm"], 20e-9 * math.log(50)) * 1e9, abs=1.0)


def test_bias_slower_than_references_sets_the_wake(tmp_path):
    print("checking that a slow bias sets the wake figure")
    path = write_references(tmp_path / "bias.dat", {"vcm": 5e-9}, unit=exponential(60e-9))
    values = parse_figures(run_script(path, "--references", "vcm").stdout)
    assert values["wake_settle_ns"] == pytest.approx(60 * math.log(50), abs=1.5)


def test_missing_reference_column_fails(tmp_path):
    print("checking a trace without a named reference node")
    path = write_references(tmp_path / "few.dat", {"vcm": 20e-9})
    result = run_script(path, "--references", "vcm", "r6p")
    assert result.returncode != 0
    assert result.stdout == ""
