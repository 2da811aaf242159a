"""Trim sign post script: the codes found after each of the bench's two calibrations, and their difference."""

import os
import sys
from pathlib import Path

import numpy as np

from . import wave

COMPARATORS = 15
BITS = 5
WAVES = "trim_sign_waves.txt"


def codes_after_each_calibration(waves, vdd):
    """Trim codes one cycle after each rising edge of cal_done, one row per calibration."""
    time, done = waves["time"], waves["cal_done"] > vdd / 2
    rises = time[1:][done[1:] & ~done[:-1]]
    if len(rises) != 2:
        raise wave.WaveError(f"cal_done rose {len(rises)} times, not twice")
    codes = np.zeros((2, COMPARATORS), dtype=int)
    for bit in range(BITS * COMPARATORS):
        high = wave.at(waves, f"trim{bit}", rises + 1e-6) > vdd / 2
        codes[:, bit // BITS] += high.astype(int) << (bit % BITS)
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("SIGNOFF_VDD is not set, so the logic levels are unknown")
    try:
        codes = codes_after_each_calibration(wave.read(folder / WAVES), float(os.environ["SIGNOFF_VDD"]))
    except wave.WaveError as error:
        sys.exit(f"trim sign post: {error}")
    shift = codes[0] - codes[1]
    print(f"{'n':>3} {'+5 mV':>6} {'-5 mV':>6}")
    for n in range(COMPARATORS):
        print(f"{n + 1:>3} {codes[0, n]:>6} {codes[1, n]:>6}")
    print(f"code_shift_min = {shift.min()}")
    print(f"code_shift_max = {shift.max()}")


if __name__ == "__main__":
    main()
