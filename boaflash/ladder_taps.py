"""Ladder taps post script: each tap's ratio to the ladder input, as a transition against the law in local steps.

With tap n at ratio r of the input, comparator n switches at Vref / r at the ladder input instead of
at the law's transition: 16 Vref / (16 - n) for the 4-bit ladder, 96 mV x 15^((n - 1)/30) for the
log5 ladder (--law log5).
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import law, law_log

LAWS = {"4bit": law, "log5": law_log}

TAPS = "ladder_taps.txt"
LINE = re.compile(r"^v\((?:\w+\.)?(in|tap\d+)\) = (\S+)$")


class TapError(ValueError):
    pass


def read(path, law=law):
    """The ladder input and every tap of the law, in volts, from the deck's print of them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TapError(f"{path}: can't be read: {error}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line.strip())
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise TapError(f"{path}: line {number} is garbled: {line!r}") from None
        found[match.group(1)] = value
    wanted = ["in"] + [f"tap{n}" for n in law.TRANSITIONS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise TapError(f"{path}: no value for {', '.join(missing)}")
    if found["in"] <= 0:
        raise TapError(f"{path}: the ladder input is at {found['in']} V")
    return found["in"], np.array([found[f"tap{n}"] for n in law.TRANSITIONS])


def edges_v(vin, taps, law=law):
    """Ladder-input voltage at which each comparator switches, from its tap's ratio."""
    return law.VREF * vin / np.asarray(taps, dtype=float)


def error_steps(vin, taps, law=law):
    """Each transition's distance from the law, in its local steps."""
    edges = edges_v(vin, taps, law)
    return np.array([abs(edge - law.transition_v(n)) / law.local_step_v(n)
                     for n, edge in zip(law.TRANSITIONS, edges)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--law", choices=LAWS, default="4bit")
    law = LAWS[parser.parse_args(argv).law]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vin, taps = read(folder / TAPS, law)
    except TapError as error:
        sys.exit(f"ladder taps post: {error}")
    edges = edges_v(vin, taps, law)
    errors = error_steps(vin, taps, law)
    print(f"{'n':>3} {'ratio':>10} {'law ratio':>10} {'edge mV':>10} {'law mV':>10} {'error steps':>12}")
    for n, tap, edge, error in zip(law.TRANSITIONS, taps, edges, errors):
        print(f"{n:>3} {tap / vin:10.6f} {law.tap_fraction(n):10.6f} {edge * 1e3:10.3f} "
              f"{law.transition_v(n) * 1e3:10.3f} {error:12.5f}")
    worst = int(np.argmax(errors))
    print(f"ladder_worst_transition = {worst + 1}")
    print(f"ladder_error_steps = {errors[worst]:.5f}")


if __name__ == "__main__":
    main()
