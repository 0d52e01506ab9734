"""Tests of the loop-gain phase margin measurement"""

import cmath
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import stability  # noqa: E402

from conftest import parse_figures

CASES = ROOT / "tests" / "cases"


def two_pole(f, gain=1e4, first=1e3, second=10e6):
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def write_loop(path, function, vector="tdm", start=100.0, stop=100e9, per_decade=20):
    # a wrdata table as the stability decks write it
    count = int(round(math.log10(stop / start) * per_decade))
    with open(path, "w") as handle:
        handle.write(f" frequency      {vector}            {vector}\n")
        for index in range(count + 1):
            f = start * 10 ** (index / per_decade)
            value = function(f)
            handle.write(f" {f:.7e}  {value.real:.7e} {value.imag:.7e}\n")
    return path


def run_script(folder, *names):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run(
        [sys.executable, "-m", "measure.stability", *names],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env=environment,
    )


# Hand result for two_pole: the second pole sits at the gain-bandwidth product, so
# with x = fc/f2 the crossing solves x^2 (1 + x^2) = 1, x = 0.78615. The margin is
# 180 - atan(7861.5) - atan(0.78615) = 180 - 89.9927 - 38.1727 = 51.83 deg.
HAND_PM = 51.83
HAND_UGF_MHZ = 7.8615


def test_two_pole_loop(tmp_path):
    print("two-pole loop with a hand-computed margin")
    write_loop(tmp_path / "dm.txt", two_pole)
    result = run_script(tmp_path, "dm.txt")
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["pm_deg"] == pytest.approx(HAND_PM, abs=0.5)
    assert values["ugf_mhz"] == pytest.approx(HAND_UGF_MHZ, rel=0.02)
    assert values["dc_gain_db"] == pytest.approx(80.0, abs=0.05)


def test_second_pole_twice_as_high(tmp_path):
    print("second pole moved up by 2 must raise the margin well past the hand value")
    write_loop(tmp_path / "dm.txt", lambda f: two_pole(f, second=20e6))
    values = parse_figures(run_script(tmp_path, "dm.txt").stdout)
    # With y = fc/f2 the crossing solves y^2 (1 + y^2) = 1/4, y = 0.4551, fc = 9.10 MHz,
    # so the margin is 180 - atan(9102) - atan(0.4551) = 180 - 89.9937 - 24.47 = 65.54 deg.
    assert values["pm_deg"] == pytest.approx(65.54, abs=0.5)
    assert values["ugf_mhz"] == pytest.approx(9.10, rel=0.02)


def test_common_mode_names(tmp_path):
    print("a common-mode table gives the _cm figures beside the differential ones")
    write_loop(tmp_path / "dm.txt", two_pole)
    write_loop(tmp_path / "cm.txt", lambda f: two_pole(f, gain=100, second=40e6), vector="tcm")
    result = run_script(tmp_path, "dm.txt", "cm.txt")
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert set(values) == {
        "pm_deg", "ugf_mhz", "dc_gain_db", "pm_worst_deg", "crossings",
        "pm_cm_deg", "ugf_cm_mhz", "dc_gain_cm_db", "pm_worst_cm_deg", "crossings_cm",
    }
    assert values["crossings"] == 1
    assert values["pm_worst_deg"] == values["pm_deg"]
    assert values["dc_gain_cm_db"] == pytest.approx(40.0, abs=0.05)
    assert values["pm_cm_deg"] > values["pm_deg"]


def test_swapped_sign_fails(tmp_path):
    print("a loop with its sign swapped is positive feedback and must fail")
    write_loop(tmp_path / "dm.txt", lambda f: -two_pole(f))
    result = run_script(tmp_path, "dm.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "negative feedback" in result.stderr


def test_never_crosses(tmp_path):
    print("a loop below 0 dB everywhere gives no margin")
    write_loop(tmp_path / "dm.txt", lambda f: two_pole(f, gain=0.5))
    result = run_script(tmp_path, "dm.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never crosses" in result.stderr


def test_still_above_0_db_at_the_end(tmp_path):
    print("a loop that has not crossed by the last frequency gives no margin")
    write_loop(tmp_path / "dm.txt", two_pole, stop=1e6)
    result = run_script(tmp_path, "dm.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file(tmp_path):
    print("a missing table must fail")
    result = run_script(tmp_path, "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path):
    print("a garbled table must fail, and no figure of a good table is printed")
    write_loop(tmp_path / "cm.txt", two_pole, vector="tcm")
    result = run_script(tmp_path, "cm.txt", str(CASES / "stability_garbled.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 4" in result.stderr


def test_wrong_header(tmp_path):
    print("a table of another vector must fail")
    write_loop(tmp_path / "dm.txt", two_pole, vector="vout")
    result = run_script(tmp_path, "dm.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_same_loop_twice(tmp_path):
    print("the same loop given twice must fail")
    write_loop(tmp_path / "a.txt", two_pole)
    write_loop(tmp_path / "b.txt", two_pole)
    result = run_script(tmp_path, "a.txt", "b.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_and_short_files(tmp_path):
    print("empty and nearly empty tables must fail")
    (tmp_path / "empty.txt").write_text("")
    write_loop(tmp_path / "short.txt", two_pole, start=1e6, stop=1e7, per_decade=3)
    assert run_script(tmp_path, "empty.txt").returncode != 0
    assert run_script(tmp_path, "short.txt").returncode != 0


def test_nan_value(tmp_path):
    print("a table holding nan must fail")
    path = write_loop(tmp_path / "dm.txt", two_pole)
    lines = path.read_text().splitlines()
    lines[5] = " 1.2589254e+02  nan -2.8e-02"
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path, "dm.txt").returncode != 0


def three_crossings(phases):
    # |T| crosses 0 dB down, up, then down again, with the phase held across each crossing
    frequency = [10.0**k for k in range(12)]
    magnitude = [100, 50, 10, 2, 0.5, 0.5, 2, 2, 0.5, 0.2, 0.1, 0.05]
    gain = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitude, phases)]
    return frequency, gain


def test_worst_crossing_last():
    print("worst margin at the top of three crossings")
    phases = [0, -20, -60, -100, -100, -120, -120, -150, -150, -160, -170, -175]
    margin, crossing, low, worst, count = stability.margins(*three_crossings(phases))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert worst == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(10**7.5, rel=1e-6)
    assert low == pytest.approx(40.0, abs=1e-9)
    assert count == 3


def test_worst_crossing_first():
    print("worst margin at the first of three crossings, as a resonator notch gives")
    phases = [0, -40, -90, -150, -150, -120, -120, -100, -100, -110, -120, -130]
    margin, crossing, _, worst, count = stability.margins(*three_crossings(phases))
    assert margin == pytest.approx(80.0, abs=1e-6)
    assert worst == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(10**7.5, rel=1e-6)
    assert count == 3


def test_phase_past_minus_180():
    print("a phase unwrapped past -180 deg gives a negative margin, not a small positive one")
    phases = [0, -40, -90, -150, -190, -190, -200, -200, -200, -200, -200, -200]
    frequency = [10.0**k for k in range(12)]
    magnitude = [100, 50, 10, 2, 1.5, 0.5, 0.4, 0.3, 0.2, 0.1, 0.1, 0.1]
    gain = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitude, phases)]
    margin, _, _, worst, _ = stability.margins(frequency, gain)
    assert margin == pytest.approx(-10.0, abs=1e-6)
    assert worst == margin
