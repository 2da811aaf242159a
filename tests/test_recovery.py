"""Recovery post script on runs with known decisions."""

import numpy as np
import pytest

from boaflash import finder, recovery, wave

VDD = 1.8
PERIOD = 1e-6

# levels typed from the law 1.44 V / (16 - n): transition, then a quarter of its local step
PLANNED = [0.0, 0.096 + 0.25 * (1.44 / 14 - 0.096), 1.7, 0.096 - 0.25 * (1.44 / 14 - 0.096),
           0.0, 0.18 + 0.25 * (1.44 / 7 - 0.18), 1.7, 0.18 - 0.25 * (1.44 / 7 - 0.18),
           0.0, 1.44 + 0.25 * 0.72, 1.7, 1.44 - 0.25 * 0.72]
EDGES = [1.44 / (16 - m) for m in range(1, 16)]


def waves(levels=PLANNED, decision_delay=5e-9, flips=()):
    """Ideal comparators: comparator m reads 1 when the level is at or above its edge, decision_delay after
    the sample's falling edge. flips lists (sample, comparator) decisions to invert."""
    times = recovery.FIRST_SAMPLE + PERIOD * np.arange(len(levels))
    high = np.array([[level >= edge for edge in EDGES] for level in levels])
    for k, m in flips:
        high[k, m - 1] = not high[k, m - 1]
    changes = times + decision_delay
    time = np.unique(np.concatenate(([0.0], times, changes, changes - 1e-9, times + 0.9 * PERIOD,
                                     times + 100e-9, times + 120e-9, [times[-1] + 1.5 * PERIOD])))
    held = np.searchsorted(times + 110e-9, time, side="right")
    run = {"time": time, "in": np.asarray(levels)[np.clip(held, 0, len(levels) - 1)],
           "cal_done": np.full(len(time), VDD)}
    index = np.searchsorted(changes, time, side="right") - 1
    for m in range(1, 16):
        run[f"out{m}"] = np.where(index >= 0, high[np.clip(index, 0, None), m - 1], False) * VDD
    return run


def errors(run):
    vin, high = recovery.decisions(run, VDD)
    recovery.check_levels(vin, VDD)
    return recovery.wrong_decisions(high, VDD)


def test_plan_takes_each_transition_from_both_sides():
    plan = recovery.plan(VDD)
    assert [level for _, _, _, level in plan] == pytest.approx(PLANNED, abs=1e-12)
    assert [test for _, _, test, _ in plan] == [False, True] * 6
    assert [n for n, _, _, _ in plan] == [1] * 4 + [8] * 4 + [15] * 4
    assert recovery.plan(1.7)[2][3] == pytest.approx(1.6)


def test_ideal_comparators_make_no_error():
    assert errors(waves()) == [0] * 6


def test_memory_of_either_overdrive_is_counted():
    # comparator 1 still high after the top, comparator 8 still low after 0 V
    assert errors(waves(flips=[(3, 1)])) == [0, 1, 0, 0, 0, 0]
    assert errors(waves(flips=[(5, 8)])) == [0, 0, 1, 0, 0, 0]
    assert errors(waves(flips=[(3, 1), (5, 8), (11, 15), (9, 2)])) == [0, 1, 1, 0, 1, 1]


def test_errors_at_the_overdrive_samples_are_not_counted():
    assert errors(waves(flips=[(0, 1), (2, 15)])) == [0] * 6


def test_decisions_of_the_sample_before_are_caught():
    assert sum(errors(waves(decision_delay=PERIOD + 5e-9))) > 6


def test_level_off_the_plan_fails():
    levels = list(PLANNED)
    levels[1] = 0.096 - 0.25 * (1.44 / 14 - 0.096)
    with pytest.raises(finder.FinderError, match="sample 1 is at 94.286 mV"):
        errors(waves(levels))


def test_unfinished_calibration_fails():
    run = waves()
    run["cal_done"] = np.zeros(len(run["time"]))
    with pytest.raises(finder.FinderError, match="calibration"):
        errors(run)


def test_missing_comparator_fails():
    run = waves()
    del run["out9"]
    with pytest.raises(wave.WaveError, match="no vector out9"):
        errors(run)


def write_waves(path, run):
    names = ["time", "in", "cal_done"] + [f"out{m}" for m in range(1, 16)]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([run[name] for name in names]), header=header, comments="")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    recovery.main()
    return capsys.readouterr().out


def test_post_prints_the_count(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / recovery.WAVES, waves(flips=[(7, 7), (7, 8)]))
    out = run_post(tmp_path, monkeypatch, capsys)
    assert out.endswith("recovery_errors = 2\n")
    assert "  7   8   high   173.571    7  111111010000000      2\n" in out


def test_post_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / recovery.WAVES, waves())
    path = tmp_path / recovery.WAVES
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SystemExit, match="can't be read"):
        run_post(tmp_path, monkeypatch, capsys)
