"""Tables of signoff's figures by corner and over mismatch samples."""

import numpy as np
import pytest

from boaflash import values

HEADER = "row,where,value,unit,netlist\n"


def write(folder, text, name="values.csv"):
    path = folder / name
    path.write_text(text)
    return path


def post_log(thresholds):
    lines = ["  n  untrimmed mV  trimmed mV"]
    lines += [f"{n:>3} {before:13.2f} {after:11.3f}" for n, (before, after) in enumerate(thresholds, start=1)]
    return "\n".join(lines + ["untrimmed_mv = 1.0", ""])


def test_where_gives_corner_sample_and_condition():
    assert values.parse_where("ss_hot") == ("ss_hot", 0, "")
    assert values.parse_where("tt sample 12") == ("tt", 12, "")
    assert values.parse_where("ff_cold vdd=1.7") == ("ff_cold", 0, "vdd=1.7")
    for garbled in ("", "vdd=1.7", "tt sample", "tt sample 0", "tt sample x", "tt hot"):
        with pytest.raises(ValueError):
            values.parse_where(garbled)


def test_read(tmp_path):
    path = write(tmp_path, HEADER + "tia_swing,tt vdd=1.7,1.680893,V,schematic\n"
                 "tia_offset,ss_cold sample 2,-5.87,nA,extracted\n")
    swing, offset = values.read(path)
    assert (swing.row, swing.corner, swing.sample, swing.condition, swing.value) == ("tia_swing", "tt", 0, "vdd=1.7", 1.680893)
    assert (offset.corner, offset.sample, offset.value, offset.unit, offset.netlist) == ("ss_cold", 2, -5.87, "nA", "extracted")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit\n", "header"),
    (HEADER, "no figures"),
    (HEADER + "tia_swing,tt,1.68,V,schematic", "truncated"),
    (HEADER + "tia_swing,tt,1.68,V\n", "line 2 is garbled"),
    (HEADER + "tia_swing,tt,1.6.8,V,schematic\n", "line 2 is garbled"),
    (HEADER + "tia_swing,tt,nan,V,schematic\n", "line 2 is garbled"),
    (HEADER + "tia_swing,tt,,V,schematic\n", "line 2 is garbled"),
    (HEADER + "tia_swing,tt sample,1.68,V,schematic\n", "line 2 is garbled"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(values.ValuesError, match=message):
        values.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="can't be read"):
        values.read(tmp_path / "values.csv")


def test_worst_is_the_largest_magnitude_in_either_order():
    assert values.worst(np.array([2.0, -9.0])) == 1
    assert values.worst(np.array([-9.0, 2.0])) == 0
    assert values.worst(np.array([0.7, 1.9])) == 1
    assert values.worst(np.array([1.9, 0.7])) == 0


def test_corner_table_sets_each_corner_in_its_column(tmp_path):
    path = write(tmp_path, HEADER + "tia_phase_margin,sf,61.2,deg,schematic\n"
                 "tia_phase_margin,fs,55.9,deg,schematic\n"
                 "tia_swing,fs vdd=1.7,1.68,V,schematic\n")
    lines = values.corners_table(values.read(path)).splitlines()
    assert lines[1].split() == ["row", "unit", "sf", "fs", "netlist"]
    assert lines[3].split() == ["tia_phase_margin", "deg", "61.2", "55.9", "schematic"]
    assert lines[4].split() == ["tia_swing", "V", "1.68", "(vdd=1.7)", "schematic"]
    assert lines[4].index("1.68") == lines[1].index("fs")


def test_corner_table_refuses_samples_and_repeats(tmp_path):
    sampled = write(tmp_path, HEADER + "tia_offset,tt sample 1,9.7,nA,schematic\n")
    with pytest.raises(values.ValuesError, match="nominal"):
        values.corners_table(values.read(sampled))
    repeated = write(tmp_path, HEADER + "tia_phase_margin,sf,61.2,deg,schematic\n"
                     "tia_phase_margin,sf,60.1,deg,schematic\n")
    with pytest.raises(values.ValuesError, match="2 figures at sf"):
        values.corners_table(values.read(repeated))


def test_spread_of_known_samples(tmp_path):
    lines = [f"tia_offset,tt sample {k},{figure},nA,schematic" for k, figure in enumerate([3, -4, 1, 2], start=1)]
    lines += [f"tia_offset,ff_hot sample {k},{figure},nA,schematic" for k, figure in enumerate([5, 1], start=1)]
    lines += ["tia_swing,tt vdd=1.7,1.68,V,schematic"]
    table = values.spread_table(values.read(write(tmp_path, HEADER + "\n".join(lines) + "\n")))
    tt, ff_hot = table.splitlines()[3:5]
    assert tt.split() == ["tia_offset", "tt", "nA", "4", "-4", "(sample", "2)", "0.5",
                          f"{np.std([3, -4, 1, 2], ddof=1):.4g}", "-4", "3", "schematic"]
    assert ff_hot.split()[4:8] == ["5", "(sample", "1)", "3"]
    assert "tia_swing" not in table


def test_spread_needs_two_distinct_samples(tmp_path):
    one = write(tmp_path, HEADER + "residual_offset,tt sample 1,0.7,mV,schematic\n")
    with pytest.raises(values.ValuesError, match="a sigma needs two"):
        values.spread_table(values.read(one))
    twice = write(tmp_path, HEADER + "residual_offset,tt sample 1,0.7,mV,schematic\n"
                  "residual_offset,tt sample 1,0.6,mV,schematic\n")
    with pytest.raises(values.ValuesError, match="repeats"):
        values.spread_table(values.read(twice))
    nominal = write(tmp_path, HEADER + "residual_offset,tt,0.7,mV,schematic\n")
    with pytest.raises(values.ValuesError, match="no mismatch samples"):
        values.spread_table(values.read(nominal))


def offset_run(folder, thresholds):
    """A run folder with one post log for each sample's thresholds at tt."""
    lines = []
    for sample, table in enumerate(thresholds, start=1):
        log = folder / "offset" / f"tt_sample_{sample}" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(post_log(table))
        lines.append(f"residual_offset,tt sample {sample},1.0,mV,schematic")
    return write(folder, HEADER + "\n".join(lines) + "\n")


def test_comparator_table_of_known_thresholds(tmp_path):
    first = [(float(n), 0.1) for n in range(15)]
    second = [(-float(n), -0.1) for n in range(15)]
    second[6] = (-20.0, 0.3)
    path = offset_run(tmp_path, [first, second])
    untrimmed, trimmed = values.comparators_table(values.read(path), tmp_path).splitlines()[3:5]
    before = np.array([n for n, _ in first] + [n for n, _ in second])
    assert untrimmed.split() == ["untrimmed", "tt", "30", "-20", "(sample", "2,", "comparator", "7)",
                                 f"{before.mean():.4g}", f"{before.std(ddof=1):.4g}"]
    assert trimmed.split()[3:8] == ["0.3", "(sample", "2,", "comparator", "7)"]


def test_comparator_table_fails_on_a_missing_or_garbled_log(tmp_path):
    table = [(1.0, 0.1)] * 15
    path = offset_run(tmp_path, [table, table])
    log = tmp_path / "offset" / "tt_sample_2" / "post.log"
    log.write_text(post_log(table).replace(" 14 ", " 41 "))
    with pytest.raises(values.ValuesError, match="comparator 14's line is garbled"):
        values.comparators_table(values.read(path), tmp_path)
    log.write_text("\n".join(post_log(table).splitlines()[:10]))
    with pytest.raises(values.ValuesError, match="garbled|truncated"):
        values.comparators_table(values.read(path), tmp_path)
    log.unlink()
    with pytest.raises(values.ValuesError, match="can't be read"):
        values.comparators_table(values.read(path), tmp_path)


def test_main_fails_on_a_bad_file(tmp_path, capsys):
    path = write(tmp_path, HEADER + "tia_swing,tt,1.68\n")
    with pytest.raises(SystemExit, match="line 2 is garbled"):
        values.main(["corners", str(path)])
