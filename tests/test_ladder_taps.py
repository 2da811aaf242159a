"""Ladder taps post script on ladders with known segments."""

import numpy as np
import pytest

from boaflash import ladder_taps

VIN = 1.44


def taps(segments):
    """Tap voltages of a ladder of the given segments, listed from the input down."""
    segments = np.asarray(segments, dtype=float)
    below = np.cumsum(segments[::-1])[::-1]
    return VIN * below[1:] / segments.sum()


def write(path, vin, values, name="xcore"):
    lines = [f"v(in) = {vin:.9e}"] + [f"v({name}.tap{n}) = {v:.9e}" for n, v in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")


def test_equal_segments_follow_the_law():
    errors = ladder_taps.error_steps(VIN, taps(np.ones(16)))
    assert np.max(errors) < 1e-12


def test_top_segment_long_moves_every_edge_up():
    """A top segment 10 % long puts edge n at 16.1/16 of the law: 0.6 mV over a 6.857 mV step at n = 1."""
    segments = np.ones(16)
    segments[0] = 1.1
    edges = ladder_taps.edges_v(VIN, taps(segments))
    assert edges[0] == pytest.approx(0.096 * 16.1 / 16, rel=1e-9)
    errors = ladder_taps.error_steps(VIN, taps(segments))
    assert errors[0] == pytest.approx(0.0006 / (1.44 / 14 - 0.096), rel=1e-6)
    assert np.argmax(errors) == 0


def test_high_tap_moves_its_edge_down():
    values = taps(np.ones(16))
    values[2] *= 1.01
    edges = ladder_taps.edges_v(VIN, values)
    assert edges[2] == pytest.approx(1.44 / 13 / 1.01, rel=1e-9)
    assert edges[2] < 1.44 / 13


@pytest.mark.parametrize("first, second, worst", [(0.02, 0.04, 9), (0.04, 0.02, 2)])
def test_worst_is_the_larger_in_either_order(tmp_path, monkeypatch, capsys, first, second, worst):
    values = taps(np.ones(16))
    for n, steps in ((2, first), (9, second)):
        step = 1.44 / (15 - n) - 1.44 / (16 - n)
        values[n - 1] = 0.09 * VIN / (1.44 / (16 - n) + steps * step)
    write(tmp_path / ladder_taps.TAPS, VIN, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ladder_taps.main([])
    out = capsys.readouterr().out
    assert f"ladder_worst_transition = {worst}\n" in out
    assert out.endswith("ladder_error_steps = 0.04000\n")


def test_input_names_with_or_without_instance_are_read(tmp_path):
    write(tmp_path / "a.txt", VIN, taps(np.ones(16)), name="x1")
    vin, values = ladder_taps.read(tmp_path / "a.txt")
    assert vin == VIN
    assert values[14] == pytest.approx(0.09)


def test_missing_tap_fails(tmp_path):
    write(tmp_path / "a.txt", VIN, taps(np.ones(16))[:14])
    with pytest.raises(ladder_taps.TapError, match="no value for tap15"):
        ladder_taps.read(tmp_path / "a.txt")


@pytest.mark.parametrize("damage", ["= 1.0O", "= nan", "1.0"])
def test_garbled_line_fails(tmp_path, damage):
    write(tmp_path / "a.txt", VIN, taps(np.ones(16)))
    path = tmp_path / "a.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split("=")[0] + damage if damage.startswith("=") else damage
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ladder_taps.TapError, match="line 6 is garbled"):
        ladder_taps.read(path)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="can't be read"):
        ladder_taps.main([])
