"""Tables of the figures that `signoff sim` leaves in spec/values.csv, by corner and over mismatch samples.

`corners` sets each row's nominal figure out by corner, one column a corner, for runs at corners
outside CI. `spread` gives, for each row and corner, the worst, mean and sigma over the mismatch
samples, and `comparators` the same for each comparator's threshold, from the offset bench's post logs.
"""

import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

HEADER = ["row", "where", "value", "unit", "netlist"]
COMPARATORS = 15


class ValuesError(ValueError):
    pass


@dataclasses.dataclass
class Value:
    row: str
    corner: str
    sample: int
    condition: str
    value: float
    unit: str
    netlist: str


def parse_where(where):
    """Corner, sample (0 for a nominal run) and any set condition ("vdd=1.7") of a figure."""
    words = where.split()
    if not words or "=" in words[0]:
        raise ValueError(where)
    sample = 0
    if len(words) >= 3 and words[1] == "sample":
        sample = int(words[2])
        if sample < 1:
            raise ValueError(where)
        del words[1:3]
    if not all(re.fullmatch(r"\w+=\S+", word) for word in words[1:]):
        raise ValueError(where)
    return words[0], sample, " ".join(words[1:])


def read(path):
    try:
        with open(path, newline="") as stream:
            text = stream.read()
    except OSError as error:
        raise ValuesError(f"{path}: can't be read: {error}") from None
    if not text.endswith("\n"):
        raise ValuesError(f"{path}: truncated, the last line has no end")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: the header '{','.join(HEADER)}' is missing")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(HEADER) or not all(fields):
                raise ValueError
            row, where, value, unit, netlist = fields
            corner, sample, condition = parse_where(where)
            value = float(value)
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise ValuesError(f"{path}: line {number} is garbled: {','.join(fields)!r}") from None
        found.append(Value(row, corner, sample, condition, value, unit, netlist))
    if not found:
        raise ValuesError(f"{path}: no figures")
    return found


def ordered(items):
    return list(dict.fromkeys(items))


def worst(values):
    """Index of the value of largest magnitude; the first of equals."""
    return int(np.argmax(np.abs(values)))


def number(value):
    return f"{value:.4g}"


def rst_table(header, rows):
    """An RST simple table, every cell a string."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def netlists(values):
    return "/".join(ordered(value.netlist for value in values))


def corners_table(values):
    """One line a row, one column a corner, from nominal runs only."""
    nominal = [value for value in values if value.sample == 0]
    if len(nominal) != len(values):
        raise ValuesError("mismatch samples among the figures; the corner table takes nominal runs only")
    columns = ordered(value.corner for value in nominal)
    rows = []
    for row in ordered(value.row for value in nominal):
        mine = [value for value in nominal if value.row == row]
        cells = []
        for corner in columns:
            here = [value for value in mine if value.corner == corner]
            if len(here) > 1:
                raise ValuesError(f"row {row} has {len(here)} figures at {corner}")
            cell = number(here[0].value) if here else ""
            if here and here[0].condition:
                cell += f" ({here[0].condition})"
            cells.append(cell)
        rows.append([row, mine[0].unit] + cells + [netlists(mine)])
    return rst_table(["row", "unit"] + columns + ["netlist"], rows)


def spread_lines(row, corner, unit, samples, figures, netlist):
    """Worst (with its sample), mean, sigma, least and greatest of one row's samples at one corner."""
    if len(figures) < 2:
        raise ValuesError(f"row {row} has {len(figures)} sample at {corner}; a sigma needs two")
    if len(set(samples)) != len(samples):
        raise ValuesError(f"row {row} repeats a sample at {corner}")
    figures = np.asarray(figures, dtype=float)
    k = worst(figures)
    return [row, corner, unit, str(len(figures)), f"{number(figures[k])} (sample {samples[k]})",
            number(figures.mean()), number(figures.std(ddof=1)), number(figures.min()),
            number(figures.max()), netlist]


def spread_table(values):
    sampled = [value for value in values if value.sample > 0]
    if not sampled:
        raise ValuesError("no mismatch samples among the figures")
    rows = []
    for row in ordered(value.row for value in sampled):
        for corner in ordered(value.corner for value in sampled if value.row == row):
            here = [value for value in sampled if value.row == row and value.corner == corner]
            rows.append(spread_lines(row, corner, here[0].unit, [value.sample for value in here],
                                     [value.value for value in here], netlists(here)))
    header = ["row", "corner", "unit", "samples", "worst", "mean", "sigma", "least", "greatest", "netlist"]
    return rst_table(header, rows)


def read_thresholds(path):
    """The offset post script's table: each comparator's untrimmed and trimmed threshold, in mV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValuesError(f"{path}: can't be read: {error}") from None
    heads = [k for k, line in enumerate(lines) if line.split() == ["n", "untrimmed", "mV", "trimmed", "mV"]]
    if len(heads) != 1:
        raise ValuesError(f"{path}: the threshold table's header is missing")
    table = lines[heads[0] + 1:heads[0] + 1 + COMPARATORS]
    found = np.zeros((COMPARATORS, 2))
    for n, line in enumerate(table, start=1):
        words = line.split()
        try:
            if len(words) != 3 or int(words[0]) != n:
                raise ValueError
            found[n - 1] = [float(words[1]), float(words[2])]
        except ValueError:
            raise ValuesError(f"{path}: comparator {n}'s line is garbled: {line!r}") from None
    if len(table) < COMPARATORS or not np.isfinite(found).all():
        raise ValuesError(f"{path}: truncated, {len(table)} of {COMPARATORS} comparators")
    return found


def comparators_table(values, folder):
    """Each comparator's signed threshold before and after trim, over every offset sample of a corner."""
    rows = []
    for corner in ordered(value.corner for value in values if value.row == "residual_offset" and value.sample):
        samples = sorted({value.sample for value in values
                          if value.row == "residual_offset" and value.corner == corner and value.sample})
        logs = [Path(folder) / "offset" / f"{corner}_sample_{sample}" / "post.log" for sample in samples]
        thresholds = np.array([read_thresholds(log) for log in logs])
        for column, name in enumerate(("untrimmed", "trimmed")):
            figures = thresholds[:, :, column].ravel()
            k = worst(figures)
            sample, comparator = samples[k // COMPARATORS], k % COMPARATORS + 1
            rows.append([name, corner, str(len(figures)),
                         f"{number(figures[k])} (sample {sample}, comparator {comparator})",
                         number(figures.mean()), number(figures.std(ddof=1))])
    if not rows:
        raise ValuesError("no mismatch samples of residual_offset among the figures")
    return rst_table(["threshold (mV)", "corner", "comparators", "worst", "mean", "sigma"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", choices=["corners", "spread", "comparators"])
    parser.add_argument("values", nargs="+", help="spec/values.csv of one or more runs")
    arguments = parser.parse_args(argv)
    try:
        values = [value for path in arguments.values for value in read(path)]
        if arguments.table == "corners":
            print(corners_table(values))
        elif arguments.table == "spread":
            print(spread_table(values))
        else:
            if len(arguments.values) != 1:
                raise ValuesError("the comparator table reads one run's values and its post logs")
            print(comparators_table(values, Path(arguments.values[0]).parent))
    except ValuesError as error:
        sys.exit(f"values: {error}")


if __name__ == "__main__":
    main()
