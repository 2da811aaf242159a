"""The model's transitions against the front end and the core on transistors, in photocurrent."""

import os

import numpy as np

from . import detector_post, finder, law, wave
from .model_stimulus import BenchError, PERIOD, TOP_HEADROOM, core_include, ramp_include, ramp_times, window_currents
from .model_blocks import codes_at


def brackets(level, code, numbers=law.TRANSITIONS):
    """The transistors' bracket of each transition: highest sample below it and lowest at or above it."""
    return np.array([finder.bracket(level, code >= n, f"the transistors' transition {n}") for n in numbers])


def agreement_steps(model_i, found, rt, law=law, numbers=None):
    """Each transition's bracket midpoint in photocurrent against the model's plus half the bracket,
    in local steps at the ladder input through the transresistance rt; every transition of the law,
    or those numbered."""
    numbers = list(law.TRANSITIONS if numbers is None else numbers)
    found = np.asarray(found, dtype=float)
    model_i = np.asarray(model_i, dtype=float)
    if found.shape != (len(numbers), 2) or model_i.shape != (len(numbers),) or not rt > 0:
        raise BenchError(f"agreement wants {len(numbers)} brackets, {len(numbers)} model transitions and a "
                         f"positive transresistance, not {found.shape}, {model_i.shape} and {rt}")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(model_i))):
        raise BenchError("agreement: a transition or bracket is not a number")
    middle = found.mean(axis=1)
    half = np.abs(found[:, 1] - found[:, 0]) / 2
    steps = np.array([law.local_step_v(n) for n in numbers]) / rt
    return (np.abs(middle - model_i) + half) / steps


def worst(figures, numbers=None):
    """The largest figure and its transition (counted from 1, or from the numbers given)."""
    k = int(np.argmax(figures))
    return float(figures[k]), (k + 1 if numbers is None else int(numbers[k]))


def held_sample(waves, vdd, times, count):
    """The ladder input at each sample, and its code as the encoder counts it: the comparators that
    are high, read as the logic reads them, just before the next falling edge."""
    vin = wave.at(waves, "in", times)
    code = sum((wave.at(waves, f"out{n}", times + 0.9 * PERIOD) > vdd / 2).astype(int) for n in range(1, count + 1))
    return vin, code


def agreement_figures(blocks, model, numbers, variant):
    """The front end and the core on transistors about the model's transitions, and the agreement."""
    runner, values = blocks.runner, blocks.values
    vdd = float(os.environ["SIGNOFF_VDD"])
    rt = values["tia_rt"]
    top = (values["tia_vmax"] - TOP_HEADROOM - values["tia_voff"]) / rt
    levels = window_currents(model.currents[np.array(numbers) - 1], rt, top, variant.law, numbers)
    deck = variant.ramp_deck
    runner.deck(deck, ramp_include(levels, variant), core_include(deck, variant, codes=blocks.codes))
    waves = runner.ngspice(deck)
    times = ramp_times(len(levels), variant)
    if variant.held:
        vin, code = held_sample(waves, vdd, times, variant.count)
        ramp_codes = blocks.codes
    else:
        vin, code = detector_post.sample(waves, vdd, times, "in", variant.code_bits)
        ramp_codes = codes_at(waves, vdd, times[0], variant.count)
    found = brackets(levels, code, numbers)
    ladder = np.array([[vin[np.flatnonzero(levels == edge)[0]] for edge in pair] for pair in found])
    return print_agreement(model, found, ladder, rt, ramp_codes, blocks.codes, variant.law, numbers)


def print_agreement(model, found, vin, rt, ramp_codes, codes, law=law, numbers=None):
    """The table of transitions in photocurrent; the signed offset is the bracket midpoint's, the
    figure adds half the bracket. vin is the transistors' ladder input at the samples either side."""
    numbers = list(law.TRANSITIONS if numbers is None else numbers)
    agreement = agreement_steps(model.currents[np.array(numbers) - 1], found, rt, law, numbers)
    print(f"{'n':>3} {'law mV':>8} {'model uA':>10} {'below uA':>10} {'above uA':>10} {'ladder mV':>19} "
          f"{'offset':>7} {'figure':>7} {'codes: offset':>14} {'model':>6} {'ramp':>5}")
    for row, n in enumerate(numbers):
        k = n - 1
        offset_steps = (found[row].mean() - model.currents[k]) * rt / law.local_step_v(n)
        ladder = f"{vin[row, 0] * 1e3:9.3f} {vin[row, 1] * 1e3:9.3f}"
        print(f"{n:>3} {law.transition_v(n) * 1e3:8.3f} {model.currents[k] * 1e6:10.5f} "
              f"{found[row, 0] * 1e6:10.5f} {found[row, 1] * 1e6:10.5f} {ladder:>19} {offset_steps:7.4f} "
              f"{agreement[row]:7.4f} {codes[k]:>14} {model.codes[k]:>6} {ramp_codes[k]:>5}")
    return agreement
