"""Tests of the amplifier swing measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from conftest import parse_figures  # noqa: E402

SCRIPT = ROOT / "measure" / "swing.py"
CASES = ROOT / "tests" / "cases"
GAIN = 250.0


def amplifier(inputs, clip_low=0.8, clip_high=0.8, offset=0.0, gain=GAIN):
    """Tanh clipping with its own level on each side and slope gain at zero output.
    The gain halves where the output reaches its clip level over the square root of two."""
    x = gain * (inputs - offset)
    return np.where(x >= 0, clip_high * np.tanh(x / clip_high), clip_low * np.tanh(x / clip_low))


def write_ramp(path, outputs=None, points=4000, span=12e-3, **shape):
    # up from -span to span and back, then the clipping amplifier
    time = np.linspace(0.0, 8e-6, 2 * points + 1)
    inputs = np.concatenate((np.linspace(-span, span, points + 1), np.linspace(span, -span, points + 1)[1:]))
    if outputs is None:
        outputs = amplifier(inputs, **shape)
    with open(path, "w") as handle:
        handle.write("time input output\n")
        for row in zip(time, inputs, outputs):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path):
    print(f"running swing.py on {path.name}")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_answer(tmp_path):
    result = run(write_ramp(tmp_path / "known.dat", offset=1.5e-3))
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.1)
    assert values["swing_v"] == pytest.approx(0.8 / math.sqrt(2), rel=0.02)
    assert values["swing_low_v"] == pytest.approx(-0.8 / math.sqrt(2), rel=0.02)
    assert values["clip_v"] == pytest.approx(0.8, rel=0.01)
    assert values["offset_mv"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("low, high", [(0.5, 0.9), (0.9, 0.5)])
def test_worst_side_either_order(tmp_path, low, high):
    values = parse_figures(run(write_ramp(tmp_path / "sides.dat", clip_low=low, clip_high=high)).stdout)
    assert values["swing_v"] == pytest.approx(0.5 / math.sqrt(2), rel=0.02)
    assert values["clip_v"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("first, second", [(200.0, 400.0), (400.0, 200.0)])
def test_lower_gain_of_both_ramps_either_order(tmp_path, first, second):
    points = 4000
    inputs = np.concatenate((np.linspace(-12e-3, 12e-3, points + 1), np.linspace(12e-3, -12e-3, points + 1)[1:]))
    outputs = np.concatenate((amplifier(inputs[:points + 1], gain=first), amplifier(inputs[points + 1:], gain=second)))
    values = parse_figures(run(write_ramp(tmp_path / "ramps.dat", outputs=outputs)).stdout)
    assert values["gain_db"] == pytest.approx(20 * math.log10(200.0), abs=0.1)


def test_inverted_output_fails(tmp_path):
    inputs = np.concatenate((np.linspace(-12e-3, 12e-3, 4001), np.linspace(12e-3, -12e-3, 4001)[1:]))
    result = run(write_ramp(tmp_path / "inverted.dat", outputs=-amplifier(inputs)))
    assert result.returncode != 0
    assert "falls" in result.stderr


def test_output_that_never_clips_fails(tmp_path):
    result = run(write_ramp(tmp_path / "linear.dat", clip_low=10.0, clip_high=10.0))
    assert result.returncode != 0
    assert "never clips" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_file():
    result = run(CASES / "swing_garbled.dat")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_cut_file(tmp_path):
    path = write_ramp(tmp_path / "cut.dat")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:3000]))
    result = run(path)
    assert result.returncode != 0
    assert " = " not in result.stdout
