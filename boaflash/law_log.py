"""The logarithmic law of the 5-bit variant: transition n falls at 96 mV x 15^((n - 1)/30) at the ladder input.

Every code spans the same factor R of photocurrent, so the code is linear in log I. The module
offers the same names as boaflash.law, so the finder and the benches take either law.
"""

import numpy as np

from .law import code_count, local_step

VREF = 0.090
FIRST = 0.096
SPAN = 15.0
SEGMENTS = 32
TRANSITIONS = range(1, SEGMENTS)
R = SPAN ** (1 / (SEGMENTS - 2))


def position_v(x):
    """Ladder-input voltage at a position x in codes, where code c spans x = c to c + 1."""
    return FIRST * R ** (np.asarray(x, dtype=float) - 1)


def transition_v(n):
    return position_v(n)


def tap_fraction(n):
    """Share of the ladder input at tap n: the tap meets the reference at transition n."""
    return VREF / transition_v(n)


# transition 31 takes code 30's width
local_step_v = local_step(transition_v, SEGMENTS)
law_code = code_count(transition_v, SEGMENTS)
