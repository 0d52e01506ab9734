"""Loop-filter coefficients from DAC pulse responses"""

import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import pulse  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ideal loop in periods: x1' = -g x2 - k1 d1(t), x2' = c2 x1 - k2 d2(t), x2 sampled at n
K1 = 0.85
C2 = 1.0
K2 = 3.14
G = 0.013
W = math.sqrt(G * C2)
A1, A2 = -2 * math.cos(W), 1.0
COUNT = 16


def limit_pct():
    limits = tomllib.loads((ROOT / "signoff" / "ctdsm.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "coef_agreement")
    return row["max"]


def dac1_samples(start, count=COUNT):
    # NRZ pulse from start to start + 1 through both integrators, exact in time
    scale = K1 * C2 / W ** 2
    values = []
    for n in range(count):
        if n <= start:
            values.append(0.0)
        elif n < start + 1:
            values.append(-scale * (1 - math.cos(W * (n - start))))
        else:
            values.append(-scale * (math.cos(W * (n - start - 1)) - math.cos(W * (n - start))))
    return np.array(values)


def dac2_samples(start, stop, count=COUNT):
    # RZ pulse from start to stop into the second integrator
    values = [0.0 if n <= start else -(K2 / W) * (math.sin(W * (n - start)) - math.sin(W * (n - stop)))
              for n in range(count)]
    return np.array(values)


def dac1_numerator(start):
    # b1 to b3 of the NRZ pulse in closed form
    scale = K1 * C2 / W ** 2
    return np.array([
        -2 * scale * math.sin(W * (1 - start) / 2) ** 2,
        -scale * (math.cos(W * (1 - start)) + math.cos(W * start) - 2 * math.cos(W)),
        -2 * scale * math.sin(W * start / 2) ** 2,
    ])


def dac2_numerator(start, stop):
    # b1 and b2 of the RZ pulse in closed form
    centre, half = (start + stop) / 2, (stop - start) / 2
    scale = 2 * K2 * math.sin(W * half) / W
    return np.array([-scale * math.cos(W * (1 - centre)), scale * math.cos(W * centre)])


def ideal(delay=0.25, count=COUNT):
    return {"dac1": dac1_samples(delay, count), "dac2": dac2_samples(delay, delay + 0.5, count)}


def test_numerator_of_the_ideal_loop():
    print("fitting the ideal loop's pulse responses")
    responses = ideal()
    kept, residual = pulse.coefficients(responses["dac1"], A1, A2, "dac1")
    assert kept == pytest.approx(dac1_numerator(0.25), rel=1e-9)
    assert residual < 1e-9
    kept, residual = pulse.coefficients(responses["dac2"], A1, A2, "dac2")
    assert kept == pytest.approx(dac2_numerator(0.25, 0.75), rel=1e-9)
    assert residual < 1e-9


def test_numerator_without_the_resonator():
    # the textbook numerator of a second-order loop: 9/32, 22/32 and 1/32 of k1 c2, and k2/2 (1 - z^-1)
    kept, _ = pulse.coefficients(ideal()["dac1"], A1, A2, "dac1")
    assert kept / (-K1 * C2) == pytest.approx([9 / 32, 22 / 32, 1 / 32], abs=2e-3)
    kept, _ = pulse.coefficients(ideal()["dac2"], A1, A2, "dac2")
    assert kept / (-K2 / 2) == pytest.approx([1, -1], abs=2e-3)


def test_model_against_itself():
    result = pulse.compare(ideal(), ideal(), A1, A2)
    assert result["coef_error_pct"] == pytest.approx(0, abs=1e-9)


def test_known_error():
    # DAC2 3% strong: its largest coefficient moves by 3% of itself
    measured = ideal()
    measured["dac2"] = 1.03 * measured["dac2"]
    result = pulse.compare(measured, ideal(), A1, A2)
    assert result["dac2"]["error_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["dac1"]["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["coef_error_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("path", pulse.PATHS)
def test_factor_of_two_fails(path):
    measured = ideal()
    measured[path] = 2 * measured[path]
    result = pulse.compare(measured, ideal(), A1, A2)
    assert result[path]["error_pct"] == pytest.approx(100, rel=1e-6)
    assert result["coef_error_pct"] > limit_pct()


@pytest.mark.parametrize("path", pulse.PATHS)
def test_swapped_sign_fails(path):
    measured = ideal()
    measured[path] = -measured[path]
    result = pulse.compare(measured, ideal(), A1, A2)
    assert result[path]["error_pct"] == pytest.approx(200, rel=1e-6)
    assert result["coef_error_pct"] > limit_pct()


def test_late_loop_delay_fails():
    # both pulses 0.2 T late against the quarter-period model
    print("loop delay 0.45 T against 0.25 T")
    result = pulse.compare(ideal(0.45), ideal(0.25), A1, A2)
    assert result["dac1"]["error_pct"] == pytest.approx(18.9, abs=0.1)
    assert result["coef_error_pct"] > limit_pct()
    # DAC2's pulse stays inside its period, so only the resonator sees it move
    assert result["dac2"]["error_pct"] < 1


def test_small_delay_passes():
    result = pulse.compare(ideal(0.26), ideal(0.25), A1, A2)
    assert result["coef_error_pct"] < limit_pct()


def test_late_pulse_shows_in_the_residual():
    # a DAC1 pulse from 1.5 T to 2.5 T leaves an eighth of its area to a fourth tap
    kept, residual = pulse.coefficients(dac1_samples(1.5), A1, A2, "dac1")
    assert residual == pytest.approx(100 * 0.125 / 0.75, rel=0.01)


@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_of_both_paths(first, second):
    model = {"dac1": np.array([1.0, 2.0, 0.5]), "dac2": np.array([3.0, -3.0])}
    measured = {"dac2": model["dac2"] + [0, 3.0 * second / 100], "dac1": model["dac1"] + [2.0 * first / 100, 0, 0]}
    worst, errors = pulse.coef_error_pct(measured, model)
    assert errors["dac1"] == pytest.approx(first)
    assert errors["dac2"] == pytest.approx(second)
    assert worst == pytest.approx(max(first, second))


def test_missing_path_fails():
    measured = ideal()
    del measured["dac2"]
    with pytest.raises(pulse.PulseError):
        pulse.compare(measured, ideal(), A1, A2)


@pytest.mark.parametrize("garble", ["none", "nan", "short", "zero", "rows", "text"])
def test_garbled_response_fails(garble):
    measured = ideal()
    samples = measured["dac1"]
    measured["dac1"] = {
        "none": None,
        "nan": np.where(np.arange(samples.size) == 5, np.nan, samples),
        "short": samples[:pulse.COUNT - 1],
        "zero": np.zeros_like(samples),
        "rows": np.vstack((samples, samples)),
        "text": ["x"] * samples.size,
    }[garble]
    with pytest.raises(pulse.PulseError):
        pulse.compare(measured, ideal(), A1, A2)


def test_garbled_denominator_fails():
    with pytest.raises(pulse.PulseError):
        pulse.compare(ideal(), ideal(), float("nan"), A2)
    with pytest.raises(pulse.PulseError):
        pulse.compare(ideal(), ideal(), "a1", A2)


def test_file_round_trip(tmp_path, capsys):
    measured, model = tmp_path / "transistor.txt", tmp_path / "model.txt"
    responses = ideal()
    responses["dac1"] = 1.02 * responses["dac1"]
    pulse.write_responses(measured, responses)
    pulse.write_responses(model, ideal())
    assert pulse.main([str(measured), str(model), "--denominator", str(A1), str(A2)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["coef_error_pct"]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("name", ["pulse_garbled.txt", "pulse_one_path.txt", "no_such_file.txt"])
def test_garbled_file_fails(name, capsys):
    with pytest.raises(pulse.PulseError):
        pulse.read_responses(CASES / name)
    assert pulse.main([str(CASES / name), str(CASES / name), "--denominator", "-2", "1"]) == 1
