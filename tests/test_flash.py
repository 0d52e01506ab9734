"""Tests of the flash quantizer measurement."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flash  # noqa: E402

from conftest import parse_figures

SCRIPT = ROOT / "measure" / "flash.py"
CASES = ROOT / "tests" / "cases"
PERIOD = 3.47e-9
EDGE = 40e-12
SUPPLY = 1.2
TAU = 30e-12


def synthetic(path, offsets=None, rise_delay=200e-12, fall_delay=300e-12, step=0.5e-3, columns=None, tau=TAU):
    """Write a waveform file of ideal comparators with known thresholds and delays."""
    offsets = offsets or {}
    actual = [flash.IDEAL[k] + offsets.get(k, 0.0) for k in range(flash.LEVELS)]

    # sampled inputs: a staircase through every threshold, then 1 mV each side of t3
    inputs = [actual[0] - 10e-3] * 4
    for k in range(flash.LEVELS):
        inputs += [actual[k] + (j + 0.5) * step for j in range(-6, 6)]
    for overdrive in [0.5e-3, 1e-3, 2e-3, 1.5e-3, 0.7e-3, 3e-3]:
        inputs += [actual[3] + overdrive, actual[3] - overdrive]
    inputs += [inputs[-1]] * 2
    count = len(inputs)

    # clk0 rises at n*PERIOD + 1 ns, mid-rail EDGE/2 later
    start = 1e-9
    edges = start + np.arange(count) * PERIOD + EDGE / 2
    clock_t, clock_v = [0.0], [0.0]
    for n in range(count):
        rise = start + n * PERIOD
        fall = rise + PERIOD / 2
        clock_t += [rise, rise + EDGE, fall, fall + EDGE]
        clock_v += [0.0, SUPPLY, SUPPLY, 0.0]

    # inputs change while clk0 is low
    input_t, input_v = [0.0], [inputs[0]]
    for n in range(1, count):
        change = start + n * PERIOD - PERIOD / 4
        input_t += [change, change + EDGE]
        input_v += [inputs[n - 1], inputs[n]]

    outputs = []
    for k in range(flash.LEVELS):
        state = inputs[0] > actual[k]
        out_t, out_v = [0.0], [SUPPLY if state else 0.0]
        for n in range(1, count):
            new = inputs[n] > actual[k]
            if new != state:
                delay = rise_delay if new else fall_delay
                delay += tau * np.log(1e-3 / abs(inputs[n] - actual[k]))
                middle = edges[n] + delay
                out_t += [middle - EDGE / 2, middle + EDGE / 2]
                out_v += [SUPPLY if state else 0.0, SUPPLY if new else 0.0]
                state = new
        outputs.append((np.array(out_t), np.array(out_v)))

    stop = start + count * PERIOD
    times = set(clock_t) | set(input_t) | {stop}
    for out_t, _ in outputs:
        times |= set(out_t)
    time = np.array(sorted(t for t in times if t <= stop))

    data = {"v(clk0)": np.interp(time, clock_t, clock_v)}
    differential = np.interp(time, input_t, input_v)
    data["v(inp)"] = 0.6 + differential / 2
    data["v(inn)"] = 0.6 - differential / 2
    for k, (out_t, out_v) in enumerate(outputs):
        data[f"v(t{k})"] = np.interp(time, out_t, out_v)
    levels = {"vdda": SUPPLY, "vddd": SUPPLY, "vdddr": SUPPLY, "vrefp": 1.0, "vrefn": 0.2}
    currents = {"vdda": -10e-6, "vddd": -100e-6, "vdddr": -20e-6, "vrefp": -50e-6, "vrefn": 50e-6}
    for name, node in flash.SUPPLY_NODES.items():
        data[node] = np.full_like(time, levels[name])
        data[f"i({name})"] = np.full_like(time, currents[name])

    names = columns or list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, moment in enumerate(time):
            row = [f"{moment:.9e}"] + [f"{data[name][index]:.9e}" for name in names]
            handle.write(" ".join(row) + "\n")
    return path


def run(path):
    print(f"running flash.py on {path.name}")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_answer(tmp_path):
    path = synthetic(tmp_path / "known.dat", offsets={1: 2e-3})
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["flash_offset_mv"] == pytest.approx(2.0, abs=0.2)
    assert values["delay_ps"] == pytest.approx(300.0, abs=2.0)
    assert values["power_uw"] == pytest.approx(12 + 120 + 50 - 10, rel=0.01)
    assert values["retime_power_uw"] == pytest.approx(24, rel=0.01)
    assert values["tau_ps"] == pytest.approx(TAU * 1e12, rel=0.05)


def test_each_comparator(tmp_path):
    # the staircase shows every comparator rising once, and only t3 falls as well
    path = synthetic(tmp_path / "each.dat", offsets={1: 2e-3, 5: -3e-3})
    values = parse_figures(run(path).stdout)
    assert values["t1_offset_mv"] == pytest.approx(2.0, abs=0.2)
    assert values["t5_offset_mv"] == pytest.approx(-3.0, abs=0.2)
    assert values["t6_offset_mv"] == pytest.approx(0.0, abs=0.2)
    assert values["t1_delay_ps"] == pytest.approx(200.0, abs=2.0)
    assert values["t6_delay_ps"] == pytest.approx(200.0, abs=2.0)
    assert values["t3_delay_ps"] == pytest.approx(300.0, abs=2.0)


def test_threshold_sign(tmp_path):
    path = synthetic(tmp_path / "sign.dat", offsets={5: -3e-3, 2: 1.5e-3})
    time, columns = flash.load(str(path))
    thresholds = flash.measure(time, columns)["thresholds"]
    assert thresholds[5] - flash.IDEAL[5] == pytest.approx(-3e-3, abs=0.2e-3)
    assert thresholds[2] - flash.IDEAL[2] == pytest.approx(1.5e-3, abs=0.2e-3)
    assert thresholds[3] == pytest.approx(0.0, abs=0.2e-3)


@pytest.mark.parametrize("offsets", [{1: 2e-3, 5: -3e-3}, {1: -3e-3, 5: 2e-3}])
def test_worst_offset_either_order(tmp_path, offsets):
    path = synthetic(tmp_path / "order.dat", offsets=offsets)
    values = parse_figures(run(path).stdout)
    assert values["flash_offset_mv"] == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("rise, fall", [(200e-12, 330e-12), (330e-12, 200e-12)])
def test_slowest_edge_either_order(tmp_path, rise, fall):
    path = synthetic(tmp_path / "edges.dat", rise_delay=rise, fall_delay=fall)
    values = parse_figures(run(path).stdout)
    assert values["delay_ps"] == pytest.approx(330.0, abs=2.0)
    assert values["t3_delay_ps"] == pytest.approx(330.0, abs=2.0)


def test_repeated_time_point(tmp_path):
    path = synthetic(tmp_path / "repeat.dat")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:50] + [lines[49]] + lines[50:]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["delay_ps"] == pytest.approx(300.0, abs=2.0)


def test_time_running_backwards(tmp_path):
    path = synthetic(tmp_path / "backwards.dat")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:50] + [lines[51], lines[50]] + lines[52:]))
    result = run(path)
    assert result.returncode != 0
    assert "backwards" in result.stderr


def test_delay_rising_with_overdrive_fails(tmp_path):
    path = synthetic(tmp_path / "inverted.dat", tau=-TAU)
    result = run(path)
    assert result.returncode != 0
    assert "does not fall" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "delay_ps" not in result.stdout


def test_garbled_file():
    result = run(CASES / "flash_garbled.dat")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_column(tmp_path):
    names = ["v(clk0)", "v(inp)", "v(inn)"] + [f"v(t{k})" for k in range(6)]
    names += list(flash.SUPPLY_NODES.values()) + [f"i({name})" for name in flash.SUPPLY_NODES]
    path = synthetic(tmp_path / "short.dat", columns=names)
    result = run(path)
    assert result.returncode != 0
    assert "v(t6)" in result.stderr


def test_coarse_input_is_unresolved(tmp_path):
    path = synthetic(tmp_path / "coarse.dat", step=5e-3)
    result = run(path)
    assert result.returncode != 0
    assert "not resolved" in result.stderr


def test_no_input_named():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
