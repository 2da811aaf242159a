"""The model bench for log5: its figures on the log law, its short ramp, its decks' core and its outputs."""

import numpy as np
import pytest

from boaflash import (finder, law_log, model_agreement, model_bench, model_blocks, model_run, model_stimulus, model_sweeps,
                      offset, record, wave)

LOG5 = model_stimulus.LOG5
SHORT = (1, 8, 16, 24, 31)
RT = 150e3
TOP = 1.65 / RT
VDD = 1.8


def volts(n):
    """The log law typed in here, so that a slip in the package's own shows up."""
    return 0.096 * 15.0 ** ((np.asarray(n, dtype=float) - 1) / 30)


def step(n):
    n = min(n, 30)
    return float(volts(n + 1) - volts(n))


def steps_i(numbers=SHORT, rt=RT):
    return np.array([step(n) for n in numbers]) / rt


def model_currents(numbers=SHORT, rt=RT, voff=0.0):
    return (volts(np.array(numbers)) - voff) / rt


def test_law_typed_here_is_the_packages():
    n = np.arange(1, 32)
    assert law_log.transition_v(n) == pytest.approx(volts(n), rel=1e-12)


# Law error

@pytest.mark.parametrize("first, second, worst_n", [(0.3, 0.2, 5), (0.2, 0.3, 27)])
def test_law_error_picks_the_worst_in_either_order(first, second, worst_n):
    model = volts(np.arange(1, 32))
    model[4] += first * step(5)
    model[26] -= second * step(27)
    errors = model_run.law_error_steps(model, law_log)
    assert errors[4] == pytest.approx(first) and errors[26] == pytest.approx(second)
    assert model_agreement.worst(errors) == (pytest.approx(0.3), worst_n)


def test_law_error_takes_code_30s_width_at_the_top():
    model = volts(np.arange(1, 32))
    model[30] += 0.1 * (volts(31) - volts(30))
    assert model_agreement.worst(model_run.law_error_steps(model, law_log)) == (pytest.approx(0.1), 31)


def test_law_error_wants_every_transition():
    with pytest.raises(model_stimulus.BenchError, match="30 model transitions for the law's 31"):
        model_run.law_error_steps(volts(np.arange(1, 31)), law_log)


# Agreement about transitions 1, 8, 16, 24 and 31

def ramp(model, truth, numbers=SHORT, rt=RT):
    """The window samples about the model, with codes from the transistors' transitions: those
    taken at truth, the others on the law."""
    levels = model_stimulus.window_currents(model, rt, TOP, law_log, numbers)
    every = model_currents(range(1, 32), rt)
    every[np.array(numbers) - 1] = truth
    return levels, np.searchsorted(every, levels, side="right")


def figures(model, truth, numbers=SHORT, rt=RT):
    found = model_agreement.brackets(*ramp(model, truth, numbers, rt), numbers)
    return model_agreement.agreement_steps(model, found, rt, law_log, numbers)


def test_windows_hold_three_samples_each_side_of_the_transitions_taken():
    model = model_currents()
    levels = model_stimulus.window_currents(model, RT, TOP, law_log, SHORT)
    assert len(levels) == 30
    for k, n in enumerate(SHORT):
        offsets = np.sort((levels[6 * k:6 * k + 6] - model[k]) / steps_i()[k])
        assert offsets == pytest.approx([-0.25, -0.12, -0.04, 0.04, 0.12, 0.25], abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(0.0, 0.04), (0.1, 0.12), (0.2, 0.25), (-0.1, 0.12), (-0.2, 0.25)])
def test_known_offsets_read_the_outer_end_of_their_bracket(offset, expected):
    model = model_currents()
    truth = model + offset * steps_i()
    assert figures(model, truth) == pytest.approx(np.full(5, expected), rel=1e-9)


@pytest.mark.parametrize("first, second, worst_n, expected", [
    (0.1, 0.2, 24, 0.25), (0.2, 0.1, 8, 0.25), (0.0, 0.1, 24, 0.12), (0.1, 0.0, 8, 0.12),
    (0.2, 0.3, 24, None), (0.3, 0.2, 8, None)])
def test_worst_is_the_larger_in_either_order_and_named_by_its_transition(first, second, worst_n, expected):
    model = model_currents()
    truth = model.copy()
    truth[1] += first * steps_i()[1]
    truth[3] -= second * steps_i()[3]
    figure, n = model_agreement.worst(figures(model, truth), SHORT)
    assert n == worst_n
    if expected is None:
        assert figure > 0.3
    else:
        assert figure == pytest.approx(expected, rel=1e-9)


def test_every_transition_outside_ci():
    numbers = list(range(1, 32))
    model = model_currents(numbers)
    truth = model + 0.1 * steps_i(numbers)
    truth[19] = model[19] - 0.2 * steps_i(numbers)[19]
    found = figures(model, truth, numbers)
    assert len(found) == 31
    assert model_agreement.worst(found, numbers) == (pytest.approx(0.25), 20)


def test_an_error_in_the_models_transresistance_moves_the_figure():
    # Every code spans the same factor (9.45 %), so 2 % in the transresistance moves every
    # transition by 0.21 step, and 3 % takes the transistors out of the window, which fails the run.
    truth = model_currents()
    assert model_agreement.worst(figures(truth, truth))[0] == pytest.approx(0.04, rel=1e-9)
    wrong_rt = 1.02 * RT
    assert model_agreement.worst(figures(model_currents(rt=wrong_rt), truth, rt=wrong_rt))[0] == pytest.approx(0.25)
    wrong_rt = 1.03 * RT
    with pytest.raises(finder.FinderError, match="no sample at or above"):
        figures(model_currents(rt=wrong_rt), truth, rt=wrong_rt)


@pytest.mark.parametrize("damage", [
    lambda model, found: (model[:4], found),
    lambda model, found: (model, found[:4]),
    lambda model, found: (np.where(np.arange(5) == 2, np.nan, model), found),
], ids=["missing model transition", "missing bracket", "model not a number"])
def test_missing_or_garbled_agreement_input_fails(damage):
    model = model_currents()
    found = model_agreement.brackets(*ramp(model, model), SHORT)
    with pytest.raises(model_stimulus.BenchError):
        model_agreement.agreement_steps(*damage(model, found), RT, law_log, SHORT)


def test_windows_want_one_model_transition_a_transition_taken():
    with pytest.raises(model_stimulus.BenchError, match="4 model transitions for the ramp's 5"):
        model_stimulus.window_currents(model_currents()[:4], RT, TOP, law_log, SHORT)


@pytest.mark.parametrize("text, expected", [
    ("", [1, 8, 16, 24, 31]), ("all", list(range(1, 32))), ("31,1", [1, 31]), ("8", [8])])
def test_ramp_transitions(text, expected):
    assert model_bench.ramp_numbers(text, LOG5) == expected


@pytest.mark.parametrize("text", ["0,8", "32", "1,x", ","])
def test_ramp_transitions_out_of_range_or_garbled_fail(text):
    with pytest.raises(model_stimulus.BenchError):
        model_bench.ramp_numbers(text, LOG5)


def test_the_4bit_ramp_takes_every_transition():
    assert model_bench.ramp_numbers("", model_stimulus.BOAFLASH) == list(range(1, 16))


# The held ramp's code

def held_waves(times, vin, codes, count=31):
    """Comparators 1 to code high from each sample's falling edge to the next one."""
    time = np.sort(np.concatenate([times, times + 0.5e-6, times + 0.95e-6]))
    waves = {"time": time, "in": np.interp(time, times, vin)}
    index = np.searchsorted(times, time, side="right") - 1
    for n in range(1, count + 1):
        waves[f"out{n}"] = np.where(np.asarray(codes)[index] >= n, VDD, 0.0)
    return waves


def test_held_code_is_the_ones_count():
    times = model_stimulus.ramp_times(4, LOG5)
    vin = np.array([0.1, 0.2, 0.4, 1.5])
    waves = held_waves(times, vin, [0, 7, 16, 31])
    # a bubble still counts as one, as the encoder counts it
    bubble = (waves["time"] >= times[1]) & (waves["time"] < times[2])
    waves["out3"][bubble] = 0.0
    waves["out20"][bubble] = VDD
    found_vin, code = model_agreement.held_sample(waves, VDD, times, 31)
    assert found_vin == pytest.approx(vin)
    assert list(code) == [0, 7, 16, 31]


def test_held_sample_without_an_output_fails():
    times = model_stimulus.ramp_times(2, LOG5)
    waves = held_waves(times, np.array([0.1, 0.2]), [0, 1])
    del waves["out31"]
    with pytest.raises(wave.WaveError, match="out31"):
        model_agreement.held_sample(waves, VDD, times, 31)


# The decks' core and timing

def test_held_core_ties_each_trim_bit_to_its_code():
    codes = [(3 * n) % 32 for n in range(31)]
    text = model_stimulus.core_include("model_ramp_held", LOG5, codes=codes)
    words = " ".join(line[2:] for line in text.splitlines() if line.startswith("+ ")
                     and not line.startswith("+ v(") and line != "+ )").split()
    trims = words[:155]
    for n, code in enumerate(codes):
        assert trims[5 * n:5 * n + 5] == ["hi" if code >> k & 1 else "lo" for k in range(5)]
    assert words[155:] == [f"out{n}" for n in range(1, 32)] + ["core_log"]
    assert "xcore in vref vref lo lo clk vbp vbpc vbn vbt vdd 0" in text


def test_held_core_wants_a_code_for_every_comparator():
    with pytest.raises(model_stimulus.BenchError, match="30 trim codes for 31"):
        model_stimulus.core_include("model_ramp_held", LOG5, codes=[16] * 30)


@pytest.mark.parametrize("deck", ["model_tia", "model_trim", "model_offset", "model_ramp"])
def test_core_instance_carries_the_variants_count(deck):
    for variant, trims, outputs in ((model_stimulus.BOAFLASH, 75, 15), (LOG5, 155, 31)):
        text = model_stimulus.core_include(deck, variant)
        joined = " ".join(line[1:] if line.startswith("+") else f"\n{line}" for line in text.splitlines())
        instance = next(line for line in joined.split("\n") if line.startswith("xcore")).split()
        assert len(instance) == 1 + 12 + trims + outputs + 1
        assert instance[-1] == variant.core


def test_schematic_core_names_its_preamp_outputs_inside_the_slice():
    text = model_stimulus.core_include("model_trim", LOG5, schematic=True)
    assert "v(xcore.xs31.pp) v(xcore.xs31.pn)" in text and "xs31_pp" not in text
    assert "v(xcore.tap31)" in text


def test_log5_offset_staircase_and_timing():
    plan = model_stimulus.offset_plan(False, LOG5)
    assert plan.fine * 1e3 == pytest.approx(np.arange(-6, 7) * 0.1)
    # release at the first falling edge, the core's warm-up four periods later and the search's
    # first decision five; the first trimmed sample is the first decision with cal low, ten
    # periods after release, and no falling edge follows the last read
    assert plan.release == pytest.approx(1.5e-6)
    assert plan.core_clock - plan.release == pytest.approx(4e-6)
    assert plan.fine_times[0] - plan.release == pytest.approx(10e-6)
    assert plan.fine_times[-1] + 0.9e-6 < plan.stop < plan.fine_times[-1] + 1e-6
    text = model_stimulus.offset_include(plan)
    assert "vclkcore clk_core_source 0 pulse({vdd} 0 5.5e-06 1n 1n" in text
    core = model_stimulus.core_include("model_offset", LOG5, clock="clk_core")
    assert "xcore in vref vcal calhold cal clk_core " in core
    # the sweeps: the untrimmed staircase and a wider trimmed one, the core on the logic's clock
    sweep = model_stimulus.offset_plan(True, LOG5)
    assert sweep.fine * 1e3 == pytest.approx(np.arange(-12, 13) * 0.1)
    assert len(sweep.coarse) == 17 and sweep.core_clock is None
    assert "clk_core" not in model_stimulus.offset_include(sweep)


def test_the_4bit_offset_run_keeps_its_timing():
    plan = model_stimulus.offset_plan(False)
    assert (plan.release, plan.core_clock) == (pytest.approx(2.5e-6), None)
    assert plan.fine_times[0] - plan.release == pytest.approx(12e-6)
    assert plan.stop - plan.fine_times[-1] == pytest.approx(1.5e-6)
    assert "clk_core" not in model_stimulus.offset_include(plan)


def test_a_comparator_beyond_the_staircase_fails_the_run():
    plan = model_stimulus.offset_plan(False, LOG5)
    times = plan.fine_times
    time = np.sort(np.concatenate([times - 0.4e-6, times, times + 0.9e-6]))
    delta = np.interp(time, times, plan.fine)
    waves = {"time": time, "vcal": 0.09 + delta, "vref": np.full(len(time), 0.09)}
    thresholds = np.full(31, -0.25e-3)
    thresholds[16] = 0.65e-3
    index = np.clip(np.searchsorted(times, time, side="right") - 1, 0, len(times) - 1)
    for n in range(1, 32):
        waves[f"out{n}"] = np.where(plan.fine[index] >= thresholds[n - 1], VDD, 0.0)
    with pytest.raises(finder.FinderError, match="trimmed threshold of comparator 17 has no sample at or above"):
        offset.thresholds(waves, times, VDD, "trimmed", 31)
    thresholds[16] = 0.55e-3
    waves["out17"] = np.where(plan.fine[index] >= thresholds[16], VDD, 0.0)
    found = offset.thresholds(waves, times, VDD, "trimmed", 31)
    assert found[16] == pytest.approx([0.5e-3, 0.6e-3])
    assert found[0] == pytest.approx([-0.3e-3, -0.2e-3])


# The model's outputs for 31 comparators

def transitions_text(count=31):
    lines = [f"current {n} {volts(n) / 144e3:.9g}" for n in range(1, count + 1)]
    lines += [f"transition {n} {volts(n):.9g}" for n in range(1, count + 1)]
    lines += [f"trim {n} 16" for n in range(1, count + 1)] + ["cal_cycles 11"]
    return "\n".join(lines) + "\n"


def test_transitions_of_31_comparators_are_read(tmp_path):
    (tmp_path / "t.txt").write_text(transitions_text())
    run = model_run.read_transitions(tmp_path / "t.txt", 31)
    assert run.transitions == pytest.approx(volts(np.arange(1, 32)), rel=1e-8)
    assert run.cal_cycles == 11 and len(run.codes) == 31


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("transition 31 ", "transition 32 "), "line 62 is garbled"),
    (lambda text: "\n".join(line for line in text.splitlines() if line != "trim 24 16") + "\n", "no trim 24"),
    (lambda text: text.replace("current 8 ", "current 8 x"), "line 8 is garbled"),
    (lambda text: transitions_text(15), "no current 16"),
    (lambda text: "", "no current 1"),
], ids=["transition 32", "missing trim", "garbled current", "15 comparators", "empty"])
def test_garbled_or_short_transitions_of_31_fail(tmp_path, edit, message):
    (tmp_path / "t.txt").write_text(edit(transitions_text()))
    with pytest.raises(model_stimulus.BenchError, match=message):
        model_run.read_transitions(tmp_path / "t.txt", 31)


def test_missing_transitions_file_fails(tmp_path):
    with pytest.raises(model_stimulus.BenchError, match="can't be read"):
        model_run.read_transitions(tmp_path / "none.txt", 31)


def test_led_figures_missing_fail(tmp_path):
    (tmp_path / "led.txt").write_text("led_pulses_max 1\nled_range_pulses_max 6\n")
    with pytest.raises(model_stimulus.BenchError, match="no led_start_miss_codes"):
        model_run.read_led(tmp_path / "led.txt")
    with pytest.raises(FileNotFoundError):
        model_run.read_led(tmp_path / "none.txt")


def test_decision_errors_clip_half_a_step_beyond_transitions_1_and_31():
    transistor = np.array([volts(1) + 0.5 * step(1), volts(20) + 0.3 * step(20), 0.05, 1.70])
    model = np.array([volts(1) + 0.3 * step(1), volts(20) + 0.5 * step(20), 0.06, 1.75])
    errors = model_run.decision_error_steps(transistor, model, law_log)
    assert errors[:2] == pytest.approx([0.2, 0.2], rel=1e-9)
    assert errors[2:] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert model_run.decision_error_steps(model, transistor, law_log) == pytest.approx(errors, rel=1e-12)


# The sweeps' linearity on the log law

def log_record(path, shift=None):
    """64 samples a code along the log law, with transition n moved by shift[n] local steps."""
    shift = shift or {}
    edges = np.array([volts(n) + shift.get(n, 0.0) * step(n) for n in range(1, 32)])
    vin = volts((np.arange(31 * 64 + 4) + 0.5) / 64)
    record.write(path, vin, np.searchsorted(edges, vin, side="right"))


def test_sweep_linearity_on_the_log_law(tmp_path):
    log_record(tmp_path / "r.csv", {9: 0.2, 22: -0.3})
    found = model_sweeps.transitions(tmp_path / "r.csv", LOG5)
    assert len(found.errors) == 31
    assert found.errors.argmax() == 21 and 0.3 <= found.errors.max() < 0.33
    assert 0.19 < found.offsets[8] < 0.21
    assert found.code_error == 1


def test_sweep_record_of_the_wrong_law_or_garbled_fails(tmp_path):
    log_record(tmp_path / "r.csv")
    with pytest.raises(record.RecordError, match="out of range"):
        model_sweeps.transitions(tmp_path / "r.csv", model_stimulus.BOAFLASH)
    text = (tmp_path / "r.csv").read_text().splitlines()
    (tmp_path / "g.csv").write_text("\n".join(text[:100] + ["100,0.2,x"] + text[101:]) + "\n")
    with pytest.raises(record.RecordError, match="garbled"):
        model_sweeps.transitions(tmp_path / "g.csv", LOG5)
    with pytest.raises(model_sweeps.SweepError, match="can't be read"):
        model_sweeps.transitions(tmp_path / "none.csv", LOG5)


# The bench's surroundings

def test_bench_wants_core_log_and_names_its_kinds(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(".subckt core in\n.ends\n.subckt frontend iin\n.ends\n")
    with pytest.raises(model_stimulus.BenchError, match="holds no core_log; the bench needs cell = \\[core_log, frontend\\]"):
        model_blocks.environment(LOG5)
    netlist.write_text(".subckt core_log in\n.ends\n.subckt slice a\n.ends\n.subckt frontend iin\n.ends\n")
    assert model_blocks.environment(LOG5) == {"core": "schematic", "frontend": "extracted"}
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(model_stimulus.BenchError, match="SIGNOFF_CORNER not set"):
        model_blocks.environment(LOG5)
