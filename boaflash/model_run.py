"""The real-number model's runs: its transitions under the logic, its TIA at the LED loop's decisions and
the LED loop."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import law, wave
from .model_stimulus import (
    BITS, BenchError, COMPARATORS, PARAMS, PULSES, STEP_EDGE, TIA_LEVELS, TRANSITIONS, decision_times,
    pulse_changes)


LED_OUT = "led_loop.txt"
LED_TRACE = "led_loop_trace.csv"
LED_FIGURES = ("led_pulses_max", "led_range_pulses_max", "led_start_miss_codes", "led_train_miss_codes",
               "led_motion_step_pulses")
TB_LINE = re.compile(r"^(current|transition|trim) (\d+) (\S+)$|^cal_cycles (\d+)$")


# Outputs of the model's testbenches

@dataclasses.dataclass
class ModelRun:
    currents: np.ndarray
    transitions: np.ndarray
    codes: np.ndarray
    cal_cycles: int


def read_transitions(path, count=COMPARATORS):
    """The model testbench's output: every transition's photocurrent, ladder input and trim code."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: can't be read: {error}") from None
    found = {"current": {}, "transition": {}, "trim": {}}
    cycles = None
    for number, line in enumerate(lines, start=1):
        match = TB_LINE.match(line.strip())
        try:
            if not match:
                raise ValueError
            if match.group(4) is not None:
                cycles = int(match.group(4))
                continue
            kind, n = match.group(1), int(match.group(2))
            if not 1 <= n <= count or n in found[kind]:
                raise ValueError
            if kind == "trim":
                found[kind][n] = int(match.group(3))
                if not 0 <= found[kind][n] < 2 ** BITS:
                    raise ValueError
            else:
                found[kind][n] = float(match.group(3))
                if not np.isfinite(found[kind][n]) or found[kind][n] <= 0:
                    raise ValueError
        except ValueError:
            raise BenchError(f"{path}: line {number} is garbled: {line!r}") from None
    numbers = range(1, count + 1)
    missing = [f"{kind} {n}" for kind in found for n in numbers if n not in found[kind]]
    missing += ["cal_cycles"] if cycles is None else []
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return ModelRun(*(np.array([found[kind][n] for n in numbers]) for kind in found), cycles)


def read_led(path):
    """The LED loop's figures, each a count, all of them present once."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if fields and fields[0] == "start":
            continue
        if len(fields) != 2 or fields[0] not in LED_FIGURES or fields[0] in figures or not fields[1].isdigit():
            raise BenchError(f"{path}: line {number} is garbled: {line!r}")
        figures[fields[0]] = int(fields[1])
    missing = [name for name in LED_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return figures


# The model's TIA at the LED loop's decisions

def model_tia(values, changes, times):
    """The model's TIA output at the given times, for photocurrent changes [(time, level)] as the
    bench's sources make them (each change in a STEP_EDGE ramp), as model/boaflash_model.sv works
    it out: one time constant toward the clipped level from the change's midpoint."""
    def target(current):
        return min(max(values["tia_rt"] * current + values["tia_voff"], values["tia_vmin"]), values["tia_vmax"])

    events = [(time + (STEP_EDGE / 2 if k else 0.0), level) for k, (time, level) in enumerate(changes)]
    found = []
    for time in times:
        start_t, start_v = events[0][0], target(events[0][1])
        aim = start_v
        for change, level in events[1:]:
            if change > time:
                break
            start_v = aim + (start_v - aim) * np.exp(-(change - start_t) / values["tia_tau"])
            start_t, aim = change, target(level)
        found.append(aim + (start_v - aim) * np.exp(-(time - start_t) / values["tia_tau"]))
    return np.array(found)


def decision_error_steps(transistor_v, model_v, law=law):
    """Difference at each decision in local steps of the model's code, both clipped to half a step
    beyond the first and the last transition, since beyond them the code no longer moves."""
    first, last = law.TRANSITIONS[0], law.TRANSITIONS[-1]
    low = float(law.transition_v(first)) - law.local_step_v(first) / 2
    high = float(law.transition_v(last)) + law.local_step_v(last) / 2
    transistor_v = np.clip(transistor_v, low, high)
    model_v = np.clip(model_v, low, high)
    codes = np.clip(law.law_code(model_v), first, last)
    steps = np.array([law.local_step_v(n) for n in codes])
    return np.abs(transistor_v - model_v) / steps


def tia_decisions(waves, values):
    """The transistors' and the model's TIA output at each LED pulse's decision."""
    times = decision_times()
    changes = [(0.0, TIA_LEVELS[-1][1])] + pulse_changes()
    return wave.at(waves, "out", times), model_tia(values, changes, times)


def print_decisions(transistor_v, model_v, errors):
    print("# TIA at each LED pulse's decision: transistors against the model")
    print(f"{'pulse':>5} {'uA':>7} {'transistors mV':>15} {'model mV':>9} {'steps':>7}")
    for k, current in enumerate(PULSES):
        print(f"{k:>5} {current * 1e6:7.2f} {transistor_v[k] * 1e3:15.3f} {model_v[k] * 1e3:9.3f} {errors[k]:7.4f}")


# Figures against the law

def law_error_steps(model_v, law=law):
    """Each of the model's transitions at the ladder input against the law, in local steps."""
    if len(model_v) != len(law.TRANSITIONS):
        raise BenchError(f"{len(model_v)} model transitions for the law's {len(law.TRANSITIONS)}")
    return np.array([abs(v - law.transition_v(n)) / law.local_step_v(n) for n, v in zip(law.TRANSITIONS, model_v)])


@dataclasses.dataclass
class LawFigures:
    model: ModelRun
    law_error: np.ndarray
    decision_errors: np.ndarray
    led: dict


def law_figures(blocks, folder, variant):
    """The model under the logic against the law, its TIA at the LED loop's decisions, and the LED loop."""
    runner, values = blocks.runner, blocks.values
    model = runner.model(folder / PARAMS, folder / TRANSITIONS)
    transistor_v, model_v = tia_decisions(blocks.tia_waves, values)
    errors = decision_error_steps(transistor_v, model_v, variant.law)
    print_decisions(transistor_v, model_v, errors)
    led = runner.led_loop(folder / PARAMS)
    return LawFigures(model, law_error_steps(model.transitions, variant.law), errors, led)
