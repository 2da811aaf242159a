"""The LED loop on the model (model/led_loop_tb.sv) with known parameter files."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LED_TB = ROOT / "build" / "model" / "led_loop_tb"
LED_TB_LOG = ROOT / "build" / "model" / "log5" / "led_loop_tb"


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
    assert figures["led_start_miss_codes"] <= 1
    # starts span the range at 144 kOhm, 0.67 to 10 uA, and those already on target take none
    in_range, out_of_range = starts[:97], starts[97:]
    currents = [current for current, _ in in_range]
    assert 0.66 < min(currents) < 0.7 and 9.0 < max(currents) < 10.0
    assert {pulses for _, pulses in in_range} == {0, 1}
    # out of range: the TIA clipped at 40 and 200 uA, and 0.2 uA with the DAC at its lowest setting
    assert [current for current, _ in out_of_range] == [40, 200, 0.2]
    assert [pulses for _, pulses in out_of_range] == [3, 3, 2]
    assert figures["led_range_pulses_max"] == 3


def edited(tmp_path, name, value, case="ideal"):
    lines = (CASES / f"model_params_{case}.txt").read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(f"{name} {value}" if line.startswith(name + " ") else line for line in lines) + "\n")
    return path


def test_a_tia_ten_times_slower_fails_the_loop(led_tb, tmp_path):
    # With the LED dark between pulses the TIA has 1.4 us before each decision, so a time
    # constant of 1.44 us reads every pulse at 62 % of its level. In range the loop settles about
    # a code high and still lands within one code; from a clipped start it takes six pulses.
    status, figures, starts = run(led_tb, edited(tmp_path, "tia_tau", "1.44e-06"), tmp_path)
    assert status == 0
    assert figures["led_range_pulses_max"] > 4
    assert [pulses for _, pulses in starts[97:]] == [4, 6, 2]


def test_missing_parameters_fail(led_tb, tmp_path):
    result = subprocess.run([str(led_tb), "+verilator+quiet", f"+params={tmp_path / 'none.txt'}",
                             f"+out={tmp_path / 'out.txt'}", f"+trace={tmp_path / 'trace.csv'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# The log5 loop: 31 comparators, target code 24, the DAC stepped by 24 - code in factors of r

@pytest.fixture(scope="module")
def led_tb_log():
    subprocess.run(["make", "-s", "led-loop-tb-log"], cwd=ROOT, check=True)
    return LED_TB_LOG


def test_log_loop_takes_one_correction_in_range(led_tb_log, tmp_path):
    status, figures, starts = run(led_tb_log, CASES / "model_params_log5_ideal.txt", tmp_path)
    assert status == 0
    assert figures["led_pulses_max"] == 1
    assert figures["led_start_miss_codes"] == 1
    assert figures["led_train_miss_codes"] == 0
    assert figures["led_motion_step_pulses"] == 1
    # starts span the range at 144 kOhm, 0.67 to 10 uA, at equal parts in log I
    in_range, out_of_range = starts[:97], starts[97:]
    currents = [current for current, _ in in_range]
    assert 0.66 < min(currents) < 0.7 and 9.5 < max(currents) < 10.0
    assert {pulses for _, pulses in in_range} == {0, 1}
    # a clipped code 31 steps the DAC down by 7, a factor 0.53: 200 uA takes five pulses to come
    # into range and one correction; 0.2 uA at index 0 comes into range in one
    assert [current for current, _ in out_of_range] == [40, 200, 0.2]
    assert [pulses for _, pulses in out_of_range] == [3, 6, 2]
    assert figures["led_range_pulses_max"] == 6


def test_a_tia_ten_times_slower_fails_the_log_loop(led_tb_log, tmp_path):
    # The TIA reads each pulse at about 62 % of its level, about five codes low in the log law, so
    # the loop drives the photocurrent codes above target: 40 of the 97 starts in range never come
    # within one code, and the 200 uA start takes seven pulses against its five and one.
    status, figures, starts = run(led_tb_log, edited(tmp_path, "tia_tau", "1.44e-06", "log5_ideal"), tmp_path)
    assert status == 0
    assert figures["led_range_pulses_max"] > 6
    assert figures["led_pulses_max"] > 1
    assert figures["led_start_miss_codes"] > 1
    assert figures["led_train_miss_codes"] > 1
    assert sum(pulses == 32 for _, pulses in starts[:97]) == 40
    assert [pulses for _, pulses in starts[97:]] == [4, 7, 5]


def test_log_loop_refuses_a_15_comparator_file(led_tb_log, tmp_path):
    status = subprocess.run([str(led_tb_log), "+verilator+quiet", f"+params={CASES / 'model_params_ideal.txt'}",
                             f"+out={tmp_path / 'out.txt'}", f"+trace={tmp_path / 'trace.csv'}"],
                            cwd=ROOT, capture_output=True, text=True).returncode
    assert status != 0
    assert (tmp_path / "out.txt").read_text() == ""
