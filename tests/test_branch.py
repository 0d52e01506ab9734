"""Tests of the trim branch measurement"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import branch  # noqa: E402

from conftest import parse_figures

SCRIPT = ROOT / "measure" / "branch.py"
CASES = ROOT / "tests" / "cases"
PERIOD = branch.PERIOD
RISE = 5e-9
STEP = 80e-9 + 0.4 * PERIOD
FALL = 90e-9
STOP = 160e-9
EDGE = 20e-12
DV = 25e-3


def step_response(t, tau, capacitance, edge=EDGE):
    # current of one pole driven by a linear ramp of DV over edge, centred on STEP
    start = STEP - edge / 2
    slope = DV / edge
    t = np.asarray(t)
    during = capacitance * slope * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    peak = capacitance * slope * (1 - math.exp(-edge / tau))
    after = peak * np.exp(-np.clip(t - start - edge, 0, None) / tau)
    return np.where(t < start, 0.0, np.where(t < start + edge, during, after))


def ripple(t, size=2e-6):
    # a periodic current that the gate line's ripple draws through each switch
    return size * np.sin(2 * np.pi * t / PERIOD) + 0.5 * size * np.cos(4 * np.pi * t / PERIOD + 0.3)


def gate_line(t, level=1.86, tau=5e-9, wobble=3e-3):
    t = np.asarray(t)
    rising = level * (1 - np.exp(-np.clip(t - RISE, 0, None) / tau))
    line = np.where(t < RISE, 0.0, rising) + wobble * np.sin(4 * np.pi * t / PERIOD)
    return np.where(t > FALL, 0.0, line)


def make_trace(taus=None, capacitances=None, levels=(1.85, 1.86, 1.87), active=40e-6, idle=30e-9):
    taus = taus or {}
    capacitances = capacitances or {}
    coarse = np.arange(0, STOP, 20e-12)
    fine = np.arange(STEP - 0.5e-9, STEP + 3e-9, 1e-12)
    fine_before = fine - PERIOD
    time = np.unique(np.concatenate((coarse, fine, fine_before, [STOP])))
    trace = {"time": time}
    trace["enable"] = np.where((time > RISE) & (time < FALL), 1.2, 0.0)
    trace["drive"] = np.interp(time, [0, STEP - EDGE / 2, STEP + EDGE / 2, STOP], [0, 0, DV, DV])
    for name, level in zip(branch.GATES, levels):
        trace[name] = gate_line(time, level)
    running = (time > RISE) & (time < FALL)
    trace["refp_current"] = np.where(running, 0.75 * active, 0.75 * idle)
    trace["vddd_current"] = np.where(running, 0.25 * active, 0.25 * idle)
    for name in branch.BRANCHES:
        tau = taus.get(name, 45e-12)
        capacitance = capacitances.get(name, 64e-15)
        trace[name] = step_response(time, tau, capacitance) + ripple(time)
    return trace


def write_trace(path, trace, columns=branch.COLUMNS):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*(trace[name] for name in columns)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("tau", [45e-12, 90e-12])
def test_known_time_constant(tau):
    print(f"checking one pole of {tau * 1e12:.0f} ps behind a ripple")
    trace = make_trace({name: tau for name in branch.BRANCHES})
    result = branch.figures(trace)
    assert result["c1_unit4_n_tau_ps"] == pytest.approx(tau * 1e12, abs=1.0)
    assert result["c2_unit1_p_tau_ps"] == pytest.approx(tau * 1e12, abs=1.0)
    assert result["c1_unit1_p_ff"] == pytest.approx(64.0, rel=0.01)


def test_slow_edge_is_taken_off():
    print("checking that a 200 ps edge does not add to the time constant")
    trace = make_trace()
    start = STEP - 100e-12
    trace["drive"] = np.interp(trace["time"], [0, start, start + 200e-12, STOP], [0, 0, DV, DV])
    for name in branch.BRANCHES:
        trace[name] = step_response(trace["time"], 45e-12, 64e-15, edge=200e-12)
    result = branch.figures(trace)
    assert result["c2_unit4_n_tau_ps"] == pytest.approx(45.0, abs=1.0)


def test_each_branch_reads_its_own():
    print("checking unequal branches, the worst in both orders")
    first = make_trace({"c1_unit1_p": 30e-12, "c2_unit4_n": 70e-12}, {"c1_unit2_n": 128e-15})
    result = branch.figures(first)
    assert result["c1_unit1_p_tau_ps"] == pytest.approx(30.0, abs=1.0)
    assert result["c2_unit4_n_tau_ps"] == pytest.approx(70.0, abs=1.0)
    assert result["c1_unit2_n_ff"] == pytest.approx(128.0, rel=0.01)
    assert result["tau_max_ps"] == pytest.approx(70.0, abs=1.0)
    second = make_trace({"c1_unit1_p": 70e-12, "c2_unit4_n": 30e-12})
    assert branch.figures(second)["tau_max_ps"] == pytest.approx(70.0, abs=1.0)


def test_gate_lines_and_currents():
    print("checking gate levels, ripple, start-up and supply currents")
    result = branch.figures(make_trace())
    assert result["gate0_v"] == pytest.approx(1.85, abs=1e-3)
    assert result["gate2_v"] == pytest.approx(1.87, abs=1e-3)
    assert result["gate_max_v"] == pytest.approx(1.873, abs=1e-3)
    assert result["gate_ripple_mv"] == pytest.approx(6.0, abs=0.2)
    assert result["gate_settle_ns"] == pytest.approx(5 * math.log(50), abs=1.0)
    assert result["boost_current_ua"] == pytest.approx(40.0, rel=1e-3)
    assert result["pd_current_na"] == pytest.approx(30.0, rel=1e-3)


def test_line_left_high_after_enable_falls():
    print("checking the highest line at the end, in both orders")
    for high, low in (("gate0", "gate2"), ("gate2", "gate0")):
        trace = make_trace()
        trace[high] = np.where(trace["time"] > FALL, 1.4, trace[high])
        trace[low] = np.where(trace["time"] > FALL, 1.1, trace[low])
        assert branch.figures(trace)["gate_off_v"] == pytest.approx(1.4)


def test_early_enable_fails():
    print("checking that an enable at the start leaves no idle window")
    trace = make_trace()
    trace["enable"] = np.where(trace["time"] < FALL, 1.2, 0.0)
    with pytest.raises(branch.MeasureError):
        branch.figures(trace)


def test_reversed_current_fails():
    print("checking that a branch current of the wrong sign fails")
    trace = make_trace()
    trace["c2_unit2_p"] = -trace["c2_unit2_p"]
    with pytest.raises(branch.MeasureError, match="open or the sign"):
        branch.figures(trace)


def test_open_branch_fails():
    print("checking that a branch with its switch open fails")
    trace = make_trace()
    trace["c1_unit4_p"] = ripple(trace["time"])
    with pytest.raises(branch.MeasureError):
        branch.figures(trace)


def test_slow_branch_fails():
    print("checking that a branch still charging at the end of the window fails")
    trace = make_trace({"c1_unit4_p": 1.3e-9})
    with pytest.raises(branch.MeasureError, match="not settled"):
        branch.figures(trace)


def test_dead_booster_fails():
    print("checking that a gate line left low fails")
    trace = make_trace()
    trace["gate1"] = np.zeros_like(trace["time"])
    with pytest.raises(branch.MeasureError, match="gate1"):
        branch.figures(trace)


def test_script_prints_figures(tmp_path):
    print("checking the script on a written trace")
    path = write_trace(tmp_path / "trim_branch.dat", make_trace())
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["c1_unit1_n_tau_ps"] == pytest.approx(45.0, abs=1.0)
    assert len([name for name in values if name.endswith("_tau_ps")]) == 12


def test_missing_column_fails(tmp_path):
    print("checking that a trace without a branch column fails")
    columns = [name for name in branch.COLUMNS if name != "c2_unit4_p"]
    path = write_trace(tmp_path / "short.dat", make_trace(), columns)
    result = run_script(path)
    assert result.returncode == 1
    assert "c2_unit4_p" in result.stderr


def test_garbled_trace_fails():
    print("checking that a garbled trace fails")
    result = run_script(CASES / "branch_garbled.dat")
    assert result.returncode == 1
    assert "line 3" in result.stderr


def test_missing_file_fails(tmp_path):
    print("checking that a missing trace fails")
    result = run_script(tmp_path / "none.dat")
    assert result.returncode == 1
