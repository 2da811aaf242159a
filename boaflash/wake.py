"""Wake bench: the photocurrent and clock timing, and the figures of a sleep and a wake.

The whole top runs with the logic: reset, calibration and a few samples; sleep rises with the
clock running, then the clock stops high, which holds the latches in precharge (stopped low, they
sit in evaluate with their preamps off); the clock restarts and sleep falls just after a rising
edge, the synchroniser's slowest phase. The LED is lit from the dark 1.2 us before the decision
that should give the first valid code, then decisions a quarter step either side of transition 1,
on the 4-bit variant a 0.5 mV staircase about transition 1 that gives comparator 1's residual
offset after the wake, and decisions a quarter step either side of the top transition. The
samples only rise after the staircase, because a quarter step above transition 15 (1.62 V) is past
the TIA's swing at 1.7 V, and its output takes longer than a period to come down from the rail.
The top transition's samples are a new pulse, lit from the dark at the same rule: a jump from
transition 1 to 31 within one period is no LED pulse, and at ss_cold the log5 variant missed it.
"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import finder, law, law_log, wave

PERIOD = 1e-6
CLOCK_START = 2e-6              # first rising edge
RELEASE = CLOCK_START + 2.5 * PERIOD
CAL_CYCLES = 12                 # release to the first sample with a valid code
STEP_DELAY = 100e-9
STEP_EDGE = 20e-9
STOPPED = 30e-6                 # clock stopped in sleep
STANDBY_WINDOW = 10e-6          # standby current: the stopped clock's last 10 us
RUNNING_WINDOW = 5              # running-clock current: the last five periods before it stops
SLEEP_PHASE = 0.1 * PERIOD      # sleep falls this long after a rising edge
# The logic counts WAKE = 16 cycles after its synchroniser, so ready rises on the 19th rising edge
# after sleep falls; the LED is timed for that decision.
READY_EDGE = 19
LIGHT_LEAD = 1.2e-6             # LED lit from the dark this long before the deciding edge
DARK_GAP = 3                    # periods from the decision before the top's pulse to its first
# comparator 1's staircase, in mV at its input, 0.5 mV apart and just past the 2 mV row
RESIDUAL = np.round(np.arange(-2.25, 2.26, 0.5) * 1e-3, 6)
MARGIN = 0.1                    # decisions within this many local steps of a transition are not judged


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    law: object
    code_bits: int
    pre: tuple                  # samples before sleep: (transition, quarter steps)
    post: tuple                 # after the wake, the first lit from the dark
    last: tuple                 # after the staircase
    running: int                # clock cycles asleep before the clock stops
    residual: bool              # the staircase about transition 1

    @property
    def top(self):
        return self.law.TRANSITIONS[-1]

    @property
    def include(self):
        return f"benches/{'wake' if self.name == 'boaflash' else 'wake_log'}_stimulus.inc"

    @property
    def waves(self):
        return "wake_waves.txt" if self.name == "boaflash" else "wake_log_waves.txt"


BOAFLASH = Variant("boaflash", law, 4, pre=((1, -1), (1, 1), (15, -1), (15, 1)), post=((1, 1), (1, -1)),
                   last=((15, -1), (15, 1)), running=10, residual=True)
# A clocked cycle of the log5 variant costs about 8 CPU-seconds, so its run keeps one sample
# before sleep, no running-clock sleep and no staircase.
LOG5 = Variant("log5", law_log, 5, pre=((1, 1),), post=((1, 1), (1, -1)), last=((31, -1), (31, 1)), running=0,
               residual=False)
VARIANTS = {"boaflash": BOAFLASH, "log5": LOG5}


@dataclasses.dataclass
class Timing:
    pre: np.ndarray             # falling edges of the samples before sleep
    sleep_rise: float
    running: tuple              # window of the running-clock current, or None
    clock_stop: float
    clock_resume: float
    standby: tuple
    sleep_fall: float
    light: float
    post: np.ndarray
    residual: np.ndarray
    light_last: float           # the top's pulse lit from the dark
    last: np.ndarray
    stop: float


def falling_after(t):
    """The first falling edge at or after t."""
    k = np.ceil((t - CLOCK_START - PERIOD / 2) / PERIOD - 1e-9)
    return CLOCK_START + (k + 0.5) * PERIOD


def rising_after(t):
    """The first rising edge at or after t."""
    return CLOCK_START + np.ceil((t - CLOCK_START) / PERIOD - 1e-9) * PERIOD


def timing(variant=BOAFLASH):
    pre = RELEASE + CAL_CYCLES * PERIOD + PERIOD * np.arange(len(variant.pre))
    # after the last code before sleep is read, 0.9 period after its decision
    sleep_rise = pre[-1] + 0.95 * PERIOD
    # the clock stops a quarter period into a high half, after whole running periods
    last_rise = rising_after(sleep_rise + variant.running * PERIOD)
    running = (last_rise - RUNNING_WINDOW * PERIOD, last_rise) if variant.running else None
    clock_stop = last_rise + PERIOD / 4
    clock_resume = clock_stop + STOPPED
    rising = clock_resume + 3 * PERIOD / 4
    sleep_fall = rising + SLEEP_PHASE
    first = rising + (READY_EDGE - 0.5) * PERIOD
    post = first + PERIOD * np.arange(len(variant.post))
    residual = post[-1] + PERIOD * (1 + np.arange(len(RESIDUAL))) if variant.residual else np.zeros(0)
    last = (residual[-1] if len(residual) else post[-1]) + PERIOD * (DARK_GAP + np.arange(len(variant.last)))
    return Timing(pre, sleep_rise, running, clock_stop, clock_resume, (clock_resume - STANDBY_WINDOW, clock_resume),
                  sleep_fall, first - LIGHT_LEAD, post, residual, last[0] - LIGHT_LEAD, last, last[-1] + PERIOD)


def level_v(variant, n, quarters):
    """Ladder input a number of quarter local steps from transition n."""
    return float(variant.law.transition_v(n)) + quarters * variant.law.local_step_v(n) / 4


def residual_v(variant):
    """Ladder inputs that put comparator 1's tap RESIDUAL above the reference."""
    return (variant.law.VREF + RESIDUAL) / float(variant.law.tap_fraction(1))


def photocurrent(variant=BOAFLASH):
    """PWL corners (time, ladder input or None for the dark), each change in a STEP_EDGE ramp."""
    t = timing(variant)
    pre = [level_v(variant, n, q) for n, q in variant.pre]
    post = [level_v(variant, n, q) for n, q in variant.post] + list(residual_v(variant) if variant.residual else [])
    last = [level_v(variant, n, q) for n, q in variant.last]
    samples = np.concatenate([t.post, t.residual])
    changes = [(0.0, pre[0])]
    changes += [(time + STEP_DELAY, level) for time, level in zip(t.pre[:-1], pre[1:])]
    changes += [(t.pre[-1] + STEP_DELAY, None), (t.light, post[0])]
    changes += [(time + STEP_DELAY, level) for time, level in zip(samples[:-1], post[1:])]
    changes += [(samples[-1] + STEP_DELAY, None), (t.light_last, last[0])]
    changes += [(time + STEP_DELAY, level) for time, level in zip(t.last[:-1], last[1:])]
    corners = [changes[0]]
    for time, level in changes[1:]:
        corners += [(time, corners[-1][1]), (time + STEP_EDGE, level)]
    return corners


def include_text(variant=BOAFLASH):
    t = timing(variant)
    lines = [f"* Photocurrent, clock, sleep and timing for the {variant.name} wake bench.",
             "* Generated by `python3 -m boaflash.wake --include`; edit boaflash/wake.py, not this file.",
             f".param tper={PERIOD:g} tclk={CLOCK_START:g} trel={RELEASE:.9g} tstop={t.stop:.9g}",
             f".param tsb0={t.standby[0]:.9g} tsb1={t.standby[1]:.9g}",
             f".param tact0={t.pre[0] - PERIOD:.9g} tact1={t.pre[-1]:.9g}"]
    if t.running:
        lines.append(f".param trun0={t.running[0]:.9g} trun1={t.running[1]:.9g}")
    lines += [".func ivin(v) {(v - voff)/rt}",
              "* clock enable: off a quarter period into a high half, on again at the same phase",
              f"vclken clk_en 0 pwl(0 {{vdd}} {t.clock_stop:.9g} {{vdd}} {t.clock_stop + 1e-9:.9g} 0 "
              f"{t.clock_resume:.9g} 0 {t.clock_resume + 1e-9:.9g} {{vdd}})",
              f"vsleep sleep_source 0 pwl(0 0 {t.sleep_rise:.9g} 0 {t.sleep_rise + 1e-9:.9g} {{vdd}} "
              f"{t.sleep_fall:.9g} {{vdd}} {t.sleep_fall + 1e-9:.9g} 0)",
              "iph iin 0 dc {itest} pwl("]
    lines += [f"+ {time:.9g} 0" if level is None else f"+ {time:.9g} {{stair*ivin({level:.7f})}}"
              for time, level in photocurrent(variant)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# Figures

def rising_edges(waves, vdd, start, stop):
    """Times of the clock's rising edges between start and stop."""
    time, clk = waves["time"], waves["clk"]
    high = clk > vdd / 2
    k = np.flatnonzero(~high[:-1] & high[1:]) + 1
    edges = time[k]
    return edges[(edges > start) & (edges <= stop)]


def first_high(waves, name, vdd, start):
    time, v = waves["time"], waves[name]
    k = np.flatnonzero((time > start) & (v > vdd / 2))
    if len(k) == 0:
        raise finder.FinderError(f"{name} never rose after {start * 1e6:.2f} us")
    return float(time[k[0]])


def codes(waves, vdd, times, bits):
    """The code that each decision gives, read just before the next falling edge."""
    found = sum((wave.at(waves, f"code{k}", times + 0.9 * PERIOD) > vdd / 2).astype(int) << k for k in range(bits))
    valid = wave.at(waves, "ready", times + 0.9 * PERIOD) > vdd / 2
    return found, valid


def judged(variant, vin):
    """Whether each ladder input lies clear of every transition, and the law's code for it."""
    numbers = np.array(list(variant.law.TRANSITIONS))
    edges = variant.law.transition_v(numbers)
    steps = np.array([variant.law.local_step_v(n) for n in numbers])
    clear = np.all(np.abs(vin[:, None] - edges[None, :]) >= MARGIN * steps[None, :], axis=1)
    return clear, variant.law.law_code(vin)


def figures(waves, vdd, variant=BOAFLASH):
    t = timing(variant)
    falls = np.arange(falling_after(RELEASE), t.stop - PERIOD / 2, PERIOD)
    falls = falls[(falls < t.sleep_rise) | (falls > t.sleep_fall)]
    falls = falls[~np.isin(np.round(falls * 1e9), np.round(t.residual * 1e9))]
    # the dark gap before the top's pulse and the pulse's rise are not judged
    gap_start = t.residual[-1] if len(t.residual) else t.post[-1]
    falls = falls[(falls < gap_start + PERIOD / 2) | (falls > t.last[0] - PERIOD / 2)]
    vin = wave.at(waves, "tia_out", falls)
    code, valid = codes(waves, vdd, falls, variant.code_bits)
    clear, expected = judged(variant, vin)
    errors = int(np.sum(valid & clear & (code != expected)))
    unjudged = int(np.sum(valid & ~clear))
    if not valid[falls < t.sleep_rise].any():
        raise finder.FinderError("no valid code before sleep")

    ready = first_high(waves, "ready", vdd, t.sleep_fall)
    edges = rising_edges(waves, vdd, t.sleep_fall, ready + PERIOD / 4)
    decision = ready - PERIOD / 2
    final = t.pre[-1]
    vbt = wave.at(waves, "xtop.vbt", [decision, final])
    supply = -waves["i(vsup)"]
    span = (waves["time"] >= t.sleep_fall) & (waves["time"] <= ready)
    energy = vdd * np.trapezoid(supply[span], waves["time"][span])
    found = {"wake_cycles": len(edges), "wake_errors": errors, "wake_decisions": int(np.sum(valid & clear)),
             "wake_unjudged": unjudged,
             "vbt_at_ready_mv": abs(vbt[0] - vbt[1]) * 1e3, "wake_energy_nj": energy * 1e9,
             "ready_after_fall_us": (ready - t.sleep_fall) * 1e6}
    if len(t.residual):
        vin = wave.at(waves, "tia_out", t.residual)
        code, valid = codes(waves, vdd, t.residual, variant.code_bits)
        if not valid.all():
            raise finder.FinderError("ready fell during the staircase")
        tap = vin * float(variant.law.tap_fraction(1)) - variant.law.VREF
        low, high = finder.bracket(tap, code >= 1, "comparator 1's threshold after the wake")
        found["residual_wake_mv"] = (abs(low + high) / 2 + abs(high - low) / 2) * 1e3
        found["residual_wake_signed_mv"] = (low + high) / 2 * 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--variant", choices=list(VARIANTS), default="boaflash")
    parser.add_argument("--include", help="write the stimulus include to this file and stop")
    arguments = parser.parse_args(argv)
    variant = VARIANTS[arguments.variant]
    if arguments.include:
        Path(arguments.include).write_text(include_text(variant))
        return
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("SIGNOFF_VDD is not set, so the logic levels are unknown")
    try:
        found = figures(wave.read(folder / variant.waves), float(os.environ["SIGNOFF_VDD"]), variant)
    except (wave.WaveError, finder.FinderError) as error:
        sys.exit(f"wake post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
