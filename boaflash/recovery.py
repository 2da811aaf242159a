"""Recovery post script: the comparators' decisions a quarter step from the law after full overdrive.

Each of transitions 1, 8 and 15 gets two pairs of samples: 0 V and then a quarter of its local step
above the law, and the top of the range and then a quarter step below. Every comparator must give
the law's decision at the second sample of each pair.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import core_ramp, finder, law, wave

PERIOD = core_ramp.PERIOD
FIRST_SAMPLE = core_ramp.FIRST_SAMPLE
TRANSITIONS = (1, 8, 15)
HEADROOM = 0.1
COMPARATORS = 15
OVERDRIVE_TOLERANCE = 0.01
WAVES = "recovery_waves.txt"


def plan(vdd):
    """One row per sample: (transition, 'low' or 'high' overdrive before it, test sample or not, level in V)."""
    rows = []
    for n in TRANSITIONS:
        quarter = law.local_step_v(n) / 4
        edge = float(law.transition_v(n))
        rows += [(n, "low", False, 0.0), (n, "low", True, edge + quarter),
                 (n, "high", False, vdd - HEADROOM), (n, "high", True, edge - quarter)]
    return rows


def sample_times(count):
    return FIRST_SAMPLE + PERIOD * np.arange(count)


def decisions(waves, vdd):
    """The ladder input at each falling edge, and every comparator's decision on it, read before the next falling edge."""
    times = sample_times(len(plan(vdd)))
    vin = wave.at(waves, "in", times)
    high = np.array([wave.at(waves, f"out{m}", times + 0.9 * PERIOD) > vdd / 2
                     for m in range(1, COMPARATORS + 1)]).T
    # cal_done rises on the rising edge after the first sample with cal low
    if not wave.at(waves, "cal_done", times[:1] + 0.9 * PERIOD)[0] > vdd / 2:
        raise finder.FinderError("calibration had not finished by the first sample's decision")
    return vin, high


def check_levels(vin, vdd):
    """The run must have put each planned level on the ladder input, to a quarter of the test's margin."""
    for k, ((n, _, test, level), v) in enumerate(zip(plan(vdd), vin)):
        tolerance = law.local_step_v(n) / 16 if test else OVERDRIVE_TOLERANCE
        if abs(v - level) > tolerance:
            raise finder.FinderError(f"sample {k} is at {v * 1e3:.3f} mV, not the planned {level * 1e3:.3f} mV")


def wrong_decisions(high, vdd):
    """Wrong decisions at each test sample: comparator m must read 1 exactly when the level is at or above transition m."""
    wrong = []
    for (_, _, test, level), row in zip(plan(vdd), high):
        if test:
            expected = np.arange(1, COMPARATORS + 1) <= law.law_code(level)
            wrong.append(int(np.sum(row != expected)))
    return wrong


def report(vin, high, wrong, vdd):
    print(f"{'k':>3} {'n':>3} {'after':>6} {'vin mV':>9} {'law':>4} {'decisions 1..15':>16} {'wrong':>6}")
    tests = iter(wrong)
    for k, ((n, kind, test, _), v, row) in enumerate(zip(plan(vdd), vin, high)):
        bits = "".join("1" if bit else "0" for bit in row)
        count = f"{next(tests):>6}" if test else ""
        after = kind if test else ""
        print(f"{k:>3} {n:>3} {after:>6} {v * 1e3:9.3f} {int(law.law_code(v)):>4} {bits:>16} {count}".rstrip())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("SIGNOFF_VDD is not set, so the logic levels and the top of the range are unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        vin, high = decisions(wave.read(folder / WAVES), vdd)
        check_levels(vin, vdd)
    except (wave.WaveError, finder.FinderError) as error:
        sys.exit(f"recovery post: {error}")
    wrong = wrong_decisions(high, vdd)
    report(vin, high, wrong, vdd)
    print(f"recovery_errors = {sum(wrong)}")


if __name__ == "__main__":
    main()
