"""The model bench's parameters, its sample windows and its agreement figure, on cases with known answers."""

from pathlib import Path

import numpy as np
import pytest

from boaflash import finder, model_bench, model_params

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def law(n):
    return 1.44 / (16 - np.asarray(n, dtype=float))


def step(n):
    n = min(n, 14)
    return law(n + 1) - law(n)


def values():
    found = {"vref": 0.09, "tia_rt": 144e3, "tia_voff": 1e-3, "tia_vmin": 4e-3, "tia_vmax": 1.7,
             "tia_tau": 150e-9}
    for n in range(1, 16):
        found[f"ratio_{n}"] = (16 - n) / 16
        found[f"vos_{n}"] = -15.5e-3 + n * 1e-4
        found[f"half_{n}"] = 0.5e-3
        for k in range(5):
            found[f"step_{n}_{k}"] = 2 ** k * 1.01e-3
    return found


# Parameter file

def test_parameters_round_trip(tmp_path):
    written = values()
    model_params.write(tmp_path / "p.txt", written, ["at tt, for the test"])
    text = (tmp_path / "p.txt").read_text()
    assert text.startswith("# at tt, for the test\nvref 0.09\n")
    assert model_params.read(tmp_path / "p.txt") == pytest.approx(written, rel=1e-9)


def test_writer_refuses_a_missing_parameter(tmp_path):
    partial = values()
    del partial["half_7"]
    with pytest.raises(model_params.ParamsError, match="half_7"):
        model_params.write(tmp_path / "p.txt", partial)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [line for line in lines if not line.startswith("step_15_4 ")], "no value for step_15_4"),
    (lambda lines: lines + ["vos_3 0.001"], "repeats vos_3"),
    (lambda lines: lines + ["vos_16 0.001"], "unknown name vos_16"),
    (lambda lines: [line.replace("ratio_2 0.875", "ratio_2 0.8.75") for line in lines], "not 'name value'"),
    (lambda lines: [line.replace("tia_tau 1.5e-07", "tia_tau nan") for line in lines], "not 'name value'"),
    (lambda lines: [line.replace("vref 0.09", "vref") for line in lines], "not 'name value'"),
])
def test_reader_refuses_a_damaged_file(tmp_path, damage, message):
    model_params.write(tmp_path / "p.txt", values())
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.read(tmp_path / "p.txt")


def test_reader_takes_comments_and_blank_lines(tmp_path):
    model_params.write(tmp_path / "p.txt", values())
    text = (tmp_path / "p.txt").read_text().replace("vref 0.09\n", "\n# reference\nvref 0.09  # at the bench\n")
    (tmp_path / "p.txt").write_text(text)
    assert model_params.read(tmp_path / "p.txt")["vref"] == 0.09


# Block simulations to parameters

def trim_waves(gain, thresholds, steps, half, vin=1.44):
    """A trim run of ideal slices: output gain * (vcal - vref - threshold at the condition's code)."""
    window = model_bench.TRIM_WINDOW
    starts = window * np.arange(len(model_bench.TRIM_CONDITIONS))
    time = np.sort(np.concatenate((starts, starts + window - 1e-9)))
    condition = np.floor(time / window + 1e-6).astype(int)
    waves = {"time": time, "in": np.full(len(time), vin), "vref": np.full(len(time), 0.09)}
    for n in range(1, 16):
        waves[f"xcore.tap{n}"] = np.full(len(time), vin * (16 - n) / 16 * (1 + 1e-4 * n))
        outputs = []
        for name, code, on, delta in model_bench.TRIM_CONDITIONS:
            threshold = thresholds[n - 1] + sum(steps[k] for k in range(5) if code >> k & 1) - on * half
            outputs.append(gain * (delta - threshold))
        difference = np.array(outputs)[condition]
        waves[f"xcore.xs{n}_pp"] = 0.8 + difference / 2
        waves[f"xcore.xs{n}_pn"] = 0.8 - difference / 2
    return waves


def test_trim_steps_and_half_unit_cell_keep_their_signs():
    steps = [0.9e-3, 1.85e-3, 3.7e-3, 7.5e-3, 15.1e-3]
    found, gains = model_bench.trim_params(trim_waves(3.4, np.full(15, 2e-3), steps, 0.55e-3))
    assert gains == pytest.approx(np.full(15, 3.4), rel=1e-9)
    for n in (1, 15):
        assert [found[f"step_{n}_{k}"] for k in range(5)] == pytest.approx(steps, rel=1e-9)
        assert found[f"half_{n}"] == pytest.approx(0.55e-3, rel=1e-9)
    assert found["ratio_1"] == pytest.approx(15 / 16 * 1.0001, rel=1e-12)
    assert found["ratio_15"] == pytest.approx(1 / 16 * 1.0015, rel=1e-12)
    assert found["vref"] == 0.09


def test_schematic_probe_names():
    waves = trim_waves(3.4, np.zeros(15), [1e-3, 2e-3, 4e-3, 8e-3, 16e-3], 0.5e-3)
    for n in range(1, 16):
        for side in "pn":
            waves[f"xcore.xs{n}.p{side}"] = waves.pop(f"xcore.xs{n}_p{side}")
    found, _ = model_bench.trim_params(waves, schematic=True)
    assert found["step_8_4"] == pytest.approx(16e-3, rel=1e-9)


def test_inverted_preamp_fails():
    waves = trim_waves(-3.4, np.zeros(15), [1e-3, 2e-3, 4e-3, 8e-3, 16e-3], 0.5e-3)
    with pytest.raises(model_bench.BenchError, match="falls as vcal rises"):
        model_bench.trim_params(waves)


def test_offsets_make_the_model_exact_at_the_found_code():
    steps = np.tile([1e-3, 2e-3, 4e-3, 8e-3, 16e-3], (15, 1))
    trimmed = np.tile([[0.1e-3, 0.2e-3]], (15, 1))
    codes = np.full(15, 16)
    codes[2] = 5
    found = model_bench.offsets(steps, trimmed, codes)
    assert found["vos_1"] == pytest.approx(0.15e-3 - 16e-3)
    assert found["vos_3"] == pytest.approx(0.15e-3 - 5e-3)


def tia_waves(rt, voff, tau, vmax=1.7):
    levels = model_bench.TIA_LEVELS
    time = np.arange(0, model_bench.TIA_STOP, 1e-9)
    current = np.zeros(len(time))
    for start, value in levels:
        current[time >= start] = value
    out = np.minimum(voff + rt * current, vmax)
    start = levels[-1][0] + model_bench.STEP_EDGE / 2
    before = voff + rt * levels[-2][1]
    after = voff + rt * levels[-1][1]
    tail = time >= start
    out[tail] = after + (before - after) * np.exp(-(time[tail] - start) / tau)
    return {"time": time, "out": out}


def test_tia_parameters_from_a_known_run():
    found = model_bench.tia_params(tia_waves(150e3, 2e-3, 160e-9))
    assert found["tia_rt"] == pytest.approx(150e3, rel=1e-9)
    assert found["tia_voff"] == pytest.approx(2e-3, abs=1e-12)
    assert found["tia_vmin"] == pytest.approx(2e-3, abs=1e-12)
    assert found["tia_vmax"] == pytest.approx(1.7)
    assert found["tia_tau"] == pytest.approx(160e-9, abs=2e-9)


def test_tia_offset_keeps_its_sign():
    assert model_bench.tia_params(tia_waves(150e3, -3e-3, 160e-9))["tia_voff"] == pytest.approx(-3e-3, abs=1e-12)


def test_tia_that_never_settles_fails():
    waves = tia_waves(150e3, 2e-3, 160e-9)
    waves["out"][waves["time"] >= model_bench.TIA_LEVELS[-1][0]] = 0.5
    with pytest.raises(model_bench.BenchError, match="did not move"):
        model_bench.tia_params(waves)


def test_untrimmed_prediction_is_mid_code_with_the_half_unit_cell():
    found = values()
    assert model_bench.untrimmed_prediction(found)[0] == pytest.approx(-15.5e-3 + 1e-4 + 16.16e-3 - 0.5e-3)


# The model's run

def test_transitions_file_is_read():
    run = model_bench.read_transitions(CASES / "model_transitions_law.txt")
    assert run.transitions == pytest.approx(law(np.arange(1, 16)), rel=1e-8)
    assert list(run.codes) == [16] * 15
    assert run.cal_cycles == 10


@pytest.mark.parametrize("name, message", [
    ("model_transitions_short.txt", "no transition 15"),
    ("model_transitions_garbled.txt", "line 7 is garbled"),
    ("model_transitions_missing.txt", "can't be read"),
])
def test_missing_or_garbled_transitions_fail(name, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_transitions(CASES / name)


# Sample windows

@pytest.mark.parametrize("shift", [0.0, 0.1, -0.2])
def test_windows_bracket_every_model_transition_closely(shift):
    model = np.array([law(n) + shift * step(n) for n in range(1, 16)])
    levels = model_bench.window_levels(model)
    assert len(levels) == 61
    for n in range(1, 16):
        offsets = (levels - model[n - 1]) / step(n)
        assert np.sum((offsets < 0) & (offsets > -0.16)) >= 2
        assert np.sum((offsets > 0) & (offsets < 0.16)) >= 2
        # the neighbours' samples, and one below transition 1, hold the far sides
        assert offsets.min() < -0.3
        # above transition 15 the samples stop at the top of the range
        assert offsets.max() > (0.03 if n == 15 else 0.3)


def test_each_near_sample_follows_one_on_the_other_side():
    model = law(np.arange(1, 16))
    levels = model_bench.window_levels(model)
    for n in range(1, 16):
        offsets = (levels - model[n - 1]) / step(n)
        for k in np.flatnonzero(np.abs(offsets) < 0.05):
            assert np.sign(offsets[k - 1]) == -np.sign(offsets[k])


def test_no_sample_above_the_top():
    levels = model_bench.window_levels(law(np.arange(1, 16)))
    assert levels.max() == pytest.approx(1.44 / (1 - 1 / 16))


# Agreement

def ramp(model, truth):
    """The window samples about the model, with codes from transitions at `truth`."""
    vin = model_bench.window_levels(model)
    code = np.searchsorted(np.asarray(truth), vin, side="right")
    return vin, code


def test_perfect_model_reads_under_a_twentieth_of_a_step():
    model = law(np.arange(1, 16))
    found = model_bench.brackets(*ramp(model, model))
    assert model_bench.agreement_steps(model, found) == pytest.approx(np.full(15, 0.04), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_bracket_a_twentieth_off_reads_that_plus_half_the_bracket(sign):
    model = law(np.arange(1, 16))
    found = np.array([[model[k] + (sign * 0.05 - 0.02) * step(k + 1), model[k] + (sign * 0.05 + 0.02) * step(k + 1)]
                      for k in range(15)])
    figures = model_bench.agreement_steps(model, found)
    assert figures == pytest.approx(np.full(15, 0.07), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_transistors_a_tenth_off_read_at_least_a_tenth(sign):
    model = law(np.arange(1, 16))
    truth = model + sign * 0.1 * np.array([step(n) for n in range(1, 16)])
    figures = model_bench.agreement_steps(model, model_bench.brackets(*ramp(model, truth)))
    assert np.all(figures >= 0.1)
    # the bracket is 0.04 to 0.15 step, and 0.04 to the top of the range at transition 15
    expected = np.full(15, 0.15)
    expected[14] = (1.536 - 1.44) / 0.72 if sign > 0 else 0.15
    assert figures == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second, n", [(0.03, 0.07, 9), (0.07, 0.03, 2)])
def test_worst_is_the_larger_in_either_order(first, second, n):
    model = law(np.arange(1, 16))
    truth = model.copy()
    truth[1] += first * step(2)
    truth[8] += second * step(9)
    figures = model_bench.agreement_steps(model, model_bench.brackets(*ramp(model, truth)))
    figure, worst = model_bench.worst(figures)
    assert worst == n
    assert figure == pytest.approx(0.15, rel=1e-6)


def test_unbracketed_transition_fails():
    model = law(np.arange(1, 16))
    truth = model.copy()
    truth[14] = 1.6
    with pytest.raises(finder.FinderError, match="transition 15 has no sample at or above"):
        model_bench.brackets(*ramp(model, truth))


def test_law_error_of_the_model():
    model = law(np.arange(1, 16))
    model[3] -= 0.3 * step(4)
    figure, n = model_bench.worst(model_bench.law_error_steps(model))
    assert (figure, n) == (pytest.approx(0.3), 4)


# Trim range and the LED loop's figures

def test_trim_range_is_half_the_sum_of_the_steps():
    found = values()
    assert model_bench.trim_range_mv(found) == pytest.approx(31 * 1.01 / 2)


def test_trim_range_takes_the_least_comparator_in_either_order():
    for narrow in (1, 15):
        found = values()
        for k in range(5):
            found[f"step_{narrow}_{k}"] = 2 ** k * 0.5e-3
        assert model_bench.trim_range_mv(found) == pytest.approx(31 * 0.5 / 2)


def test_led_figures_are_read(tmp_path):
    path = tmp_path / "led.txt"
    path.write_text("start 0.7 uA pulses 1\nled_pulses_max 2\nled_start_miss_codes 1\n"
                    "led_train_miss_codes 0\nled_motion_step_pulses 3\n")
    assert model_bench.read_led(path) == {"led_pulses_max": 2, "led_start_miss_codes": 1,
                                          "led_train_miss_codes": 0, "led_motion_step_pulses": 3}


@pytest.mark.parametrize("text", [
    "led_pulses_max 1\nled_start_miss_codes 1\nled_train_miss_codes 0\n",
    "led_pulses_max 1\nled_pulses_max 1\nled_start_miss_codes 1\nled_train_miss_codes 0\nled_motion_step_pulses 1\n",
    "led_pulses_max one\nled_start_miss_codes 1\nled_train_miss_codes 0\nled_motion_step_pulses 1\n",
    "",
])
def test_led_figures_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "led.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_led(path)
