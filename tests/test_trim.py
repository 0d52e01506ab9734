"""Trim choice"""

import math

import pytest

from measure import trim


def ladder(scale=1.0):
    # C = Cnom (0.75 + code / 14) with a spread of the RC product by scale
    return {code: trim.TARGET_HZ / (scale * (0.75 + code / 14)) for code in range(8)}


def test_nominal_picks_middle():
    assert trim.pick(ladder()) in (3, 4)


@pytest.mark.parametrize("scale, code", [(1.2, 1), (1.4, 0), (0.8, 7), (1.0 / 0.964, 3), (1.0 / 1.036, 4)])
def test_spread_is_corrected(scale, code):
    assert trim.pick(ladder(scale)) == code


def test_nearest_in_both_orders():
    low = {code: 100.0 / (code + 1) for code in range(8)}
    assert trim.pick(low, target=100.0 / 2.4) == 1
    assert trim.pick(low, target=100.0 / 2.6) == 2


def test_rising_frequency_fails():
    values = ladder()
    values[5], values[6] = values[6], values[5]
    with pytest.raises(trim.TrimError):
        trim.pick(values)


def test_parse_reads_every_code():
    text = "\n".join(f"trim_code = {code} ugf_hz = {1e7 + code:.6e}" for code in range(8))
    assert trim.parse("noise\n" + text)[3] == pytest.approx(1e7 + 3)


def test_parse_missing_code_fails():
    text = "\n".join(f"trim_code = {code} ugf_hz = 1e7" for code in range(7))
    with pytest.raises(trim.TrimError):
        trim.parse(text)


def test_parse_garbled_value_fails():
    text = "\n".join(f"trim_code = {code} ugf_hz = {'x' if code == 2 else '1e7'}" for code in range(8))
    with pytest.raises(trim.TrimError):
        trim.parse(text)


def test_failed_measure_fails():
    values = ladder()
    values[2] = -1.0
    with pytest.raises(trim.TrimError):
        trim.pick(values)


def test_target_is_rin_c1_with_feedback():
    # 17.68 MHz for Rin C1, 0.5% lower with 100 kOhm across C1
    assert trim.TARGET_HZ == pytest.approx(0.99499 / (2 * math.pi * 10e3 * 0.9e-12), rel=1e-4)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_rc_error_known_answer(scale):
    print(f"RC product scaled by {scale}")
    assert trim.rc_error_pct(trim.TARGET_HZ / scale) == pytest.approx((scale - 1) * 100, abs=1e-9)


def test_rc_error_of_picked_code():
    values = ladder(1.2)
    code = trim.pick(values)
    assert trim.rc_error_pct(values[code]) == pytest.approx((1.2 * (0.75 + code / 14) - 1) * 100)


@pytest.mark.parametrize("value", [0.0, -1e7, float("nan")])
def test_rc_error_of_bad_frequency_fails(value):
    with pytest.raises(trim.TrimError):
        trim.rc_error_pct(value)
