"""The core ramp's levels and timing, and the sampling of its waveforms."""

import numpy as np
import pytest

from boaflash import core_ramp, finder, law, record, wave

VDD = 1.8


def volts(x):
    return 1.44 / (16 - x)


def ramp_corners():
    """The include's PWL corners, read back from its text."""
    text = core_ramp.include_text()
    body = text.split("pwl(\n", 1)[1].split("+ )", 1)[0]
    return np.array([[float(field) for field in line[2:].split()] for line in body.splitlines()])


def waves(code_delay, vin=None):
    """A law-exact run: each sample's code appears code_delay after its falling edge."""
    times = core_ramp.sample_times()
    levels = law.position_v(core_ramp.positions()) if vin is None else vin
    codes = law.law_code(levels)
    corners = ramp_corners()
    edges = times + code_delay
    time = np.unique(np.concatenate(([0.0], corners[:, 0], edges, edges - 1e-9, times + 0.9e-6,
                                     [times[-1] + 1.5e-6])))
    index = np.searchsorted(edges, time, side="right") - 1
    code = np.where(index >= 0, codes[np.clip(index, 0, None)], 0)
    run = {"time": time, "in": np.interp(time, corners[:, 0], corners[:, 1]), "cal_done": np.full(len(time), VDD)}
    for bit in range(4):
        run[f"code{bit}"] = ((code >> bit) & 1) * VDD
    return run, codes


def test_ramp_walks_down_the_law_from_above_transition_15():
    levels = law.position_v(core_ramp.positions())
    assert len(levels) == 121
    assert levels[0] == pytest.approx(1.536, rel=1e-9)
    assert levels[0] > volts(15) > levels[1]
    assert levels[-1] == pytest.approx(volts(1 / 16), rel=1e-9)
    assert levels[-1] > 0.09
    assert np.all(np.diff(levels) < 0)
    assert list(law.law_code(levels[::8])) == list(range(15, -1, -1))


def test_each_sample_sees_its_level_on_a_falling_edge():
    corners = ramp_corners()
    times = core_ramp.sample_times()
    held = np.interp(times, corners[:, 0], corners[:, 1])
    assert held == pytest.approx(law.position_v(core_ramp.positions()), rel=1e-8)
    halves = (times - core_ramp.CLOCK_START) / (core_ramp.PERIOD / 2)
    assert np.allclose(halves, np.round(halves)) and np.all(np.round(halves) % 2 == 1)
    assert times[0] > core_ramp.RELEASE + 8 * core_ramp.PERIOD


def test_code_comes_from_the_next_rising_edge():
    run, codes = waves(core_ramp.PERIOD / 2 + 5e-9)
    vin, code = core_ramp.sample(run, VDD)
    assert np.array_equal(code, codes)
    assert vin == pytest.approx(law.position_v(core_ramp.positions()), rel=1e-8)


def test_a_law_exact_run_gives_the_bracket_error():
    """The worst is transition 15, whose bracket reaches up to the top sample: (1.536 - 1.44) / 0.72 steps."""
    run, _ = waves(core_ramp.PERIOD / 2 + 5e-9)
    found = finder.transitions(record.Record(*core_ramp.sample(run, VDD)))
    assert [t.n for t in found] == list(range(1, 16))
    assert found[0].error_steps == pytest.approx(0.05858, abs=2e-5)
    assert finder.worst_error_steps(found) == pytest.approx(0.096 / 0.72, rel=1e-6)


def test_a_code_read_one_cycle_late_is_caught():
    run, codes = waves(core_ramp.PERIOD + core_ramp.PERIOD / 2 + 5e-9)
    _, code = core_ramp.sample(run, VDD)
    assert not np.array_equal(code, codes)


def test_unfinished_calibration_fails():
    run, _ = waves(core_ramp.PERIOD / 2 + 5e-9)
    run["cal_done"] = np.zeros(len(run["time"]))
    with pytest.raises(finder.FinderError, match="calibration"):
        core_ramp.sample(run, VDD)


def test_short_run_fails():
    run, _ = waves(core_ramp.PERIOD / 2 + 5e-9)
    cut = run["time"] < core_ramp.sample_times()[60]
    with pytest.raises(wave.WaveError, match="covers"):
        core_ramp.sample({name: values[cut] for name, values in run.items()}, VDD)


def write_waves(path, run):
    names = ["time", "in", "code0", "code1", "code2", "code3", "cal_done"]
    rows = np.column_stack([run[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    core_ramp.main([])
    return capsys.readouterr().out


def test_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    run, _ = waves(core_ramp.PERIOD / 2 + 5e-9)
    write_waves(tmp_path / core_ramp.WAVES, run)
    out = run_post(tmp_path, monkeypatch, capsys)
    assert "code_error_max = 0\n" in out
    assert "transition_error_steps = 0.1333\n" in out


def test_post_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="can't be read"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_fails_on_garbled_waveforms(tmp_path, monkeypatch, capsys):
    run, _ = waves(core_ramp.PERIOD / 2 + 5e-9)
    write_waves(tmp_path / core_ramp.WAVES, run)
    path = tmp_path / core_ramp.WAVES
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="can't be read"):
        run_post(tmp_path, monkeypatch, capsys)
