"""The real-number model's parameter file: one "name value" pair a line, SI units, '#' comments.

The file names its comparator count first (15 for the 4-bit variant, 31 for log5), and then
holds exactly that count's names.
"""

import math
import re

COUNTS = (15, 31)
BITS = 5
TIA = ["tia_rt", "tia_voff", "tia_vmin", "tia_vmax", "tia_tau"]


def names(count):
    return (["comparators", "vref"] + TIA
            + [f"ratio_{n}" for n in range(1, count + 1)]
            + [f"vos_{n}" for n in range(1, count + 1)]
            + [f"step_{n}_{k}" for n in range(1, count + 1) for k in range(BITS)]
            + [f"half_{n}" for n in range(1, count + 1)])


NAMES = {count: names(count) for count in COUNTS}
LINE = re.compile(r"^(\w+)\s+(\S+)$")


class ParamsError(ValueError):
    pass


def count_of(value, where):
    if value not in COUNTS or int(value) != value:
        raise ParamsError(f"{where}: comparators is {value}, not one of {', '.join(map(str, COUNTS))}")
    return int(value)


def write(path, values, comments=()):
    """Write values, whose "comparators" entry gives the count and so the names that must be there."""
    if "comparators" not in values:
        raise ParamsError("parameters missing: comparators")
    count = count_of(values["comparators"], "parameters")
    missing = [name for name in NAMES[count] if name not in values]
    extra = [name for name in values if name not in NAMES[count]]
    if missing or extra:
        raise ParamsError(f"parameters for {count} comparators missing: {', '.join(missing) or 'none'}; "
                          f"unknown: {', '.join(extra) or 'none'}")
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"comparators {count}")
    lines += [f"{name} {float(values[name]):.9g}" for name in NAMES[count][1:]]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read(path):
    """{name: value} with every name of the file's count and no other; "comparators" is an int."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ParamsError(f"{path}: can't be read: {error}") from None
    found, where = {}, {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise ParamsError(f"{path}: line {number} is not 'name value': {line!r}") from None
        name = match.group(1)
        if name in found:
            raise ParamsError(f"{path}: line {number} repeats {name}")
        found[name], where[name] = value, number
    if "comparators" not in found:
        raise ParamsError(f"{path}: no value for comparators")
    count = count_of(found["comparators"], f"{path}: line {where['comparators']}")
    found["comparators"] = count
    for name in found:
        if name not in NAMES[count]:
            raise ParamsError(f"{path}: line {where[name]} has an unknown name {name} for {count} comparators")
    missing = [name for name in NAMES[count] if name not in found]
    if missing:
        raise ParamsError(f"{path}: no value for {', '.join(missing)} ({count} comparators)")
    return found
