"""The model's transitions under the logic (model/model_tb.sv) on known parameter files."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL_TB = ROOT / "build" / "model" / "model_tb"

# Trim codes for the ideal file's offsets of k + 0.5 mV: 15.5 - offset
IDEAL_TRIMS = [15, 16, 12, 20, 8, 24, 4, 28, 0, 31, 13, 17, 10, 22, 6]


def law(n):
    return 1.44 / (16 - n)


def local_step(n):
    return law(15) - law(14) if n == 15 else law(n + 1) - law(n)


@pytest.fixture(scope="module")
def model_tb():
    subprocess.run(["make", "-s", "model-tb"], cwd=ROOT, check=True)
    return MODEL_TB


def run(model_tb, params, out):
    """Exit status and the output file's lines as (key, index, value) tuples."""
    result = subprocess.run([str(model_tb), f"+params={params}", f"+out={out}"], cwd=ROOT,
                            capture_output=True, text=True)
    found = {}
    if out.exists():
        for line in out.read_text().splitlines():
            words = line.split()
            if words[0] == "cal_cycles":
                found["cal_cycles"] = int(words[1])
            else:
                found[(words[0], int(words[1]))] = float(words[2])
    return result.returncode, found


def edited(tmp_path, edit):
    """The ideal file with one edit applied to its lines."""
    lines = (CASES / "model_params_ideal.txt").read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_ideal_file_gives_the_law(model_tb, tmp_path):
    status, found = run(model_tb, CASES / "model_params_ideal.txt", tmp_path / "out.txt")
    assert status == 0
    for n in range(1, 16):
        assert abs(found[("transition", n)] - law(n)) < 1e-4 * local_step(n)
        assert found[("trim", n)] == IDEAL_TRIMS[n - 1]
    assert found["cal_cycles"] == 11


def test_known_shifts(model_tb, tmp_path):
    # Comparator 1 trims 0.3 mV high and tap 8 is 1 % high; the TIA's own gain and offset
    # move nothing at the ladder input.
    status, found = run(model_tb, CASES / "model_params_shifted.txt", tmp_path / "out.txt")
    assert status == 0
    expected = {n: law(n) for n in range(1, 16)}
    expected[1] = (0.09 + 0.3e-3) * 16 / 15
    expected[8] = 0.09 / 0.505
    for n in range(1, 16):
        assert abs(found[("transition", n)] - expected[n]) < 1e-4 * local_step(n), n
    assert found[("trim", 1)] == 15


def test_comments_and_blank_lines_are_skipped(model_tb, tmp_path):
    path = edited(tmp_path, lambda lines: ["", "  # reference"] + [
        "vref 0.09# V" if line == "vref 0.09" else line for line in lines])
    status, found = run(model_tb, path, tmp_path / "out.txt")
    assert status == 0
    assert abs(found[("transition", 1)] - law(1)) < 1e-4 * local_step(1)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("step_7_2 ")],
    lambda lines: lines[:60],
    lambda lines: [line.replace("ratio_3 0.8125", "ratio_3 0.81.25") for line in lines],
    lambda lines: [line.replace("half_4 0.0005", "half_4 0.0005 0.0005") for line in lines],
    lambda lines: lines + ["ratio_16 0.0"],
    lambda lines: lines + ["vref 0.09"],
], ids=["missing key", "truncated", "garbled number", "extra word", "unknown key", "repeated key"])
def test_bad_file_fails_and_writes_nothing(model_tb, tmp_path, edit):
    out = tmp_path / "out.txt"
    out.write_text("transition 1 0.096\n")
    status, found = run(model_tb, edited(tmp_path, edit), out)
    assert status != 0
    assert found == {}


def test_missing_file_fails(model_tb, tmp_path):
    status, found = run(model_tb, tmp_path / "absent.txt", tmp_path / "out.txt")
    assert status != 0
    assert found == {}


def test_unbracketed_transition_fails(model_tb, tmp_path):
    # 50 mV above the reference is beyond the trim range, so transition 1 lies above transition 2
    path = edited(tmp_path, lambda lines: [
        "vos_1 0.05" if line.startswith("vos_1 ") else line for line in lines])
    status, found = run(model_tb, path, tmp_path / "out.txt")
    assert status != 0
    assert found == {}
