"""Sampling of the detector's waveforms: which voltage and which code make a sample."""

import numpy as np
import pytest

from boaflash import detector_post, finder, law, staircase, wave

VDD = 1.8


def waves(code_delay):
    """A law-exact run: each sample's code appears code_delay after its falling edge."""
    times = staircase.sample_times()
    vin = law.position_v(staircase.positions())
    codes = law.law_code(vin)
    edges = np.concatenate(([0.0], times + code_delay))
    time = np.sort(np.concatenate((edges, edges - 1e-9, times - 2e-9, times + 2e-9, [times[-1] + 1.5e-6])))
    time = time[time >= 0]
    index = np.searchsorted(times + code_delay, time, side="right") - 1
    code = np.where(index >= 0, codes[np.clip(index, 0, None)], 0)
    level = np.searchsorted(times + staircase.STEP_DELAY, time, side="left")
    run = {"time": time, "tia_out": vin[np.clip(level, 0, len(vin) - 1)], "cal_done": np.full(len(time), VDD)}
    for bit in range(4):
        run[f"code{bit}"] = ((code >> bit) & 1) * VDD
    return run, codes


def test_code_comes_from_the_next_rising_edge():
    run, codes = waves(staircase.PERIOD / 2 + 5e-9)
    vin, code = detector_post.sample(run, VDD)
    assert np.array_equal(code, codes)
    assert vin == pytest.approx(law.position_v(staircase.positions()), rel=1e-9)


def test_a_code_read_one_cycle_late_is_caught():
    run, codes = waves(staircase.PERIOD + staircase.PERIOD / 2 + 5e-9)
    vin, code = detector_post.sample(run, VDD)
    assert not np.array_equal(code, codes)


def test_unfinished_calibration_fails():
    run, _ = waves(staircase.PERIOD / 2 + 5e-9)
    run["cal_done"] = np.zeros(len(run["time"]))
    with pytest.raises(finder.FinderError, match="calibration"):
        detector_post.sample(run, VDD)


def test_short_run_fails():
    run, _ = waves(staircase.PERIOD / 2 + 5e-9)
    cut = run["time"] < staircase.sample_times()[60]
    with pytest.raises(wave.WaveError, match="covers"):
        detector_post.sample({name: values[cut] for name, values in run.items()}, VDD)
