"""Model benches: the real-number model's parameters from block simulations, its own figures, and its agreement with the transistors.

Three block simulations at the corner give the parameters: the TIA's DC points, its step and LED
pulses from the dark, the core's tap ratios, preamp gain and trim steps at fixed trim codes, and
each comparator's threshold before and after the logic's search. `law` (bench model_law) runs the
model under the real logic against the law and the LED loop on it, and checks the model's TIA at
the LED loop's decision times against the transistors'. `agreement` (bench model) bisects the
model's transitions in photocurrent and takes the front end and the core on transistors at
photocurrents a few hundredths to a quarter of a local step either side of each of them. `log5`
(bench log5_model) does both for the 5-bit logarithmic variant from one set of block simulations,
with the transistors taken about transitions 1, 8, 16, 24 and 31 unless told otherwise.
"""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import detector_post, finder, law, law_log, model_params, offset, staircase, wave

COMPARATORS = len(law.TRANSITIONS)
BITS = model_params.BITS
PERIOD = 1e-6
STEP_DELAY = staircase.STEP_DELAY
STEP_EDGE = staircase.STEP_EDGE
MODEL_TB = Path("build/model/model_tb")
LED_TB = Path("build/model/led_loop_tb")
LED_OUT = "led_loop.txt"
LED_TRACE = "led_loop_trace.csv"
LED_FIGURES = ("led_pulses_max", "led_range_pulses_max", "led_start_miss_codes", "led_train_miss_codes",
               "led_motion_step_pulses")
CELLS = ("core", "frontend")
COSIM = Path("build/cosim/boaflash_cosim.so")
PARAMS = "model_params.txt"
TRANSITIONS = "model_transitions.txt"
# the ramp's transitions, "all" or a list such as 1,8,16,24,31, where the bench is not told otherwise
RAMP_ENV = "MODEL_RAMP_TRANSITIONS"

# TIA: photocurrent levels (time, current), the step last; each level is read 100 ns before the next.
# 0.67 uA has 3 us, because the TIA first comes out of saturation at 20 uA.
TIA_LEVELS = [(0.0, 0.0), (2e-6, 1e-6), (4e-6, 8e-6), (6e-6, 20e-6), (8e-6, 0.67e-6), (11e-6, 10e-6)]
TIA_STEP_END = 14e-6
TIA_MAX_STEP = 20e-9
TIA_READ = 100e-9

# LED pulses after 2 us of dark, as the LED loop drives them: each lasts two clock periods, lit
# LIGHT_DELAY after its first rising edge, decided on its second falling edge (1.4 us later, past
# the time from the dark that tia_step measures) and dark LIGHT_DELAY after that, until the next
# pulse. In range from the dark, clipped, and back in range after a clipped pulse.
PULSE_EDGE = 16e-6
PULSE_PERIOD = 2 * PERIOD
LIGHT_DELAY = 100e-9
DECISION_DELAY = PULSE_PERIOD - PERIOD / 2
PULSES = [0.67e-6, 0.67e-6, 10e-6, 10e-6, 0.67e-6, 200e-6, 2.5e-6, 40e-6, 2.5e-6, 0.2e-6, 0.8e-6, 2.5e-6]
TIA_STOP = PULSE_EDGE + len(PULSES) * PULSE_PERIOD + PERIOD

# trim: conditions (name, code, half-unit cell, vcal - vref), each held for one window
TRIM_WINDOW = 2e-6
TRIM_READ = 20e-9
GAIN_DELTA = 1e-3
TRIM_CONDITIONS = [
    ("base", 16, 0, 0.0),
    ("gain_up", 16, 0, GAIN_DELTA),
    ("gain_down", 16, 0, -GAIN_DELTA),
    ("bit0", 17, 0, 0.0),
    ("bit1", 18, 0, 0.0),
    ("bit2", 20, 0, 0.0),
    ("bit3", 24, 0, 0.0),
    ("below_bit4", 15, 0, 0.0),
    ("bit4", 31, 0, 0.0),
    ("half", 16, 1, 0.0),
]
# Bits 0 to 3 are set on top of 10000 and bit 4 on top of 01111, so every step is taken about
# the middle of the range, where the search ends.
STEP_PAIRS = [("base", "bit0"), ("base", "bit1"), ("base", "bit2"), ("base", "bit3"), ("below_bit4", "bit4")]

# offset: falling edges at OFFSET_CLOCK + (k + 1/2) PERIOD; the first is a warm-up decision.
# The untrimmed staircase checks the trim model and feeds the sweeps; the benches leave it out.
OFFSET_CLOCK = 2e-6
COARSE = np.round(np.arange(-16, 17, 2) * 1e-3, 6)
FINE = np.round(np.arange(-12, 13) * 1e-4, 6)
# cal_done rises 10.5 periods after release; the trimmed staircase starts 1.5 periods later
CAL_CYCLES = 12
FIRST_COARSE = OFFSET_CLOCK + 0.5 * PERIOD

# ramp: six photocurrents about each model transition, in local steps and in the order taken, so
# that each inner sample follows one on the other side of the transition. The outer pair sits at
# model_agreement's own 0.25 step, so any transistor transition within it reads at most 0.25.
RAMP_CLOCK = 2e-6
RAMP_RELEASE = RAMP_CLOCK + 1.5 * PERIOD
# first sample half a period after the first code, with the half-unit cells off
RAMP_START_CYCLES = 11
FIRST_SAMPLE = RAMP_RELEASE + RAMP_START_CYCLES * PERIOD
NEAR = (-0.25, 0.25, -0.12, 0.12, -0.04, 0.04)
# no sample within 30 mV of the TIA's own top
TOP_HEADROOM = 0.03

# a ramp that holds its trims: one warm-up decision, then the samples
HELD_FIRST = OFFSET_CLOCK + 0.5 * PERIOD


@dataclasses.dataclass(frozen=True, eq=False)
class Variant:
    """A variant as the model benches see it: its law, core and logic, the model's testbenches, and
    the timing of its runs."""
    name: str
    law: object
    core: str                # the core's cell
    code_bits: int
    logic: str               # the logic's include in benches/, and its d_cosim library
    cosim: Path
    testbenches: Path        # where make builds model_tb and led_loop_tb for the variant's count
    ramp: tuple              # the transitions that the ramp takes unless told otherwise
    fine: np.ndarray         # the offset run's trimmed staircase, and the sweeps'
    sweep_fine: np.ndarray
    cal_cycles: int          # reset release to the first trimmed sample, in periods
    tail: float              # last sample to the end of a clocked run, in periods
    core_wait: object        # release to the core's first falling edge on its own clock, or None
    held: bool               # the ramp holds the offset run's trims rather than calibrating again
    tia_max_step: float

    @property
    def count(self):
        return len(self.law.TRANSITIONS)

    @property
    def model_tb(self):
        return self.testbenches / "model_tb"

    @property
    def led_tb(self):
        return self.testbenches / "led_loop_tb"

    @property
    def ramp_deck(self):
        return "model_ramp_held" if self.held else "model_ramp"


BOAFLASH = Variant(name="boaflash", law=law, core="core", code_bits=4, logic="logic.inc", cosim=COSIM,
                   testbenches=MODEL_TB.parent, ramp=tuple(law.TRANSITIONS), fine=FINE, sweep_fine=FINE,
                   cal_cycles=CAL_CYCLES, tail=1.5, core_wait=None, held=False, tia_max_step=TIA_MAX_STEP)

# A clocked cycle of the whole log5 variant costs about 8 CPU-seconds, so its runs drop every
# decision that no figure uses. In the offset run reset is released at the first falling edge, and
# the core's own clock holds the latches in precharge while the logic counts out its reset
# synchroniser and two settling cycles: one warm-up decision, then the search's first, five periods
# after release. The first trimmed sample is the first decision with cal low, and each clocked run
# stops before the falling edge after its last read. The ramp holds the trims that the search
# found in the offset run, with cal low, so it needs no calibration of its own. The TIA run takes
# 50 ns steps, half the time points of 20 ns: at tt that moved the transresistance by 7 ppm, the
# offset by 8 uV, the time constant by 1 ns and each decision by 0.06 mV (0.003 step) at most.
LOG5 = Variant(name="log5", law=law_log, core="core_log", code_bits=5, logic="logic_log.inc",
               cosim=Path("build/cosim/boaflash_cosim_log.so"), testbenches=Path("build/model/log5"),
               ramp=(1, 8, 16, 24, 31),
               # the nominal runs' residual is -0.25 mV at every corner, 0.35 mV inside the ends; the
               # sweeps' mismatch draws spread wider
               fine=np.round(np.arange(-6, 7) * 1e-4, 6), sweep_fine=FINE,
               cal_cycles=10, tail=0.95, core_wait=4, held=True, tia_max_step=50e-9)


class BenchError(RuntimeError):
    pass


# PWL sources

def pwl(changes, scale="", edge=STEP_EDGE):
    """PWL corners for levels that change at the given times: [(time, level), ...], first at 0."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + edge, level)]
    factor = f"{{{scale}*" if scale else ""
    end = "}" if scale else ""
    return " ".join(f"{time:.9g} {factor}{level:.9g}{end}" for time, level in points)


def pulse_changes():
    """Photocurrent changes of the LED pulses: on and off."""
    changes = [(TIA_STEP_END, 0.0)]
    for k, current in enumerate(PULSES):
        edge = PULSE_EDGE + k * PULSE_PERIOD
        changes += [(edge + LIGHT_DELAY, current), (edge + DECISION_DELAY + LIGHT_DELAY, 0.0)]
    return changes


def decision_times():
    return PULSE_EDGE + DECISION_DELAY + PULSE_PERIOD * np.arange(len(PULSES))


def tia_changes():
    return TIA_LEVELS + pulse_changes()


def tia_include(max_step=TIA_MAX_STEP):
    lines = ["* Photocurrent staircase, LED pulses and timing for the model benches' TIA run.",
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_bench.py.",
             f".param tstop={TIA_STOP:g} tmax={max_step:g}",
             f"ipd in vss pwl({pwl(tia_changes())})"]
    return "\n".join(lines) + "\n"


def trim_times():
    """Read time of each trim condition, just before the next one starts."""
    return TRIM_WINDOW * (np.arange(len(TRIM_CONDITIONS)) + 1) - TRIM_READ


def trim_include():
    starts = TRIM_WINDOW * np.arange(len(TRIM_CONDITIONS))

    def changes(values):
        return [(t, v) for k, (t, v) in enumerate(zip(starts, values)) if k == 0 or v != values[k - 1]]

    lines = ["* Trim codes, half-unit cell and vcal for the model bench's trim run.",
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_bench.py.",
             f".param tstop={TRIM_WINDOW * len(TRIM_CONDITIONS):.9g}"]
    vcal = [law.VREF + delta for _, _, _, delta in TRIM_CONDITIONS]
    lines.append(f"vvcal vcal_source 0 pwl({pwl(changes(vcal))})")
    lines.append("rvcal vcal_source vcal 1k")
    for k in range(BITS):
        bits = [float((code >> k) & 1) for _, code, _, _ in TRIM_CONDITIONS]
        lines.append(f"vt{k} t{k} 0 pwl({pwl(changes(bits), 'vdd')})")
    half = [float(on) for _, _, on, _ in TRIM_CONDITIONS]
    lines.append(f"vhalf half 0 pwl({pwl(changes(half), 'vdd')})")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class OffsetPlan:
    coarse: np.ndarray
    coarse_times: np.ndarray
    release: float
    fine: np.ndarray
    fine_times: np.ndarray
    stop: float
    core_clock: object = None


def offset_plan(untrimmed, variant=BOAFLASH):
    """The offset run's staircases: the sweeps' (untrimmed and wide) or the bench's, and the first
    falling edge of the core's own clock where it waits for the search."""
    coarse = COARSE if untrimmed else COARSE[:0]
    fine = variant.sweep_fine if untrimmed else variant.fine
    coarse_times = FIRST_COARSE + PERIOD * np.arange(len(coarse))
    wait = variant.core_wait is not None and not len(coarse)
    release = (FIRST_COARSE - PERIOD if wait else FIRST_COARSE) + len(coarse) * PERIOD
    fine_times = release + variant.cal_cycles * PERIOD + PERIOD * np.arange(len(fine))
    core_clock = release + variant.core_wait * PERIOD if wait else None
    return OffsetPlan(coarse, coarse_times, release, fine, fine_times, fine_times[-1] + variant.tail * PERIOD,
                      core_clock)


def offset_include(plan):
    samples = [(plan.coarse_times, plan.coarse), (np.array([plan.release]), np.zeros(1)),
               (plan.fine_times, plan.fine)]
    changes = [(0.0, law.VREF + (plan.coarse[0] if len(plan.coarse) else 0.0))]
    for times, deltas in samples:
        for time, delta in zip(times, deltas):
            if time - PERIOD + STEP_DELAY > 0:
                changes.append((time - PERIOD + STEP_DELAY, law.VREF + delta))
    lines = ["* vcal staircases and timing for the model benches' offset run.",
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_bench.py.",
             f".param tper={PERIOD:g} tclk={OFFSET_CLOCK:g} trel={plan.release:.9g} tstop={plan.stop:.9g}",
             f"vcal vcal_source 0 pwl({pwl(changes)})"]
    if plan.core_clock is not None:
        lines += ["* the core's clock, in step with clk and held high until the search's warm-up decision",
                  f"vclkcore clk_core_source 0 pulse({{vdd}} 0 {plan.core_clock:.9g} 1n 1n {{tper/2-1n}} {{tper}})",
                  "rclkcore clk_core_source clk_core 1k"]
    return "\n".join(lines) + "\n"


def window_currents(model_i, rt, top_i, law=law, numbers=None):
    """Photocurrents about the model's transitions (every one of the law's, or those numbered), in
    the order taken.

    Offsets are local steps at the ladder input, taken to photocurrent through the transresistance.
    """
    numbers = law.TRANSITIONS if numbers is None else numbers
    if len(model_i) != len(numbers):
        raise BenchError(f"{len(model_i)} model transitions for the ramp's {len(numbers)}")
    levels = []
    for n, middle in zip(numbers, model_i):
        levels += [middle + offset * law.local_step_v(n) / rt for offset in NEAR]
    return np.minimum(levels, top_i)


def ramp_times(count, variant=BOAFLASH):
    return (HELD_FIRST if variant.held else FIRST_SAMPLE) + PERIOD * np.arange(count)


def ramp_include(levels, variant=BOAFLASH):
    times = ramp_times(len(levels), variant)
    stop = times[-1] + variant.tail * PERIOD
    points = " ".join(f"{time:.9g} {level:.9g}" for time, level in staircase.corners(times, levels))
    clock = f"tclk={OFFSET_CLOCK:g}" if variant.held else f"tclk={RAMP_CLOCK:g} trel={RAMP_RELEASE:.9g}"
    lines = ["* Photocurrents about the model's transitions, and timing, for the model bench's ramp.",
             "* Generated by `python3 -m boaflash.model_bench` from the model's transitions at this corner.",
             f".param tper={PERIOD:g} {clock}",
             f".param tfirst={times[0]:.9g} tstop={stop:.9g} nsamples={len(levels)}",
             f"iph iin 0 pwl({points})"]
    return "\n".join(lines) + "\n"


# Parameters from the block simulations

def settle_tau(time, out, start, end):
    """Time from the step to 1/e of it left, the TIA's settling as one time constant.

    The closed loop rings a little (about 4 % overshoot at tt), so no single exponential fits its
    tail, and the 63 % point stands for it. The final value is read TIA_READ before end.
    """
    final = np.interp(end - TIA_READ, time, out)
    grid = np.arange(start, end - TIA_READ, 1e-9)
    error = np.interp(grid, time, out) - final
    if error[0] == 0:
        raise BenchError("the TIA's output did not move at the step")
    inside = np.flatnonzero(np.abs(error) <= abs(error[0]) / np.e)
    if len(inside) == 0:
        raise BenchError("the TIA's output never came within 1/e of its final value")
    return float(grid[inside[0]] - start)


def tia_params(waves):
    """Transresistance and offset through 1 and 8 uA, the output at 0 and 20 uA, and the settling."""
    reads = [time - TIA_READ for time, _ in TIA_LEVELS[1:]]
    out = wave.at(waves, "out", reads)
    levels = {current: v for (_, current), v in zip(TIA_LEVELS, out)}
    rt = (levels[8e-6] - levels[1e-6]) / 7e-6
    step = TIA_LEVELS[-1][0] + STEP_EDGE / 2
    return {
        "tia_rt": rt,
        "tia_voff": levels[1e-6] - rt * 1e-6,
        "tia_vmin": levels[0.0],
        "tia_vmax": levels[20e-6],
        "tia_tau": settle_tau(waves["time"], waves["out"], step, TIA_STEP_END),
    }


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


def preamp_name(n, side, schematic):
    return f"xcore.xs{n}.p{side}" if schematic else f"xcore.xs{n}_p{side}"


def trim_params(waves, schematic=False, count=COMPARATORS):
    """Tap ratios, and each slice's gain, trim steps and half-unit cell, as thresholds of tap minus vref."""
    times = dict(zip([name for name, *_ in TRIM_CONDITIONS], trim_times()))
    vin = wave.at(waves, "in", [times["base"]])[0]
    if vin <= 0:
        raise BenchError(f"the ladder input is at {vin} V")
    found = {"vref": float(wave.at(waves, "vref", [times["base"]])[0])}
    for n in range(1, count + 1):
        found[f"ratio_{n}"] = float(wave.at(waves, f"xcore.tap{n}", [times["base"]])[0] / vin)
    gains = []
    for n in range(1, count + 1):
        plus = wave.at(waves, preamp_name(n, "p", schematic), list(times.values()))
        minus = wave.at(waves, preamp_name(n, "n", schematic), list(times.values()))
        out = dict(zip(times, plus - minus))
        gain = (out["gain_up"] - out["gain_down"]) / (2 * GAIN_DELTA)
        if gain <= 0:
            raise BenchError(f"slice {n}'s preamp output falls as vcal rises (gain {gain:.3g})")
        gains.append(gain)
        for k, (before, after) in enumerate(STEP_PAIRS):
            found[f"step_{n}_{k}"] = float(-(out[after] - out[before]) / gain)
        found[f"half_{n}"] = float((out["half"] - out["base"]) / gain)
    return found, np.array(gains)


def codes_at(waves, vdd, time, count=COMPARATORS):
    """Each comparator's trim code at one time, from the logic's outputs."""
    codes = np.zeros(count, dtype=int)
    for bit in range(BITS * count):
        high = wave.at(waves, f"trim{bit}", [time])[0] > vdd / 2
        codes[bit // BITS] += int(high) << (bit % BITS)
    return codes


def code_bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


def offset_results(waves, vdd, plan, count=COMPARATORS):
    """Untrimmed (when planned) and trimmed threshold brackets, and the codes that the logic's search found.

    cal_done rises on the rising edge after the first decision taken with cal low, which is when
    the trims are final, so it must be high when the first trimmed sample's decision is read.
    """
    first = plan.fine_times[0]
    if wave.at(waves, "cal_done", [first + 0.9 * PERIOD])[0] < vdd / 2:
        raise BenchError("calibration had not finished by the first trimmed sample")
    untrimmed = offset.thresholds(waves, plan.coarse_times, vdd, "untrimmed", count) if len(plan.coarse) else None
    trimmed = offset.thresholds(waves, plan.fine_times, vdd, "trimmed", count)
    return untrimmed, trimmed, codes_at(waves, vdd, first, count)


def offsets(steps, trimmed, codes):
    """vos_n, so that the model's threshold at the found code, half-unit cell off, is the measured one."""
    return {f"vos_{n}": float(np.mean(trimmed[n - 1]) - code_bits(codes[n - 1]) @ steps[n - 1])
            for n in range(1, len(codes) + 1)}


def comparators(values):
    return range(1, int(values["comparators"]) + 1)


def step_matrix(values):
    return np.array([[values[f"step_{n}_{k}"] for k in range(BITS)] for n in comparators(values)])


def untrimmed_prediction(values):
    """The model's threshold at code 10000 with the half-unit cell on, as in reset."""
    return np.array([values[f"vos_{n}"] + values[f"step_{n}_4"] - values[f"half_{n}"] for n in comparators(values)])


# The model's run

TB_LINE = re.compile(r"^(current|transition|trim) (\d+) (\S+)$|^cal_cycles (\d+)$")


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


# Figures

def law_error_steps(model_v, law=law):
    """Each of the model's transitions at the ladder input against the law, in local steps."""
    if len(model_v) != len(law.TRANSITIONS):
        raise BenchError(f"{len(model_v)} model transitions for the law's {len(law.TRANSITIONS)}")
    return np.array([abs(v - law.transition_v(n)) / law.local_step_v(n) for n, v in zip(law.TRANSITIONS, model_v)])


def trim_range_mv(values):
    """Least trim range over the comparators, in mV each way: half the sum of the five bit steps."""
    return min(sum(values[f"step_{n}_{k}"] for k in range(BITS)) / 2 for n in comparators(values)) * 1e3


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


def brackets(level, code, numbers=law.TRANSITIONS):
    """The transistors' bracket of each transition: highest sample below it and lowest at or above it."""
    return np.array([finder.bracket(level, code >= n, f"the transistors' transition {n}") for n in numbers])


def agreement_steps(model_i, found, rt, law=law, numbers=None):
    """Each transition's bracket midpoint in photocurrent against the model's plus half the bracket,
    in local steps at the ladder input through the transresistance rt; every transition of the law,
    or those numbered."""
    numbers = list(law.TRANSITIONS if numbers is None else numbers)
    found = np.asarray(found, dtype=float)
    model_i = np.asarray(model_i, dtype=float)
    if found.shape != (len(numbers), 2) or model_i.shape != (len(numbers),) or not rt > 0:
        raise BenchError(f"agreement wants {len(numbers)} brackets, {len(numbers)} model transitions and a "
                         f"positive transresistance, not {found.shape}, {model_i.shape} and {rt}")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(model_i))):
        raise BenchError("agreement: a transition or bracket is not a number")
    middle = found.mean(axis=1)
    half = np.abs(found[:, 1] - found[:, 0]) / 2
    steps = np.array([law.local_step_v(n) for n in numbers]) / rt
    return (np.abs(middle - model_i) + half) / steps


def worst(figures, numbers=None):
    """The largest figure and its transition (counted from 1, or from the numbers given)."""
    k = int(np.argmax(figures))
    return float(figures[k]), (k + 1 if numbers is None else int(numbers[k]))


# Runs

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open|^Undefined parameter|can't find|is not a valid")


class Runner:
    def __init__(self, folder, header, netlist, root, variant=BOAFLASH):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.variant = variant
        self.cpu = []

    def child_cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def deck(self, name, include_text, core_text):
        """Write the template benches/NAME.sp with the corner's header and netlist, its include, and
        the core's instance with the vectors that the deck writes (NAME_core.inc)."""
        template = (self.root / "benches" / f"{name}.sp").read_text().split("\n", 1)
        (self.folder / f"{name}.inc").write_text(include_text)
        (self.folder / f"{name}_core.inc").write_text(core_text)
        text = f"{template[0]}\n.include {self.header}\n.include {self.netlist}\n{template[1]}"
        (self.folder / f"{name}.sp").write_text(text)

    def ngspice(self, name):
        before = self.child_cpu()
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        cpu = self.child_cpu() - before
        text = log.read_text(errors="replace")
        points = re.search(r"time_points = (\S+)", text)
        points = int(float(points.group(1))) if points else None
        self.cpu.append((name, cpu, points))
        print(f"# {name}: {cpu:.1f} s CPU, {points} time points")
        bad = [line for line in text.splitlines() if ERROR.search(line)]
        if status != 0 or bad:
            raise BenchError(f"ngspice {name} failed (exit {status}): {'; '.join(bad[:3]) or 'see ' + log.name}")
        return wave.read(self.folder / f"{name}_waves.txt")

    def testbench(self, path, what, arguments):
        """Run one of the model's testbenches, with its CPU time, from the run's folder."""
        tb = self.root / path
        if not tb.exists():
            raise BenchError(f"{path} is missing; `make all` builds it")
        name = tb.name
        before = self.child_cpu()
        with open(self.folder / f"{name}.log", "w") as stream:
            status = subprocess.run([str(tb), "+verilator+quiet", *arguments], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        self.cpu.append((name, self.child_cpu() - before, None))
        if status != 0:
            log = (self.folder / f"{name}.log").read_text(errors="replace").strip().splitlines()
            raise BenchError(f"{what} failed (exit {status}): {log[-1] if log else 'no output'}")

    def model(self, params, out):
        self.testbench(self.variant.model_tb, "the model's run", [f"+params={params}", f"+out={out}"])
        return read_transitions(out, self.variant.count)

    def led_loop(self, params):
        self.testbench(self.variant.led_tb, "the LED loop's run",
                       [f"+params={params}", f"+out={LED_OUT}", f"+trace={LED_TRACE}"])
        return read_led(self.folder / LED_OUT)

    def cpu_seconds(self):
        return sum(cpu for _, cpu, _ in self.cpu)

    def print_cpu(self):
        total = self.cpu_seconds()
        print("# CPU: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu, _ in self.cpu)
              + f"; {total:.1f} s ({total / 60:.2f} min) in all")


def environment(variant=BOAFLASH):
    """Whether the core and the front end in the corner's netlist are schematics or extractions."""
    # SPICE_USERINIT_DIR carries signoff's ngspice settings, among them the kit's compatibility mode
    wanted = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
              "SPICE_USERINIT_DIR"]
    missing = [name for name in wanted if not os.environ.get(name)]
    cells = (variant.core, "frontend")
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff with cell = [{', '.join(cells)}]")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    absent = [cell for cell in cells if f".subckt {cell} " not in netlist]
    if absent:
        raise BenchError(f"the netlist holds no {', '.join(absent)}; the bench needs cell = [{', '.join(cells)}]")
    return {name: "schematic" if f"\n.subckt {inner} " in netlist else "extracted"
            for name, inner in (("core", "slice"), ("frontend", "tia"))}


def logic_include(root, variant=BOAFLASH):
    if not (root / variant.cosim).exists():
        raise BenchError(f"{variant.cosim} is missing; `make all` builds it")
    return (root / "benches" / variant.logic).read_text().replace("$ROOT", str(root))


# The core in each deck

def continued(words, per_line):
    return [f"+ {' '.join(words[k:k + per_line])}" for k in range(0, len(words), per_line)]


def core_instance(ports, trims, outputs, variant):
    """The core's instance: its ports up to vss, then every comparator's five trim bits and its output."""
    return "\n".join([f"xcore {ports}"] + continued(trims, 15) + continued(outputs, 16) + [f"+ {variant.core}"])


def vector_list(vectors):
    """An ngspice variable that the deck's control block saves and writes: $bench_vectors."""
    return "\n".join([".control", "set bench_vectors = ("] + continued(vectors, 8) + ["+ )", ".endc"])


def core_include(deck, variant, schematic=False, codes=(), clock="clk"):
    """The core's instance in each deck, and the vectors that the deck writes; a ramp that holds
    its trims takes the codes found, and an offset run whose core waits for the search its own clock."""
    count, bits = variant.count, variant.code_bits
    numbers = range(1, count + 1)
    trim_nodes = [f"trim{k}" for k in range(BITS * count)]
    trim_vectors = [f"v({node})" for node in trim_nodes]
    loads = ["* the code's bits and cal_done, loaded as the LED DAC's inputs would load them"]
    loads += [f"ccode{k} code{k} 0 10f" for k in range(bits)] + ["ccaldone cal_done 0 10f"]
    if deck == "model_tia":
        # trims at 10000, the half-unit cells off, input switches on the taps
        trims = ["lo", "lo", "lo", "lo", "hi"] * count
        lines = [core_instance("out vref vref lo lo clk vbp vbpc vbn vbt vdd vss", trims,
                               [f"c{n}" for n in numbers], variant)]
    elif deck == "model_trim":
        vectors = ["v(in)", "v(vref)", "v(vcal)"] + [f"v(xcore.tap{n})" for n in numbers]
        vectors += [f"v({preamp_name(n, side, schematic)})" for n in numbers for side in "pn"]
        trims = [f"t{k}" for k in range(BITS)] * count
        lines = [core_instance("in vref vcal hi half hi vbp vbpc vbn vbt vdd 0", trims, [f"out{n}" for n in numbers],
                               variant), vector_list(vectors)]
    elif deck == "model_offset":
        vectors = ["v(vcal)", "v(vref)", "v(cal_done)"] + [f"v(out{n})" for n in numbers] + trim_vectors
        lines = [core_instance(f"in vref vcal calhold cal {clock} vbp vbpc vbn vbt vdd 0", trim_nodes,
                               [f"out{n}" for n in numbers], variant), *loads, vector_list(vectors)]
    elif deck == "model_ramp":
        vectors = ["v(in)"] + [f"v(code{k})" for k in range(bits)] + ["v(cal_done)"] + trim_vectors
        lines = [core_instance("in vref vref cal cal clk vbp vbpc vbn vbt vdd 0", trim_nodes,
                               [f"out{n}" for n in numbers], variant), *loads, vector_list(vectors)]
    elif deck == "model_ramp_held":
        # each trim bit on hi or lo at the code found; ngspice renames a late port named vdd
        trims = ["hi" if code >> k & 1 else "lo" for code in codes for k in range(BITS)]
        vectors = ["v(in)"] + [f"v(out{n})" for n in numbers]
        lines = [core_instance("in vref vref lo lo clk vbp vbpc vbn vbt vdd 0", trims,
                               [f"out{n}" for n in numbers], variant), vector_list(vectors)]
    else:
        raise BenchError(f"no core for the deck {deck}")
    if deck == "model_ramp_held" and len(codes) != count:
        raise BenchError(f"{len(codes)} trim codes for {count} comparators")
    head = [f"* The {variant.core} core in {deck}, {count} comparators, and the vectors that the deck writes.",
            "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_bench.py."]
    return "\n".join(head + lines) + "\n"


# Tables

def print_parameters(values, gains, untrimmed, trimmed, codes):
    print(f"TIA: {values['tia_rt'] / 1e3:.2f} kOhm, offset {values['tia_voff'] * 1e3:.3f} mV, "
          f"{values['tia_vmin'] * 1e3:.2f} to {values['tia_vmax']:.4f} V, time constant {values['tia_tau'] * 1e9:.1f} ns")
    print(f"{'n':>3} {'ratio':>9} {'gain':>6} {'step0':>7} {'step1':>7} {'step2':>7} {'step3':>7} "
          f"{'step4':>7} {'half':>6} {'code':>5} {'trimmed':>8} {'vos':>8}  (mV)")
    for n in comparators(values):
        steps = " ".join(f"{values[f'step_{n}_{k}'] * 1e3:7.3f}" for k in range(BITS))
        print(f"{n:>3} {values[f'ratio_{n}']:9.6f} {gains[n - 1]:6.2f} {steps} {values[f'half_{n}'] * 1e3:6.3f} "
              f"{codes[n - 1]:>5} {np.mean(trimmed[n - 1]) * 1e3:8.3f} {values[f'vos_{n}'] * 1e3:8.3f}")
    if untrimmed is None:
        return
    predicted = untrimmed_prediction(values)
    print("# check: untrimmed threshold (code 10000, half-unit cell on) against the model, mV")
    print(f"{'n':>3} {'measured':>9} {'bracket':>8} {'model':>8} {'difference':>11}")
    for n in comparators(values):
        middle, half = np.mean(untrimmed[n - 1]), abs(np.diff(untrimmed[n - 1])[0]) / 2
        print(f"{n:>3} {middle * 1e3:9.2f} {half * 1e3:8.2f} {predicted[n - 1] * 1e3:8.3f} "
              f"{(predicted[n - 1] - middle) * 1e3:11.3f}")


def print_agreement(model, found, vin, rt, ramp_codes, codes, law=law, numbers=None):
    """The table of transitions in photocurrent; the signed offset is the bracket midpoint's, the
    figure adds half the bracket. vin is the transistors' ladder input at the samples either side."""
    numbers = list(law.TRANSITIONS if numbers is None else numbers)
    agreement = agreement_steps(model.currents[np.array(numbers) - 1], found, rt, law, numbers)
    print(f"{'n':>3} {'law mV':>8} {'model uA':>10} {'below uA':>10} {'above uA':>10} {'ladder mV':>19} "
          f"{'offset':>7} {'figure':>7} {'codes: offset':>14} {'model':>6} {'ramp':>5}")
    for row, n in enumerate(numbers):
        k = n - 1
        offset_steps = (found[row].mean() - model.currents[k]) * rt / law.local_step_v(n)
        ladder = f"{vin[row, 0] * 1e3:9.3f} {vin[row, 1] * 1e3:9.3f}"
        print(f"{n:>3} {law.transition_v(n) * 1e3:8.3f} {model.currents[k] * 1e6:10.5f} "
              f"{found[row, 0] * 1e6:10.5f} {found[row, 1] * 1e6:10.5f} {ladder:>19} {offset_steps:7.4f} "
              f"{agreement[row]:7.4f} {codes[k]:>14} {model.codes[k]:>6} {ramp_codes[k]:>5}")
    return agreement


def print_decisions(transistor_v, model_v, errors):
    print("# TIA at each LED pulse's decision: transistors against the model")
    print(f"{'pulse':>5} {'uA':>7} {'transistors mV':>15} {'model mV':>9} {'steps':>7}")
    for k, current in enumerate(PULSES):
        print(f"{k:>5} {current * 1e6:7.2f} {transistor_v[k] * 1e3:15.3f} {model_v[k] * 1e3:9.3f} {errors[k]:7.4f}")


# Benches

@dataclasses.dataclass
class Blocks:
    runner: Runner
    values: dict
    untrimmed: np.ndarray
    trimmed: np.ndarray
    codes: list
    tia_waves: dict


def block_parameters(folder, root, command, untrimmed=False, variant=BOAFLASH):
    """The TIA, trim and offset decks at the corner, and the parameter file that they give."""
    kinds = environment(variant)
    schematic = kinds["core"] == "schematic"
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, variant)
    (folder / "model_logic.inc").write_text(logic_include(root, variant))

    runner.deck("model_tia", tia_include(variant.tia_max_step), core_include("model_tia", variant))
    tia_waves = runner.ngspice("model_tia")
    values = {"comparators": variant.count, **tia_params(tia_waves)}
    runner.deck("model_trim", trim_include(), core_include("model_trim", variant, schematic))
    found, gains = trim_params(runner.ngspice("model_trim"), schematic, variant.count)
    values.update(found)
    plan = offset_plan(untrimmed, variant)
    clock = "clk" if plan.core_clock is None else "clk_core"
    runner.deck("model_offset", offset_include(plan), core_include("model_offset", variant, clock=clock))
    untrimmed, trimmed, codes = offset_results(runner.ngspice("model_offset"), vdd, plan, variant.count)
    values.update(offsets(step_matrix(values), trimmed, codes))

    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    title = "boaflash" if variant is BOAFLASH else f"boaflash {variant.name}"
    model_params.write(folder / PARAMS, values, [
        f"{title} model parameters at {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C), mismatch seed {seed}",
        f"Generated by `{command}` from its block simulations of the {kinds['frontend']} front end "
        f"and the {kinds['core']} core"])
    print_parameters(values, gains, untrimmed, trimmed, codes)
    return Blocks(runner, values, untrimmed, trimmed, codes, tia_waves)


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


def held_sample(waves, vdd, times, count):
    """The ladder input at each sample, and its code as the encoder counts it: the comparators that
    are high, read as the logic reads them, just before the next falling edge."""
    vin = wave.at(waves, "in", times)
    code = sum((wave.at(waves, f"out{n}", times + 0.9 * PERIOD) > vdd / 2).astype(int) for n in range(1, count + 1))
    return vin, code


def agreement_figures(blocks, model, numbers, variant):
    """The front end and the core on transistors about the model's transitions, and the agreement."""
    runner, values = blocks.runner, blocks.values
    vdd = float(os.environ["SIGNOFF_VDD"])
    rt = values["tia_rt"]
    top = (values["tia_vmax"] - TOP_HEADROOM - values["tia_voff"]) / rt
    levels = window_currents(model.currents[np.array(numbers) - 1], rt, top, variant.law, numbers)
    deck = variant.ramp_deck
    runner.deck(deck, ramp_include(levels, variant), core_include(deck, variant, codes=blocks.codes))
    waves = runner.ngspice(deck)
    times = ramp_times(len(levels), variant)
    if variant.held:
        vin, code = held_sample(waves, vdd, times, variant.count)
        ramp_codes = blocks.codes
    else:
        vin, code = detector_post.sample(waves, vdd, times, "in", variant.code_bits)
        ramp_codes = codes_at(waves, vdd, times[0], variant.count)
    found = brackets(levels, code, numbers)
    ladder = np.array([[vin[np.flatnonzero(levels == edge)[0]] for edge in pair] for pair in found])
    return print_agreement(model, found, ladder, rt, ramp_codes, blocks.codes, variant.law, numbers)


def print_figures(blocks, law_found=None, agreement=None, numbers=None):
    """The bench's figures, each as name = value."""
    blocks.runner.print_cpu()
    if law_found is not None:
        print(f"law_error_steps = {worst(law_found.law_error)[0]:.4f}")
        print(f"model_cal_cycles = {law_found.model.cal_cycles}")
        print(f"trim_range_mv = {trim_range_mv(blocks.values):.3f}")
        print(f"tia_decision_error_steps = {float(law_found.decision_errors.max()):.4f}")
        for name in LED_FIGURES:
            print(f"{name} = {law_found.led[name]}")
    if agreement is not None:
        figure, n = worst(agreement, numbers)
        print(f"agreement_worst_transition = {n}")
        print(f"agreement_steps = {figure:.4f}")


def run_law(folder, root, numbers):
    """model_law: the model against the law, its trim range, its TIA at the LED loop's decisions, and the LED loop."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench law")
    print_figures(blocks, law_found=law_figures(blocks, folder, BOAFLASH))


def run_agreement(folder, root, numbers):
    """model: the model's transitions in photocurrent against the front end and core on transistors."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench agreement")
    model = blocks.runner.model(folder / PARAMS, folder / TRANSITIONS)
    print_figures(blocks, agreement=agreement_figures(blocks, model, numbers, BOAFLASH), numbers=numbers)


def run_log5(folder, root, numbers):
    """log5_model: the log5 variant's model against its law and LED loop, and against its transistors
    in photocurrent about the transitions numbered, from one set of block simulations."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench log5", variant=LOG5)
    found = law_figures(blocks, folder, LOG5)
    agreement = agreement_figures(blocks, found.model, numbers, LOG5)
    print(f"ramp_transitions = {len(numbers)}")
    print_figures(blocks, found, agreement, numbers)


BENCHES = {"law": (run_law, BOAFLASH), "agreement": (run_agreement, BOAFLASH), "log5": (run_log5, LOG5)}


def ramp_numbers(text, variant):
    """The ramp's transitions from "all", "" (the variant's own) or a comma list."""
    if not text:
        return list(variant.ramp)
    if text == "all":
        return list(variant.law.TRANSITIONS)
    try:
        numbers = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise BenchError(f"the ramp's transitions {text!r} are not 'all' or numbers such as 1,8,16") from None
    if not numbers or numbers[0] < 1 or numbers[-1] > variant.count:
        raise BenchError(f"the ramp's transitions {text!r} are not among 1 to {variant.count}")
    return numbers


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--transitions", default=os.environ.get(RAMP_ENV, ""),
                        help=f"the ramp's transitions: all, or a list such as 1,8,16,24,31 (default ${RAMP_ENV}, "
                             "or every transition for the 4-bit and 1,8,16,24,31 for log5)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    run, variant = BENCHES[arguments.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder, Path.cwd(), ramp_numbers(arguments.transitions, variant))
    except (BenchError, wave.WaveError, finder.FinderError, model_params.ParamsError, OSError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
