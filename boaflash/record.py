"""The detector record: one line per sample, the ladder-input voltage and the code that the logic gave it."""

import dataclasses
import math

import numpy as np

HEADER = "sample,vin_v,code"


class RecordError(ValueError):
    pass


@dataclasses.dataclass
class Record:
    vin: np.ndarray
    code: np.ndarray


def write(path, vin, code):
    with open(path, "w") as stream:
        stream.write(f"# boaflash detector record, samples={len(vin)}\n{HEADER}\n")
        for k, (v, c) in enumerate(zip(vin, code)):
            stream.write(f"{k},{v:.9g},{int(c)}\n")


def read(path, top=15):
    """The record, whose codes run from 0 to top: 15 for the 4-bit variant, 31 for log5."""
    with open(path) as stream:
        text = stream.read()
    lines = text.split("\n")
    if not text.endswith("\n"):
        raise RecordError(f"{path}: truncated, the last line has no end")
    lines.pop()
    if len(lines) < 2 or not lines[0].startswith("# boaflash detector record, samples="):
        raise RecordError(f"{path}: line 1 is not a detector record's title")
    try:
        declared = int(lines[0].rsplit("=", 1)[1])
    except ValueError:
        raise RecordError(f"{path}: line 1 gives no sample count") from None
    first = next((k for k, line in enumerate(lines[1:], start=1) if not line.startswith("#")), len(lines))
    if first == len(lines) or lines[first] != HEADER:
        raise RecordError(f"{path}: the column header '{HEADER}' is missing")
    vin, code = [], []
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        fields = line.split(",")
        try:
            if len(fields) != 3:
                raise ValueError
            sample, v, c = int(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise RecordError(f"{path}: line {number} is garbled: {line!r}") from None
        if sample != len(vin) or not math.isfinite(v) or not 0 <= c <= top:
            raise RecordError(f"{path}: line {number} is out of order or out of range: {line!r}")
        vin.append(v)
        code.append(c)
    if len(vin) != declared:
        raise RecordError(f"{path}: truncated, {len(vin)} of {declared} samples")
    return Record(np.array(vin), np.array(code, dtype=int))
