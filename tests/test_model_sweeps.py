"""The model sweeps: transitions of a 64-samples-a-code record, the linearity bench, and the tables."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from boaflash import finder, model_sweeps, record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TB = ROOT / "build" / "model" / "linearity_tb"
PER_CODE = 64


def volts(x):
    return 1.44 / (16 - x)


def local_step(n):
    return volts(15) - volts(14) if n == 15 else volts(n + 1) - volts(n)


@pytest.fixture(scope="module")
def tb():
    subprocess.run(["make", "-s", "linearity-tb"], cwd=ROOT, check=True)
    return TB


def test_law_record_reads_only_its_half_bracket():
    found = model_sweeps.transitions(CASES / "sweep_law.csv")
    assert found.code_error == 0
    assert np.all(np.abs(found.offsets) < 1e-3)
    assert np.all(found.errors < 0.02)


def test_planted_shifts_read_at_least_their_size_with_their_sign():
    up = model_sweeps.transitions(CASES / "sweep_up_1_tenth_at_7.csv")
    assert up.errors[6] >= 0.1 and up.errors.argmax() == 6
    assert 0.09 < up.offsets[6] < 0.11
    down = model_sweeps.transitions(CASES / "sweep_down_1_tenth_at_12.csv")
    assert down.errors[11] >= 0.1 and down.errors.argmax() == 11
    assert -0.11 < down.offsets[11] < -0.09


@pytest.mark.parametrize("name, worst", [("sweep_unequal_3_then_11.csv", 3), ("sweep_unequal_11_then_3.csv", 11)])
def test_worst_transition_in_either_order(name, worst):
    found = model_sweeps.transitions(CASES / name)
    assert found.errors.argmax() + 1 == worst
    assert 0.3 <= found.errors.max() < 0.32
    assert 0.15 <= np.sort(found.errors)[-2] < 0.17


@pytest.mark.parametrize("name", ["sweep_garbled.csv", "sweep_truncated.csv", "no_such_record.csv"])
def test_bad_record_fails(name):
    with pytest.raises((record.RecordError, model_sweeps.SweepError)):
        model_sweeps.transitions(CASES / name)


def test_ideal_parameters_follow_the_law(tb, tmp_path):
    found = model_sweeps.linearity(tb, CASES / "model_params_ideal.txt", tmp_path / "record.csv")
    assert found.code_error == 0
    for n in range(1, 16):
        # within 1/64 code of the law, plus the half bracket of the samples either side
        half = (volts(n + 0.5 / PER_CODE) - volts(n - 0.5 / PER_CODE)) / 2
        bound = (volts(n + 1 / PER_CODE) - volts(n) + half) / local_step(n)
        assert found.errors[n - 1] <= bound
        assert found.errors[n - 1] >= half / local_step(n) * 0.999


def test_shifted_parameters_move_the_transitions(tb, tmp_path):
    ideal = model_sweeps.linearity(tb, CASES / "model_params_ideal.txt", tmp_path / "ideal.csv")
    shifted = model_sweeps.linearity(tb, CASES / "model_params_shifted.txt", tmp_path / "shifted.csv")
    assert not np.allclose(ideal.offsets, shifted.offsets)


def test_garbled_parameters_fail(tb, tmp_path):
    lines = (CASES / "model_params_ideal.txt").read_text().replace("tia_rt 144000", "tia_rt 14400O")
    params = tmp_path / "params.txt"
    params.write_text(lines)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity(tb, params, tmp_path / "record.csv")
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity(tb, tmp_path / "missing.txt", tmp_path / "record2.csv")


def fake_run(out, runs):
    """A signoff run folder with the ideal parameters under each (folder, corner, seed)."""
    text = (CASES / "model_params_ideal.txt").read_text().split("\n", 2)[2]
    for folder, corner, seed in runs:
        path = out / "spec" / "model_blocks" / folder
        path.mkdir(parents=True)
        (path / "model_params.txt").write_text(f"# boaflash model parameters at {corner} (tt, 1.8 V, 27 C), "
                                               f"mismatch seed {seed}\n{text}")


def draw(corner, seed, worst_n, worst):
    errors = np.full(15, 0.05)
    errors[worst_n - 1] = worst
    found = model_sweeps.Draw(corner, seed, Path("."), trim_range_mv=14.0)
    found.linearity = model_sweeps.Linearity(errors, errors, 0)
    return found


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_summary_picks_the_worst_draw_in_either_order(order):
    draws = [draw("tt", "none", 1, 0.1), draw("tt", "1", 4, order[0]), draw("tt", "2", 9, order[1])]
    row = model_sweeps.summary(draws)[0]
    assert row["draws"] == 2
    assert row["worst"] == 0.6 and row["worst_seed"] == ("2" if order[1] > order[0] else "1")
    assert row["mean"] == pytest.approx(0.4)
    assert row["per_n"][3] == order[0] and row["per_n"][8] == order[1]
    assert [(seed, n) for seed, n, _ in row["misses"]] == [(row["worst_seed"], 4 if order[0] > 0.5 else 9)]
    assert row["draws_over"] == 1


def test_tables_on_a_run(tb, tmp_path):
    fake_run(tmp_path, [("tt", "tt", "none"), ("tt_sample_1", "tt", "1"), ("tt_sample_2", "tt", "2")])
    assert model_sweeps.sweep_tables(tmp_path, ["tt"], 2, tb)
    text = (tmp_path / "tables.txt").read_text()
    assert "\ntt " in text and "none\n" in text


def test_missing_or_broken_draw_fails_the_tables(tb, tmp_path):
    fake_run(tmp_path, [("tt", "tt", "none"), ("tt_sample_1", "tt", "1")])
    assert not model_sweeps.sweep_tables(tmp_path, ["tt"], 2, tb)
    assert "tt seed 2: no run" in (tmp_path / "tables.txt").read_text()
    broken = tmp_path / "spec" / "model_blocks" / "tt_sample_1" / "model_params.txt"
    broken.write_text(broken.read_text().replace("vref 0.09", "vref"))
    fake_run(tmp_path, [("tt_sample_2", "tt", "2")])
    assert not model_sweeps.sweep_tables(tmp_path, ["tt"], 2, tb)
    assert "tt seed 1: " in (tmp_path / "tables.txt").read_text()


def test_no_runs_fail(tmp_path):
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.sweep_tables(tmp_path, ["tt"], 2, TB)
