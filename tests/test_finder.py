"""Transition finder and record reader on records with known answers."""

from pathlib import Path

import numpy as np
import pytest

from boaflash import finder, record

CASES = Path(__file__).parent / "cases"


def volts(x):
    return 1.44 / (16 - x)


def step(n):
    n = min(n, 14)
    return volts(n + 1) - volts(n)


def found(name):
    return {t.n: t for t in finder.transitions(record.read(CASES / name))}


def clean_error(n):
    """Error that a law-exact ramp must give: half the bracket plus the midpoint's curvature offset."""
    below, above = volts(n - 1 / 16), volts(n + 1 / 16)
    return (abs((below + above) / 2 - volts(n)) + (above - below) / 2) / step(n)


def test_law_ramp_gives_half_bracket():
    transitions = found("law_ramp.csv")
    assert sorted(transitions) == list(range(1, 16))
    for n, transition in transitions.items():
        assert transition.error_steps == pytest.approx(clean_error(n), rel=1e-6)
    assert transitions[1].error_steps == pytest.approx(0.05858, abs=2e-5)
    assert finder.code_error_max(record.read(CASES / "law_ramp.csv")) == 0


def test_descending_ramp_gives_the_same_transitions():
    up, down = found("law_ramp.csv"), found("descending_law_ramp.csv")
    for n in up:
        assert down[n].error_steps == pytest.approx(up[n].error_steps, rel=1e-9)


@pytest.mark.parametrize("name, sign", [("shift_up_3_tenths_at_5.csv", 1), ("shift_down_3_tenths_at_5.csv", -1)])
def test_shift_has_its_size_and_sign(name, sign):
    transition = found(name)[5]
    assert sign * transition.offset_steps == pytest.approx(0.3, abs=0.08)
    assert 0.3 <= transition.error_steps <= 0.3 + 2 * transition.half_bracket_v / step(5)
    others = [t.error_steps for n, t in found(name).items() if n != 5]
    assert max(others) < 0.15


def test_small_shift_does_not_read_zero():
    transition = found("shift_5_hundredths_at_4.csv")[4]
    assert transition.error_steps >= 0.05


def test_shift_over_half_step_reads_over_half_step():
    transitions = found("shift_52_hundredths_at_1.csv")
    assert transitions[1].error_steps > 0.5
    assert finder.worst_error_steps(transitions.values()) > 0.5


@pytest.mark.parametrize("name, worst_n", [("unequal_2_then_9.csv", 9), ("unequal_9_then_2.csv", 2)])
def test_worst_is_the_larger_in_either_order(name, worst_n):
    transitions = found(name)
    worst = finder.worst_error_steps(transitions.values())
    assert worst == transitions[worst_n].error_steps
    assert worst == pytest.approx(0.4, abs=0.1)


def test_swapped_codes_widen_the_bracket():
    kept = record.read(CASES / "swapped_across_3.csv")
    assert finder.code_error_max(kept) == 1
    transition = {t.n: t for t in finder.transitions(kept)}[3]
    assert transition.below_v > transition.above_v
    assert transition.error_steps > 2 * clean_error(3)


def test_ramp_short_of_a_transition_fails():
    with pytest.raises(finder.FinderError, match="transition 15"):
        finder.transitions(record.read(CASES / "short_of_15.csv"))


def test_missing_side_fails():
    stuck = record.Record(np.array([volts(x) for x in (0.5, 1.5, 14.5, 15.5)]), np.array([0, 1, 14, 14]))
    with pytest.raises(finder.FinderError, match="transition 15 has no sample at or above"):
        finder.transitions(stuck)


@pytest.mark.parametrize("name, words", [("truncated_mid_line.csv", "truncated"), ("truncated_at_line.csv", "truncated, 100 of 121"),
                                         ("garbled_line.csv", "line 44 is garbled")])
def test_damaged_record_fails_clearly(name, words):
    with pytest.raises(record.RecordError, match=words):
        record.read(CASES / name)
