"""The model bench's parameters, its sample windows and its agreement figure, on cases with known answers."""

from pathlib import Path

import numpy as np
import pytest

from boaflash import finder, law_log, model_agreement, model_blocks, model_params, model_run, model_stimulus

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def law(n):
    return 1.44 / (16 - np.asarray(n, dtype=float))


def step(n):
    n = min(n, 14)
    return law(n + 1) - law(n)


def values(count=15):
    found = {"comparators": count, "vref": 0.09, "tia_rt": 144e3, "tia_voff": 1e-3, "tia_vmin": 4e-3,
             "tia_vmax": 1.7, "tia_tau": 150e-9}
    for n in range(1, count + 1):
        found[f"ratio_{n}"] = (16 - n) / 16 if count == 15 else float(law_log.tap_fraction(n))
        found[f"vos_{n}"] = -15.5e-3 + n * 1e-4
        found[f"half_{n}"] = 0.5e-3
        for k in range(5):
            found[f"step_{n}_{k}"] = 2 ** k * 1.01e-3
    return found


# Parameter file

@pytest.mark.parametrize("count", [15, 31])
def test_parameters_round_trip(tmp_path, count):
    written = values(count)
    model_params.write(tmp_path / "p.txt", written, ["at tt, for the test"])
    text = (tmp_path / "p.txt").read_text()
    assert text.startswith(f"# at tt, for the test\ncomparators {count}\nvref 0.09\n")
    found = model_params.read(tmp_path / "p.txt")
    # nine significant digits
    assert found == pytest.approx(written, rel=1e-8)
    assert found["comparators"] == count and isinstance(found["comparators"], int)


def test_case_files_carry_their_count():
    for name, count in [("ideal", 15), ("shifted", 15), ("log5_ideal", 31), ("log5_rounding", 31)]:
        assert model_params.read(CASES / f"model_params_{name}.txt")["comparators"] == count


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("comparators 31\n", "comparators 15\n"), "unknown name ratio_16 for 15"),
    (lambda text: text.replace("comparators 31\n", ""), "no value for comparators"),
    (lambda text: text.replace("comparators 31\n", "comparators 16\n"), "comparators is 16.0, not one of"),
    (lambda text: text.replace("comparators 31\n", "comparators 31.5\n"), "comparators is 31.5"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("ratio_31 ")),
     r"no value for ratio_31 \(31 comparators\)"),
], ids=["count 15 over 31 names", "no count", "unknown count", "count not whole", "missing ratio_31"])
def test_reader_holds_the_names_to_the_count(tmp_path, damage, message):
    model_params.write(tmp_path / "p.txt", values(31))
    (tmp_path / "p.txt").write_text(damage((tmp_path / "p.txt").read_text()))
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.read(tmp_path / "p.txt")


def test_fifteen_names_under_a_count_of_31_fail(tmp_path):
    model_params.write(tmp_path / "p.txt", values(15))
    text = (tmp_path / "p.txt").read_text().replace("comparators 15\n", "comparators 31\n")
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(model_params.ParamsError, match="no value for ratio_16"):
        model_params.read(tmp_path / "p.txt")


@pytest.mark.parametrize("change", [
    lambda found: found.pop("comparators"),
    lambda found: found.update(comparators=31),
    lambda found: found.update(comparators=16),
], ids=["no count", "count 31 over 15 names", "unknown count"])
def test_writer_holds_the_names_to_the_count(tmp_path, change):
    found = values()
    change(found)
    with pytest.raises(model_params.ParamsError, match="comparators"):
        model_params.write(tmp_path / "p.txt", found)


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
    window = model_stimulus.TRIM_WINDOW
    starts = window * np.arange(len(model_stimulus.TRIM_CONDITIONS))
    time = np.sort(np.concatenate((starts, starts + window - 1e-9)))
    condition = np.floor(time / window + 1e-6).astype(int)
    waves = {"time": time, "in": np.full(len(time), vin), "vref": np.full(len(time), 0.09)}
    for n in range(1, 16):
        waves[f"xcore.tap{n}"] = np.full(len(time), vin * (16 - n) / 16 * (1 + 1e-4 * n))
        outputs = []
        for name, code, on, delta in model_stimulus.TRIM_CONDITIONS:
            threshold = thresholds[n - 1] + sum(steps[k] for k in range(5) if code >> k & 1) - on * half
            outputs.append(gain * (delta - threshold))
        difference = np.array(outputs)[condition]
        waves[f"xcore.xs{n}_pp"] = 0.8 + difference / 2
        waves[f"xcore.xs{n}_pn"] = 0.8 - difference / 2
    return waves


def test_trim_steps_and_half_unit_cell_keep_their_signs():
    steps = [0.9e-3, 1.85e-3, 3.7e-3, 7.5e-3, 15.1e-3]
    found, gains = model_blocks.trim_params(trim_waves(3.4, np.full(15, 2e-3), steps, 0.55e-3))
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
    found, _ = model_blocks.trim_params(waves, schematic=True)
    assert found["step_8_4"] == pytest.approx(16e-3, rel=1e-9)


def test_inverted_preamp_fails():
    waves = trim_waves(-3.4, np.zeros(15), [1e-3, 2e-3, 4e-3, 8e-3, 16e-3], 0.5e-3)
    with pytest.raises(model_stimulus.BenchError, match="falls as vcal rises"):
        model_blocks.trim_params(waves)


def test_offsets_make_the_model_exact_at_the_found_code():
    steps = np.tile([1e-3, 2e-3, 4e-3, 8e-3, 16e-3], (15, 1))
    trimmed = np.tile([[0.1e-3, 0.2e-3]], (15, 1))
    codes = np.full(15, 16)
    codes[2] = 5
    found = model_blocks.offsets(steps, trimmed, codes)
    assert found["vos_1"] == pytest.approx(0.15e-3 - 16e-3)
    assert found["vos_3"] == pytest.approx(0.15e-3 - 5e-3)


def tia_waves(rt, voff, tau, vmax=1.7):
    levels = model_stimulus.TIA_LEVELS
    time = np.arange(0, model_stimulus.TIA_STOP, 1e-9)
    current = np.zeros(len(time))
    for start, value in levels:
        current[time >= start] = value
    out = np.minimum(voff + rt * current, vmax)
    start = levels[-1][0] + model_stimulus.STEP_EDGE / 2
    before = voff + rt * levels[-2][1]
    after = voff + rt * levels[-1][1]
    tail = time >= start
    out[tail] = after + (before - after) * np.exp(-(time[tail] - start) / tau)
    return {"time": time, "out": out}


def test_tia_parameters_from_a_known_run():
    found = model_blocks.tia_params(tia_waves(150e3, 2e-3, 160e-9))
    assert found["tia_rt"] == pytest.approx(150e3, rel=1e-9)
    assert found["tia_voff"] == pytest.approx(2e-3, abs=1e-12)
    assert found["tia_vmin"] == pytest.approx(2e-3, abs=1e-12)
    assert found["tia_vmax"] == pytest.approx(1.7)
    assert found["tia_tau"] == pytest.approx(160e-9, abs=2e-9)


def test_tia_offset_keeps_its_sign():
    assert model_blocks.tia_params(tia_waves(150e3, -3e-3, 160e-9))["tia_voff"] == pytest.approx(-3e-3, abs=1e-12)


def test_tia_that_never_settles_fails():
    waves = tia_waves(150e3, 2e-3, 160e-9)
    waves["out"][waves["time"] >= model_stimulus.TIA_LEVELS[-1][0]] = 0.5
    with pytest.raises(model_stimulus.BenchError, match="did not move"):
        model_blocks.tia_params(waves)


def test_untrimmed_prediction_is_mid_code_with_the_half_unit_cell():
    found = values()
    assert model_blocks.untrimmed_prediction(found)[0] == pytest.approx(-15.5e-3 + 1e-4 + 16.16e-3 - 0.5e-3)


# The model's run

def test_transitions_file_is_read():
    run = model_run.read_transitions(CASES / "model_transitions_law.txt")
    assert run.currents == pytest.approx(law(np.arange(1, 16)) / 144e3, rel=1e-8)
    assert run.transitions == pytest.approx(law(np.arange(1, 16)), rel=1e-8)
    assert list(run.codes) == [16] * 15
    assert run.cal_cycles == 10


@pytest.mark.parametrize("name, message", [
    ("model_transitions_short.txt", "no transition 15"),
    ("model_transitions_garbled.txt", "line 22 is garbled"),
    ("model_transitions_missing.txt", "can't be read"),
])
def test_missing_or_garbled_transitions_fail(name, message):
    with pytest.raises(model_stimulus.BenchError, match=message):
        model_run.read_transitions(CASES / name)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("current 4 ")], "no current 4"),
    (lambda lines: lines + ["current 4 8.3e-07"], "line 47 is garbled"),
    (lambda lines: [line.replace("current 9 ", "current 9 -") for line in lines], "line 9 is garbled"),
])
def test_missing_repeated_or_negative_currents_fail(tmp_path, edit, message):
    lines = (CASES / "model_transitions_law.txt").read_text().splitlines()
    (tmp_path / "t.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(model_stimulus.BenchError, match=message):
        model_run.read_transitions(tmp_path / "t.txt")


# Sample windows

RT = 150e3
TOP = 1.65 / RT


def steps_i(rt=RT):
    """Local steps of transitions 1 to 15 in photocurrent."""
    return np.array([step(n) for n in range(1, 16)]) / rt


def model_currents(rt=RT, voff=0.0):
    """A model's transitions in photocurrent, on the law through its own TIA."""
    return (law(np.arange(1, 16)) - voff) / rt


@pytest.mark.parametrize("shift", [0.0, 0.1, -0.2])
def test_windows_hold_three_samples_each_side_of_every_model_transition(shift):
    model = model_currents() + shift * steps_i()
    levels = model_stimulus.window_currents(model, RT, 2.0 / RT)
    assert len(levels) == 90
    for n in range(1, 16):
        offsets = (levels - model[n - 1]) / steps_i()[n - 1]
        for near in (0.04, 0.12, 0.25):
            assert np.sum(np.isclose(offsets, near, atol=1e-9)) >= 1
            assert np.sum(np.isclose(offsets, -near, atol=1e-9)) >= 1


def test_each_inner_sample_follows_one_on_the_other_side():
    model = model_currents()
    levels = model_stimulus.window_currents(model, RT, TOP)
    for n in range(1, 16):
        offsets = (levels - model[n - 1]) / steps_i()[n - 1]
        for k in np.flatnonzero(np.abs(offsets) < 0.2):
            assert np.sign(offsets[k - 1]) == -np.sign(offsets[k])


def test_no_sample_above_the_top():
    levels = model_stimulus.window_currents(model_currents(), RT, 1.5 / RT)
    assert levels.max() == pytest.approx(1.5 / RT)
    assert np.sum(levels == levels.max()) == 2


def test_ramp_include_takes_the_photocurrents():
    levels = model_stimulus.window_currents(model_currents(), RT, TOP)
    text = model_stimulus.ramp_include(levels)
    assert "nsamples=90" in text
    assert f"iph iin 0 pwl(0 {levels[0]:.9g} " in text


# Agreement in photocurrent

def ramp(model, truth, rt=RT):
    """The window samples about the model, with codes from the transistors' transitions at `truth`."""
    levels = model_stimulus.window_currents(model, rt, TOP)
    code = np.searchsorted(np.asarray(truth), levels, side="right")
    return levels, code


def figures(model, truth, rt=RT):
    return model_agreement.agreement_steps(model, model_agreement.brackets(*ramp(model, truth, rt)), rt)


@pytest.mark.parametrize("offset, expected", [(0.0, 0.04), (0.1, 0.12), (0.2, 0.25), (-0.1, 0.12), (-0.2, 0.25)])
def test_known_offsets_read_the_outer_end_of_their_bracket(offset, expected):
    model = model_currents()
    truth = model + offset * steps_i()
    if offset > 0.12:
        # no sample above transition 15 beyond the window's own
        truth[14] = model[14]
    found = figures(model, truth)
    assert found[:14] == pytest.approx(np.full(14, expected), rel=1e-9)
    assert np.all(found <= 0.25 + 1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_an_offset_of_three_tenths_reads_over_a_quarter(sign):
    model = model_currents()
    for n in (2, 8, 14):
        truth = model.copy()
        truth[n - 1] += sign * 0.3 * steps_i()[n - 1]
        figure, worst = model_agreement.worst(figures(model, truth))
        assert worst == n
        assert figure > 0.3


@pytest.mark.parametrize("n, sign, message", [(15, 1, "at or above"), (1, -1, "below")])
def test_transistors_three_tenths_beyond_the_end_transitions_are_not_bracketed(n, sign, message):
    model = model_currents()
    truth = model.copy()
    truth[n - 1] += sign * 0.3 * steps_i()[n - 1]
    with pytest.raises(finder.FinderError, match=f"transition {n} has no sample {message}"):
        model_agreement.brackets(*ramp(model, truth))


@pytest.mark.parametrize("first, second, n, expected", [
    (0.1, 0.2, 9, 0.25), (0.2, 0.1, 3, 0.25), (0.0, 0.1, 9, 0.12), (0.1, 0.0, 3, 0.12),
    (0.2, 0.3, 9, None), (0.3, 0.2, 3, None)])
def test_worst_is_the_larger_in_either_order(first, second, n, expected):
    model = model_currents()
    truth = model.copy()
    truth[2] += first * steps_i()[2]
    truth[8] -= second * steps_i()[8]
    figure, worst = model_agreement.worst(figures(model, truth))
    assert worst == n
    if expected is None:
        assert figure > 0.3
    else:
        assert figure == pytest.approx(expected, rel=1e-9)


def test_a_tenth_off_in_the_models_transresistance_moves_the_figure():
    # The transistors follow the law through 150 kOhm. The model's TIA reads 10 % high, so its
    # transitions in photocurrent, and the samples about them, lie 10 % low; steps are counted
    # through the model's own transresistance, as the bench does.
    truth = model_currents()
    assert model_agreement.worst(figures(truth, truth))[0] == pytest.approx(0.04, rel=1e-9)
    wrong_rt = 1.1 * RT
    model = model_currents(rt=wrong_rt)
    assert model_agreement.worst(figures(model, truth, wrong_rt))[0] > 1.0


def test_a_3_mv_offset_in_the_models_tia_moves_the_figure():
    truth = model_currents()
    model = model_currents(voff=3e-3)
    figure, worst = model_agreement.worst(figures(model, truth))
    assert figure > 0.25
    assert worst == 1


@pytest.mark.parametrize("damage", [
    lambda model, found: (model[:14], found),
    lambda model, found: (model, found[:14]),
    lambda model, found: (np.where(np.arange(15) == 6, np.nan, model), found),
    lambda model, found: (model, np.where(np.arange(15)[:, None] == 3, np.nan, found)),
], ids=["missing model transition", "missing bracket", "model not a number", "bracket not a number"])
def test_missing_or_garbled_agreement_input_fails(damage):
    model = model_currents()
    found = model_agreement.brackets(*ramp(model, model))
    with pytest.raises(model_stimulus.BenchError):
        model_agreement.agreement_steps(*damage(model, found), RT)


def test_agreement_refuses_a_transresistance_that_is_not_positive():
    model = model_currents()
    found = model_agreement.brackets(*ramp(model, model))
    with pytest.raises(model_stimulus.BenchError):
        model_agreement.agreement_steps(model, found, 0.0)


def test_unbracketed_transition_fails():
    model = model_currents()
    truth = model.copy()
    truth[14] = 2.0 / RT
    with pytest.raises(finder.FinderError, match="transition 15 has no sample at or above"):
        model_agreement.brackets(*ramp(model, truth))


def test_law_error_of_the_model():
    model = law(np.arange(1, 16))
    model[3] -= 0.3 * step(4)
    figure, n = model_agreement.worst(model_run.law_error_steps(model))
    assert (figure, n) == (pytest.approx(0.3), 4)


# The model's TIA at the LED loop's decisions

def test_model_tia_follows_one_time_constant_and_clips():
    found = values()
    changes = [(0.0, 0.0), (1e-6, 2e-6), (3e-6, 50e-6)]
    edge = model_stimulus.STEP_EDGE / 2
    times = [0.5e-6, 1e-6 + edge + 150e-9, 3e-6 + edge + 300e-9]
    out = model_run.model_tia(found, changes, times)
    assert out[0] == pytest.approx(4e-3)
    final = 144e3 * 2e-6 + 1e-3
    assert out[1] == pytest.approx(final + (4e-3 - final) * np.exp(-1), rel=1e-9)
    # the 50 uA level clips at 1.7 V and starts from the settled 2 uA level
    assert out[2] == pytest.approx(1.7 + (final - 1.7) * np.exp(-2), rel=1e-6)


def test_decision_errors_in_local_steps_of_the_models_code():
    transistor = np.array([law(1) + 0.5 * step(1), law(12) + 0.3 * step(12), 0.01, 1.85])
    model = np.array([law(1) + 0.3 * step(1), law(12) + 0.5 * step(12), 0.02, 1.95])
    errors = model_run.decision_error_steps(transistor, model)
    assert errors[:2] == pytest.approx([0.2, 0.2], rel=1e-9)
    # below transition 1 and above transition 15 the difference stops counting half a step out
    assert errors[2:] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert model_run.decision_error_steps(model, transistor) == pytest.approx(errors, rel=1e-12)


def test_decisions_fall_1400_ns_after_each_pulse_lights_and_100_ns_before_it_goes_dark():
    changes = model_stimulus.pulse_changes()
    lit = np.array([time for time, _ in changes[1::2]])
    dark = np.array([time for time, _ in changes[2::2]])
    assert [level for _, level in changes[1::2]] == model_stimulus.PULSES
    assert model_stimulus.decision_times() - lit == pytest.approx(np.full(len(lit), 1400e-9))
    assert dark - model_stimulus.decision_times() == pytest.approx(np.full(len(lit), 100e-9))


# Trim range and the LED loop's figures

def test_trim_range_is_half_the_sum_of_the_steps():
    found = values()
    assert model_blocks.trim_range_mv(found) == pytest.approx(31 * 1.01 / 2)


def test_trim_range_takes_the_least_comparator_in_either_order():
    for narrow in (1, 15):
        found = values()
        for k in range(5):
            found[f"step_{narrow}_{k}"] = 2 ** k * 0.5e-3
        assert model_blocks.trim_range_mv(found) == pytest.approx(31 * 0.5 / 2)


def test_led_figures_are_read(tmp_path):
    path = tmp_path / "led.txt"
    path.write_text("start 0.7 uA pulses 1\nled_pulses_max 2\nled_range_pulses_max 4\nled_start_miss_codes 1\n"
                    "led_train_miss_codes 0\nled_motion_step_pulses 3\n")
    assert model_run.read_led(path) == {"led_pulses_max": 2, "led_range_pulses_max": 4, "led_start_miss_codes": 1,
                                          "led_train_miss_codes": 0, "led_motion_step_pulses": 3}


LED_TEXT = ("led_pulses_max 1\nled_range_pulses_max 3\nled_start_miss_codes 1\nled_train_miss_codes 0\n"
            "led_motion_step_pulses 1\n")


@pytest.mark.parametrize("text", [
    LED_TEXT.replace("led_motion_step_pulses 1\n", ""),
    LED_TEXT.replace("led_range_pulses_max 3\n", ""),
    LED_TEXT + "led_pulses_max 1\n",
    LED_TEXT.replace("led_pulses_max 1", "led_pulses_max one"),
    LED_TEXT.replace("led_start_miss_codes 1", "led_start_miss_codes -1"),
    "",
])
def test_led_figures_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "led.txt"
    path.write_text(text)
    with pytest.raises(model_stimulus.BenchError):
        model_run.read_led(path)
