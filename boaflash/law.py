"""The companding law: transition n falls at 16 Vref / (16 - n) at the ladder input."""

import numpy as np

VREF = 0.090
SEGMENTS = 16
TRANSITIONS = range(1, SEGMENTS)


def transition_v(n):
    return SEGMENTS * VREF / (SEGMENTS - np.asarray(n, dtype=float))


def position_v(x):
    """Ladder-input voltage at a position x in codes, where code c spans x = c to c + 1."""
    return SEGMENTS * VREF / (SEGMENTS - np.asarray(x, dtype=float))


def tap_fraction(n):
    """Share of the ladder input at tap n: the tap meets the reference at transition n."""
    return (SEGMENTS - np.asarray(n, dtype=float)) / SEGMENTS


def local_step(transition_v, segments):
    """A law's local step: the width of the code above transition n, the top transition taking
    the width of the code below it."""
    def local_step_v(n):
        n = min(int(n), segments - 2)
        return float(transition_v(n + 1) - transition_v(n))
    return local_step_v


def code_count(transition_v, segments):
    """A law's code: the number of transitions at or below each voltage."""
    def law_code(v):
        edges = transition_v(np.arange(1, segments))
        return np.searchsorted(edges, np.asarray(v, dtype=float), side="right")
    return law_code


# transition 15 takes code 14's width
local_step_v = local_step(transition_v, SEGMENTS)
law_code = code_count(transition_v, SEGMENTS)
