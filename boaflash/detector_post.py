"""Detector post script: samples the run's waveforms into a record and holds it to the law."""

import os
import sys
from pathlib import Path

import numpy as np

from . import finder, law, record, staircase, wave

WAVES = "detector_waves.txt"
RECORD = "detector_record.csv"


def sample(waves, vdd, times=None, node="tia_out", code_bits=4):
    """The ladder input at each falling edge, and the code that the logic registers for it.

    The code for a sample is registered on the next rising edge, so it is read just before the
    following falling edge.
    """
    times = staircase.sample_times() if times is None else times
    vin = wave.at(waves, node, times)
    code_times = times + 0.9 * staircase.PERIOD
    bits = [wave.at(waves, f"code{k}", code_times) > vdd / 2 for k in range(code_bits)]
    code = sum(bit.astype(int) << k for k, bit in enumerate(bits))
    # cal_done rises with the first code, on the rising edge after the first sample with cal low
    done = wave.at(waves, "cal_done", code_times[:1])[0] > vdd / 2
    if not done:
        raise finder.FinderError("calibration had not finished by the first sample's code")
    return vin, code


def report(found, kept, law=law):
    print(f"{'n':>3} {'law mV':>9} {'below mV':>9} {'above mV':>9} {'offset steps':>13} {'error steps':>12}")
    for transition in found:
        print(f"{transition.n:>3} {transition.law_v * 1e3:9.2f} {transition.below_v * 1e3:9.2f} "
              f"{transition.above_v * 1e3:9.2f} {transition.offset_steps:13.3f} {transition.error_steps:12.3f}")
    print(f"{'k':>4} {'vin mV':>9} {'law':>4} {'code':>5}")
    for k, (v, c) in enumerate(zip(kept.vin, kept.code)):
        print(f"{k:>4} {v * 1e3:9.3f} {int(law.law_code(v)):>4} {c:>5}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        sys.exit("SIGNOFF_VDD is not set, so the logic levels are unknown")
    try:
        vin, code = sample(wave.read(folder / WAVES), vdd)
        record.write(folder / RECORD, vin, code)
        kept = record.read(folder / RECORD)
        found = finder.transitions(kept)
    except (wave.WaveError, record.RecordError, finder.FinderError) as error:
        sys.exit(f"detector post: {error}")
    report(found, kept)
    print(f"code_error_max = {finder.code_error_max(kept)}")
    print(f"transition_error_steps = {finder.worst_error_steps(found):.4f}")


if __name__ == "__main__":
    main()
