"""Transitions of a detector record against the law, in local steps.

Each transition is bracketed by the highest sample below it and the lowest sample at or above it.
The error is the bracket midpoint's distance from the law plus half the bracket, so it never reads
below the true error. A transition without a sample on either side, or one that the ramp does not
span, is an error: the figure would otherwise silently drop it.
"""

import dataclasses

import numpy as np

from . import law


class FinderError(ValueError):
    pass


@dataclasses.dataclass
class Transition:
    n: int
    law_v: float
    below_v: float
    above_v: float
    law: object = law

    @property
    def middle_v(self):
        return (self.below_v + self.above_v) / 2

    @property
    def half_bracket_v(self):
        return abs(self.above_v - self.below_v) / 2

    @property
    def offset_steps(self):
        """Signed distance of the bracket midpoint from the law."""
        return (self.middle_v - self.law_v) / self.law.local_step_v(self.n)

    @property
    def error_steps(self):
        return (abs(self.middle_v - self.law_v) + self.half_bracket_v) / self.law.local_step_v(self.n)


def bracket(level, high, what):
    """Highest level that gave a low decision and lowest that gave a high one."""
    below, above = level[~high], level[high]
    if len(below) == 0 or len(above) == 0:
        raise FinderError(f"{what} has no sample {'below' if len(below) == 0 else 'at or above'} it")
    return float(below.max()), float(above.min())


def transitions(record, law=law, numbers=None):
    """Every transition of the law, or those numbered, against a record that must span each."""
    vin, code = record.vin, record.code
    if len(vin) == 0:
        raise FinderError("the record has no samples")
    found = []
    for n in law.TRANSITIONS if numbers is None else numbers:
        edge = float(law.transition_v(n))
        if not vin.min() < edge <= vin.max():
            raise FinderError(f"transition {n} ({edge * 1e3:.2f} mV) lies outside the ramp, "
                              f"{vin.min() * 1e3:.2f} to {vin.max() * 1e3:.2f} mV")
        found.append(Transition(n, edge, *bracket(vin, code >= n, f"transition {n}"), law))
    return found


def worst_error_steps(found):
    return max(transition.error_steps for transition in found)


def code_error_max(record, law=law):
    return int(np.max(np.abs(record.code - law.law_code(record.vin))))
