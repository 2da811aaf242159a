"""The LED loop on the model (model/led_loop_tb.sv) with known parameter files."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LED_TB = ROOT / "build" / "model" / "led_loop_tb"


@pytest.fixture(scope="module")
def led_tb():
    subprocess.run(["make", "-s", "led-loop-tb"], cwd=ROOT, check=True)
    return LED_TB


def run(led_tb, params, folder):
    result = subprocess.run([str(led_tb), "+verilator+quiet", f"+params={params}", f"+out={folder / 'out.txt'}",
                             f"+trace={folder / 'trace.csv'}"], cwd=ROOT, capture_output=True, text=True)
    figures, starts = {}, []
    for line in (folder / "out.txt").read_text().splitlines():
        words = line.split()
        if words[0] == "start":
            starts.append((float(words[1]), int(words[4])))
        else:
            figures[words[0]] = int(words[1])
    return result.returncode, figures, starts


def test_ideal_detector_takes_one_pulse_from_every_start(led_tb, tmp_path):
    status, figures, starts = run(led_tb, CASES / "model_params_ideal.txt", tmp_path)
    assert status == 0
    assert figures["led_pulses_max"] == 1
    assert figures["led_train_miss_codes"] == 0
    # starts span the range at 144 kOhm, 0.67 to 10 uA, and those already on target take none
    currents = [current for current, _ in starts]
    assert len(starts) == 97 and 0.66 < min(currents) < 0.7 and 9.0 < max(currents) < 10.0
    assert {pulses for _, pulses in starts} == {0, 1}


def test_missing_parameters_fail(led_tb, tmp_path):
    result = subprocess.run([str(led_tb), "+verilator+quiet", f"+params={tmp_path / 'none.txt'}",
                             f"+out={tmp_path / 'out.txt'}", f"+trace={tmp_path / 'trace.csv'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
