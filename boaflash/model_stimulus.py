"""Stimulus of the model benches' decks: timing, PWL sources, and the core and logic in each deck."""

import dataclasses
from pathlib import Path

import numpy as np

from . import law, law_log, model_params, staircase


COMPARATORS = len(law.TRANSITIONS)
BITS = model_params.BITS
PERIOD = 1e-6
STEP_DELAY = staircase.STEP_DELAY
STEP_EDGE = staircase.STEP_EDGE
MODEL_TB = Path("build/model/model_tb")
LED_TB = Path("build/model/led_loop_tb")
COSIM = Path("build/cosim/boaflash_cosim.so")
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
PARAMS = "model_params.txt"
TRANSITIONS = "model_transitions.txt"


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
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_stimulus.py.",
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
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_stimulus.py.",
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
             "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_stimulus.py.",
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


# The core and the logic in each deck

def preamp_name(n, side, schematic):
    return f"xcore.xs{n}.p{side}" if schematic else f"xcore.xs{n}_p{side}"


def logic_include(root, variant=BOAFLASH):
    if not (root / variant.cosim).exists():
        raise BenchError(f"{variant.cosim} is missing; `make all` builds it")
    return (root / "benches" / variant.logic).read_text().replace("$ROOT", str(root))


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
            "* Generated by `python3 -m boaflash.model_bench`; edit boaflash/model_stimulus.py."]
    return "\n".join(head + lines) + "\n"
