"""The model for 31 comparators (log5): its transitions and linearity on the log law, and the parameter file's count."""

import subprocess
from pathlib import Path

import pytest

from boaflash import finder, law_log, record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL_TB = ROOT / "build" / "model" / "model_tb"
MODEL_TB_LOG = ROOT / "build" / "model" / "log5" / "model_tb"
LINEARITY_TB_LOG = ROOT / "build" / "model" / "log5" / "linearity_tb"
IDEAL = CASES / "model_params_log5_ideal.txt"
PER_CODE = 64

# Trim codes for the ideal file's offsets of k + 0.5 mV: 15.5 - offset
IDEAL_TRIMS = [15, 16, 12, 20, 8, 24, 4, 28, 0, 31, 13, 17, 10, 22, 6,
               18, 14, 19, 11, 21, 9, 23, 7, 25, 5, 26, 3, 27, 2, 29, 1]


@pytest.fixture(scope="module")
def model_tb():
    subprocess.run(["make", "-s", "model-tb", "model-tb-log"], cwd=ROOT, check=True)
    return MODEL_TB_LOG


@pytest.fixture(scope="module")
def linearity_tb():
    subprocess.run(["make", "-s", "linearity-tb-log"], cwd=ROOT, check=True)
    return LINEARITY_TB_LOG


def run(tb, params, out):
    """Exit status and the output file's lines as {(key, index): value}, with cal_cycles."""
    result = subprocess.run([str(tb), "+verilator+quiet", f"+params={params}", f"+out={out}"], cwd=ROOT,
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


def edited(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_ideal_file_gives_the_log_law(model_tb, tmp_path):
    status, found = run(model_tb, IDEAL, tmp_path / "out.txt")
    assert status == 0
    for n in law_log.TRANSITIONS:
        assert abs(found[("transition", n)] - law_log.transition_v(n)) < 1e-4 * law_log.local_step_v(n), n
        assert found[("trim", n)] == IDEAL_TRIMS[n - 1]
    assert found["cal_cycles"] == 11


def test_known_shifts(model_tb, tmp_path):
    # Comparator 1 trims 0.3 mV high and tap 8 is 1 % high; the TIA's own gain and offset
    # move nothing at the ladder input.
    status, found = run(model_tb, CASES / "model_params_log5_shifted.txt", tmp_path / "out.txt")
    assert status == 0
    expected = {n: law_log.transition_v(n) for n in law_log.TRANSITIONS}
    expected[1] = (0.09 + 0.3e-3) / law_log.tap_fraction(1)
    expected[8] = law_log.transition_v(8) / 1.01
    for n in law_log.TRANSITIONS:
        assert abs(found[("transition", n)] - expected[n]) < 1e-4 * law_log.local_step_v(n), n
    assert found[("trim", 1)] == 15


@pytest.mark.parametrize("tb, params", [
    (MODEL_TB, IDEAL),
    (MODEL_TB_LOG, CASES / "model_params_ideal.txt"),
], ids=["15 reading a 31 file", "31 reading a 15 file"])
def test_count_mismatch_fails_and_writes_nothing(model_tb, tmp_path, tb, params):
    out = tmp_path / "out.txt"
    out.write_text("transition 1 0.096\n")
    status, found = run(tb, params, out)
    assert status != 0
    assert found == {}


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("ratio_31 ")],
    lambda lines: [line for line in lines if not line.startswith("comparators ")],
    lambda lines: [line.replace("comparators 31", "comparators 15") for line in lines],
    lambda lines: lines + ["ratio_32 0.05"],
], ids=["missing ratio_31", "missing count", "count 15", "unknown key"])
def test_bad_file_fails(model_tb, tmp_path, edit):
    out = tmp_path / "out.txt"
    status, found = run(model_tb, edited(tmp_path, IDEAL, edit), out)
    assert status != 0
    assert found == {}


def test_linearity_follows_the_log_law(linearity_tb, tmp_path):
    out = tmp_path / "record.csv"
    result = subprocess.run([str(linearity_tb), "+verilator+quiet", f"+params={IDEAL}", f"+out={out}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    kept = record.read(out, top=31)
    # half a code past transition 31, where an offset moves it as far as any other
    assert len(kept.vin) == 31 * PER_CODE + PER_CODE // 2
    assert kept.vin[-1] > law_log.position_v(31 + 0.49)
    assert finder.code_error_max(kept, law=law_log) == 0
    for transition in finder.transitions(kept, law=law_log):
        n = transition.n
        # within 1/64 code of the law, plus the half bracket of the samples either side
        half = (law_log.position_v(n + 0.5 / PER_CODE) - law_log.position_v(n - 0.5 / PER_CODE)) / 2
        bound = (law_log.position_v(n + 1 / PER_CODE) - law_log.position_v(n) + half) / law_log.local_step_v(n)
        assert half / law_log.local_step_v(n) * 0.999 <= transition.error_steps <= bound, n


def test_linearity_moves_with_the_shifts(linearity_tb, tmp_path):
    found = {}
    for name in ("ideal", "shifted"):
        out = tmp_path / f"{name}.csv"
        subprocess.run([str(linearity_tb), "+verilator+quiet", f"+params={CASES / f'model_params_log5_{name}.txt'}",
                        f"+out={out}"], cwd=ROOT, check=True, capture_output=True)
        found[name] = [t.offset_steps for t in finder.transitions(record.read(out, top=31), law=law_log)]
    # tap 8 1 % high pulls transition 8 down by ln(1.01)/ln(r) = 0.11 code
    assert found["shifted"][7] - found["ideal"][7] == pytest.approx(-0.11, abs=0.02)
    assert found["shifted"][10] == pytest.approx(found["ideal"][10], abs=1e-3)


def test_a_31_code_record_needs_its_top(tmp_path):
    path = tmp_path / "record.csv"
    record.write(path, [0.1, 1.5], [0, 31])
    assert list(record.read(path, top=31).code) == [0, 31]
    with pytest.raises(record.RecordError, match="out of range"):
        record.read(path)
