"""Tests of the flash threshold finder and the decision-delay law"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import comparator

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 3.47222e-9
SUPPLY = 1.2
TAU = 20e-12
RISE = 270e-12
FALL = 225e-12
# thresholds of a flash with compressed outer levels and one comparator off the pattern
LEVELS = [-0.2745, -0.1837, -0.0913, 0.0007, 0.0913, 0.1837, 0.2745]


def search_record(levels=LEVELS, rounds=6, step=1e-12):
    """Waveforms of a bisection like model_flash.sp's, with decisions that follow the delay law.

    Returns time, clock, outputs and the search's (period, comparator, input) entries.
    """
    lower = [(k - 3) * 0.097 - 0.064 for k in range(7)]
    upper = [(k - 3) * 0.097 + 0.064 for k in range(7)]
    sequence, tests = [], []
    for n in range(7 * rounds):
        round_, k = divmod(n, 7)
        if round_ % 2:
            k = 6 - k
        test = 0.5 * (lower[k] + upper[k])
        if test > levels[k]:
            upper[k] = test
        else:
            lower[k] = test
        sequence.append(k)
        tests.append(test)

    time = np.arange(0.0, (len(tests) + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.clip((phase - 0.0) / 50e-12, 0, 1) * SUPPLY * (phase < PERIOD / 2)
    clock += SUPPLY * np.clip((PERIOD / 2 + 50e-12 - phase) / 50e-12, 0, 1) * (phase >= PERIOD / 2)
    outputs = {k: np.zeros_like(time) for k in range(7)}
    state = {k: False for k in range(7)}
    edge_at = 25e-12  # clock crosses half the supply 25 ps after each period starts
    for n, value in enumerate(tests):
        start = n * PERIOD
        for k in range(7):
            high = value > levels[k]
            overdrive = max(abs(value - levels[k]), 1e-6)
            delay = (RISE if high else FALL) - TAU * math.log(overdrive / 1e-3)
            switch = start + edge_at + delay
            after = time >= switch
            inside = (time >= start) & (time < start + PERIOD)
            level = SUPPLY if high else 0.0
            if high != state[k]:
                outputs[k][inside & after] = level
                outputs[k][inside & ~after] = SUPPLY if state[k] else 0.0
            else:
                outputs[k][inside] = level
            state[k] = high
    return time, clock, outputs, [(n, k, value) for n, (k, value) in enumerate(zip(sequence, tests))]


def test_parse_reads_the_search(tmp_path):
    text = "threshold search of the flash\n" + "\n".join(
        f"decision {n} comparator {n % 7} input {0.01 * n:.4f} output 1.2" for n in range(14))
    found = comparator.parse(text)
    assert len(found) == 14
    assert found[9] == (9, 2, pytest.approx(0.09))


def test_parse_refuses_garbled_and_missing_lines():
    print("reading a garbled decision file")
    with pytest.raises(comparator.ComparatorError, match="garbled"):
        comparator.parse((CASES / "decisions_garbled.txt").read_text())
    with pytest.raises(comparator.ComparatorError, match="never tested"):
        comparator.parse("\n".join(f"decision {n} comparator 3 input 0 output 0" for n in range(7)))
    with pytest.raises(comparator.ComparatorError, match="numbered"):
        comparator.parse("\n".join(f"decision {n + (n > 3)} comparator {n} input 0 output 0" for n in range(7)))
    with pytest.raises(comparator.ComparatorError, match="no decision"):
        comparator.parse("ngspice stopped\n")


def test_thresholds_known_answer_within_two_millivolts():
    print("bisection record of a flash with known thresholds")
    time, clock, outputs, tested = search_record()
    found = comparator.decisions(time, clock, outputs, tested, SUPPLY)
    levels = comparator.thresholds(found)
    for measured, true in zip(levels, LEVELS):
        assert measured == pytest.approx(true, abs=1e-3)
    # the signs of the outer levels survive, so a swapped index would fail
    assert levels[0] < levels[3] < levels[6]


def test_first_period_gives_no_delay_and_transitions_do():
    time, clock, outputs, tested = search_record()
    found = comparator.decisions(time, clock, outputs, tested, SUPPLY)
    assert found[0][3] is None
    timed = [entry for entry in found[1:] if entry[3] is not None]
    assert timed, "no transition was timed"
    for k, value, high, delay in timed:
        overdrive = abs(value - LEVELS[k])
        expected = (RISE if high else FALL) - TAU * math.log(overdrive / 1e-3)
        assert delay == pytest.approx(expected, abs=3e-12)


def test_thresholds_refuse_inverted_or_wide_brackets():
    found = [(k, -1e-3 + (k - 3) * 0.097, False, None) for k in range(7)]
    found += [(k, 1e-3 + (k - 3) * 0.097, True, None) for k in range(7)]
    levels = comparator.thresholds(found)
    assert levels[6] == pytest.approx(0.291)
    inverted = found + [(2, -0.090, True, None), (2, -0.094, False, None)]
    inverted[2] = (2, -0.080, False, None)
    with pytest.raises(comparator.ComparatorError, match="decided high"):
        comparator.thresholds(inverted)
    wide = [entry for entry in found if entry[0] != 5] + [(5, 0.180, False, None), (5, 0.200, True, None)]
    with pytest.raises(comparator.ComparatorError, match="within"):
        comparator.thresholds(wide)
    with pytest.raises(comparator.ComparatorError, match="both sides"):
        comparator.thresholds([entry for entry in found if not (entry[0] == 4 and entry[2])])


@pytest.mark.parametrize("rise, fall", [(270e-12, 225e-12), (225e-12, 270e-12)])
def test_delay_law_takes_the_slower_edge_either_way(rise, fall):
    print(f"delays with rising edge {rise * 1e12:.0f} ps and falling {fall * 1e12:.0f} ps at 1 mV")
    levels = [0.0] * 7
    found = []
    for overdrive in (0.5e-3, 1e-3, 2e-3, 4e-3):
        for high, offset in ((True, rise), (False, fall)):
            value = overdrive if high else -overdrive
            found.append((3, value, high, offset - TAU * math.log(overdrive / 1e-3)))
    law = comparator.delay_law(found, levels, comparators=[3])
    assert law["delay"] == pytest.approx(max(rise, fall), abs=0.5e-12)
    assert law["tau"] == pytest.approx(TAU, rel=0.01)
    assert law["rise"] == pytest.approx(rise, abs=0.5e-12)


def test_delay_law_needs_both_edges_and_a_slope():
    levels = [0.0] * 7
    one_edge = [(3, od, True, RISE - TAU * math.log(od / 1e-3)) for od in (0.5e-3, 1e-3, 2e-3)]
    with pytest.raises(comparator.ComparatorError, match="falling"):
        comparator.delay_law(one_edge, levels, comparators=[3])
    flat = [(3, s * 1e-3, s > 0, 2e-10) for s in (1, -1, 1.1, -1.1, 1.2)]
    with pytest.raises(comparator.ComparatorError):
        comparator.delay_law(flat, levels, comparators=[3])
    rising_delay = [(3, s * od, s > 0, 2e-10 + TAU * math.log(od / 1e-3)) for od in (0.5e-3, 2e-3, 4e-3) for s in (1, -1)]
    with pytest.raises(comparator.ComparatorError, match="does not fall"):
        comparator.delay_law(rising_delay, levels, comparators=[3])


def test_undecided_output_fails():
    time, clock, outputs, tested = search_record(rounds=1)
    outputs[4][:] = SUPPLY / 2
    with pytest.raises(comparator.ComparatorError, match="undecided"):
        comparator.decisions(time, clock, outputs, tested, SUPPLY)
