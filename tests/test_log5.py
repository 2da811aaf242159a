"""The log law, the log5 bench's walk and its post script on known records and waveforms."""

import math

import numpy as np
import pytest

from boaflash import finder, law_log, log5, record, staircase, wave


def test_law_ends_and_steps():
    assert law_log.transition_v(1) == pytest.approx(0.096)
    assert law_log.transition_v(31) == pytest.approx(1.44)
    assert law_log.tap_fraction(1) == pytest.approx(0.9375)
    assert law_log.tap_fraction(31) == pytest.approx(0.0625)
    assert law_log.R == pytest.approx(1.0945, abs=1e-4)
    # every code spans the same factor; the top transition takes code 30's width
    assert law_log.local_step_v(1) == pytest.approx(0.096 * (law_log.R - 1))
    assert law_log.local_step_v(31) == law_log.local_step_v(30)
    assert law_log.local_step_v(31) == pytest.approx(0.1243, abs=1e-4)


def test_law_code_counts_transitions_at_or_below():
    v = law_log.transition_v(np.array([1, 16, 31]))
    assert list(law_log.law_code(v)) == [1, 16, 31]
    assert list(law_log.law_code(v * 0.999)) == [0, 15, 30]
    assert law_log.law_code(2.0) == 31


def test_short_walk_meets_every_transition_from_both_sides():
    walk = log5.short_walk()
    levels = walk.levels
    assert walk.transitions == (1, 8, 16, 24, 31)
    assert len(levels) == 25
    assert np.all(np.diff(levels[:15]) > 0)
    assert np.all(np.diff(levels[15:]) < 0)
    for n in walk.transitions:
        steps = np.sort((levels - law_log.transition_v(n)) / law_log.local_step_v(n))
        near = steps[np.abs(steps) < 1]
        assert list(np.round(near, 6)) == [-0.3, -0.15, 0.0, 0.15, 0.3]


def test_full_walk_takes_four_samples_a_code():
    walk = log5.full_walk()
    assert walk.transitions == tuple(range(1, 32))
    assert len(walk.levels) == 31 * 4 + 1
    assert np.all(np.diff(walk.levels) > 0)
    codes = law_log.law_code(walk.levels)
    assert list(np.bincount(codes)) == [4] * 31 + [1]
    # the first sample an eighth of code 0 above its bottom, one code below transition 1
    assert walk.levels[0] == pytest.approx(0.096 * law_log.R ** (-1 + 1 / 8))


@pytest.mark.parametrize("walk", [log5.short_walk(), log5.full_walk()])
def test_include_has_one_level_a_sample(walk):
    text = log5.include_text(walk)
    assert f"nsamples={len(walk.levels)}" in text
    assert text.count("stair*iph(") == 2 * len(walk.levels) - 1


def law_record(shift_steps=None):
    """The walk's samples with codes by the law, transition n moved by shift_steps[n] local steps."""
    shift_steps = shift_steps or {}
    vin = log5.short_walk().levels
    code = law_log.law_code(vin)
    for n, shift in shift_steps.items():
        edge = law_log.transition_v(n) + shift * law_log.local_step_v(n)
        code = np.where((vin >= law_log.transition_v(n)) & (vin < edge), code - 1, code)
        code = np.where((vin < law_log.transition_v(n)) & (vin >= edge), code + 1, code)
    return record.Record(vin, code)


def test_finder_on_the_law_reads_the_bracket():
    found = finder.transitions(law_record(), law_log, log5.short_walk().transitions)
    assert [t.n for t in found] == [1, 8, 16, 24, 31]
    # a transition on the law lies on a sample: the bracket (-0.15, 0] reads 0.15 step
    assert finder.worst_error_steps(found) == pytest.approx(0.15, abs=1e-9)
    assert finder.code_error_max(law_record(), law_log) == 0


@pytest.mark.parametrize("shifts, worst", [({16: 0.2, 24: -0.1}, 0.3), ({24: -0.1, 16: 0.2}, 0.3),
                                           ({8: -0.25}, 0.3), ({31: 0.05}, 0.15)])
def test_finder_bounds_a_moved_transition_in_either_order(shifts, worst):
    found = finder.transitions(law_record(shifts), law_log, log5.short_walk().transitions)
    assert finder.worst_error_steps(found) == pytest.approx(worst, abs=1e-9)


def test_transition_beyond_the_walk_reads_over_the_row():
    """Past the walk's last sample the bracket reaches the next transition's samples."""
    found = finder.transitions(law_record({16: 0.35}), law_log, log5.short_walk().transitions)
    assert finder.worst_error_steps(found) > 0.5


def test_end_transition_beyond_the_walk_fails():
    with pytest.raises(finder.FinderError):
        finder.transitions(law_record({31: 0.35}), law_log, log5.short_walk().transitions)


def test_settle_of_an_exponential():
    """1 V settling with 1 us from 10 us stays within 0.1 mV after ln(1e4) us."""
    time = np.linspace(0, 60e-6, 60001)
    line = 1.0 - np.exp(-np.clip(time - 10e-6, 0, None) / 1e-6)
    assert log5.settle_us(time, line, 50e-6, start=10e-6) == pytest.approx(math.log(1e4), abs=2e-3)
    # twice the time constant, twice the time
    line = 1.0 - np.exp(-np.clip(time - 10e-6, 0, None) / 2e-6)
    assert log5.settle_us(time, line, 50e-6, start=10e-6) == pytest.approx(2 * math.log(1e4), abs=2e-3)


def test_settle_of_a_ramp_is_its_last_tenth_of_a_millivolt():
    """A ramp of 1 mV/us comes within 0.1 mV of its value at 50 us only at 49.9 us."""
    time = np.linspace(0, 60e-6, 6001)
    line = 1e3 * time
    assert log5.settle_us(time, line, 50e-6, start=10e-6) == pytest.approx(39.9, abs=1e-6)


def test_settle_outside_the_run_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(wave.WaveError):
        log5.settle_us(time, np.ones_like(time), 50e-6, start=10e-6)


def test_post_fails_without_its_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="log5 post"):
        log5.main([])


def test_full_detector_fails_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER not set"):
        log5.main(["--full"])


def test_post_fails_on_a_garbled_waveform_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / log5.WAVES).write_text("time v(tia_out)\n0 0.1\nnot numbers\n")
    with pytest.raises(SystemExit, match="log5 post"):
        log5.main([])


def test_sample_times_follow_the_detector_timing():
    times = log5.sample_times(log5.short_walk())
    assert times[0] == staircase.FIRST_SAMPLE
    assert np.allclose(np.diff(times), staircase.PERIOD)
