"""The wake bench's timing and its figures on synthetic waveforms."""

import numpy as np
import pytest

from boaflash import finder, law, law_log, wake

VDD = 1.8


def test_timing_keeps_the_rules():
    for variant in wake.VARIANTS.values():
        t = wake.timing(variant)
        assert t.pre[0] == pytest.approx(wake.RELEASE + wake.CAL_CYCLES * wake.PERIOD)
        assert t.pre[-1] + 0.9 * wake.PERIOD < t.sleep_rise < t.clock_stop < t.clock_resume < t.sleep_fall < t.light < t.post[0]
        assert t.post[-1] < t.last[0] and (len(t.residual) == 0 or t.post[-1] < t.residual[0] < t.last[0])
        assert t.post[0] - t.light == pytest.approx(wake.LIGHT_LEAD)
        # the top's samples are a new pulse, lit from the dark at the same rule
        assert t.last[0] - t.light_last == pytest.approx(wake.LIGHT_LEAD)
        assert max([t.post[-1], *t.residual]) + wake.PERIOD < t.light_last
        assert t.clock_resume - t.clock_stop == pytest.approx(wake.STOPPED)
        assert t.standby[1] == t.clock_resume
        # sleep falls just after a rising edge, and the first decision is the 19th edge's
        rising = t.clock_resume + 3 * wake.PERIOD / 4
        assert t.sleep_fall - rising == pytest.approx(wake.SLEEP_PHASE)
        assert t.post[0] == pytest.approx(rising + (wake.READY_EDGE - 0.5) * wake.PERIOD)
    assert wake.timing(wake.BOAFLASH).running[1] - wake.timing(wake.BOAFLASH).running[0] == pytest.approx(5e-6)
    assert wake.timing(wake.LOG5).running is None


def test_levels_sit_a_quarter_step_from_a_transition():
    for variant in wake.VARIANTS.values():
        for n, quarters in variant.pre + variant.post + variant.last:
            v = wake.level_v(variant, n, quarters)
            assert variant.law.law_code(v) == (n if quarters > 0 else n - 1)
    staircase = wake.residual_v(wake.BOAFLASH) * law.tap_fraction(1) - law.VREF
    assert staircase == pytest.approx(wake.RESIDUAL)


def test_include_matches_the_committed_files():
    assert open("benches/wake_stimulus.inc").read() == wake.include_text(wake.BOAFLASH)
    assert open("benches/wake_log_stimulus.inc").read() == wake.include_text(wake.LOG5)


def synthetic(variant, ready_edge=wake.READY_EDGE, offset=0.4e-3, wrong=None):
    """Waveforms of an ideal top: the ladder input follows the photocurrent, the code follows the law
    with comparator 1 offset by `offset` at its input, and ready rises on the given edge after sleep falls."""
    t = wake.timing(variant)
    time = np.arange(0.0, t.stop + 1e-9, 5e-9)
    clk_free = ((time - wake.CLOCK_START) % wake.PERIOD) < wake.PERIOD / 2
    enabled = (time < t.clock_stop) | (time > t.clock_resume)
    clk = np.where(clk_free | ~enabled, VDD, 0.0)
    corners = wake.photocurrent(variant)
    vin = np.interp(time, [c[0] for c in corners], [0.0 if c[1] is None else c[1] for c in corners])
    edges = variant.law.transition_v(np.array(list(variant.law.TRANSITIONS)))
    edges[0] = (variant.law.VREF + offset) / variant.law.tap_fraction(1)
    rising = t.clock_resume + 3 * wake.PERIOD / 4
    ready_at = rising + ready_edge * wake.PERIOD
    cal_done_at = wake.RELEASE + (wake.CAL_CYCLES - 0.5) * wake.PERIOD
    ready = (time > cal_done_at) & ((time < t.sleep_rise) | (time > ready_at))
    # each code is the decision at the falling edge half a period before, registered on the rising edge
    decided = np.interp(time - wake.PERIOD / 2 - ((time - wake.CLOCK_START) % wake.PERIOD), time, vin)
    code = np.searchsorted(edges, decided, side="right") * ready
    if wrong is not None:
        code[(time > wrong) & (time < wrong + wake.PERIOD)] += 1
    waves = {"time": time, "tia_out": vin, "ready": ready * VDD, "clk": clk,
             "xtop.vbt": np.full_like(time, 1.1), "i(vsup)": np.full_like(time, -1e-6)}
    for k in range(variant.code_bits):
        waves[f"code{k}"] = ((code >> k) & 1) * VDD
    return waves


def test_figures_of_an_ideal_top():
    found = wake.figures(synthetic(wake.BOAFLASH), VDD, wake.BOAFLASH)
    assert found["wake_cycles"] == wake.READY_EDGE
    assert found["wake_errors"] == 0
    assert found["wake_decisions"] == 9
    assert found["vbt_at_ready_mv"] == 0
    assert found["residual_wake_signed_mv"] == pytest.approx(0.5)
    assert found["residual_wake_mv"] == pytest.approx(0.75)
    found = wake.figures(synthetic(wake.LOG5), VDD, wake.LOG5)
    assert (found["wake_cycles"], found["wake_errors"], found["wake_decisions"]) == (wake.READY_EDGE, 0, 6)
    assert "residual_wake_mv" not in found


def test_an_early_ready_and_a_wrong_code_are_counted():
    t = wake.timing(wake.BOAFLASH)
    found = wake.figures(synthetic(wake.BOAFLASH, ready_edge=4), VDD, wake.BOAFLASH)
    assert found["wake_cycles"] == 4
    assert found["wake_decisions"] > 9
    found = wake.figures(synthetic(wake.BOAFLASH, wrong=t.post[1] + wake.PERIOD / 2), VDD, wake.BOAFLASH)
    assert found["wake_errors"] == 1


def test_a_residual_beyond_the_staircase_fails():
    with pytest.raises(finder.FinderError, match="comparator 1"):
        wake.figures(synthetic(wake.BOAFLASH, offset=3e-3), VDD, wake.BOAFLASH)


def test_log_law_levels():
    assert wake.LOG5.law is law_log
    assert wake.LOG5.top == 31
