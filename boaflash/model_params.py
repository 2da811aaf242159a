"""The real-number model's parameter file: one "name value" pair a line, SI units, '#' comments."""

import math
import re

COMPARATORS = 15
BITS = 5
TIA = ["tia_rt", "tia_voff", "tia_vmin", "tia_vmax", "tia_tau"]
NAMES = (["vref"] + TIA
         + [f"ratio_{n}" for n in range(1, COMPARATORS + 1)]
         + [f"vos_{n}" for n in range(1, COMPARATORS + 1)]
         + [f"step_{n}_{k}" for n in range(1, COMPARATORS + 1) for k in range(BITS)]
         + [f"half_{n}" for n in range(1, COMPARATORS + 1)])
LINE = re.compile(r"^(\w+)\s+(\S+)$")


class ParamsError(ValueError):
    pass


def write(path, values, comments=()):
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ParamsError(f"parameters missing: {', '.join(missing) or 'none'}; "
                          f"unknown: {', '.join(extra) or 'none'}")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {float(values[name]):.9g}" for name in NAMES]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read(path):
    """{name: value} with every name of NAMES and no other."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ParamsError(f"{path}: can't be read: {error}") from None
    found = {}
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
        if name not in NAMES:
            raise ParamsError(f"{path}: line {number} has an unknown name {name}")
        if name in found:
            raise ParamsError(f"{path}: line {number} repeats {name}")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ParamsError(f"{path}: no value for {', '.join(missing)}")
    return found
