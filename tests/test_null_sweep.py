"""Null sweep's plan and the turn read between its bracketing decisions."""

import numpy as np
import pytest

from msc import injected
from msc.measure import MeasureError
from msc.sim import BenchError

CODES = list(range(0, 256, 32)) + [255]
TAU = 5e-12


def test_plan_settles_then_holds_codes_after_a_carry():
    plan, reads = injected.sweep_plan(CODES, settle=3)
    assert plan[:3] == [0, 0, 0]
    assert [plan[k] for k in reads] == CODES
    # 32 to 64, 96 to 128 and 160 to 192 switch bit 6 or 7, and get a second pulse
    assert plan.count(64) == plan.count(128) == plan.count(192) == 2
    assert plan.count(32) == plan.count(224) == plan.count(255) == 1
    assert len(plan) == 3 + len(CODES) + 3
    assert all(plan[k + 1] != plan[k] for k in reads[:-1])


def test_plan_of_the_shared_sweep():
    plan, reads = injected.sweep_plan(injected.SWEEP_CODES, settle=0)
    assert [plan[k] for k in reads] == injected.SWEEP_CODES
    assert injected.SWEEP_CODES[0] == 0 and injected.SWEEP_CODES[-1] == injected.SKEW_TOP


def test_plan_refuses_unordered_or_outside_codes():
    for codes in ([0, 64, 32], [0, 0, 16], [-16, 0], [0, 256], []):
        with pytest.raises(BenchError):
            injected.sweep_plan(codes, settle=2)


def regenerating(codes, null, gain=0.02):
    """Latch outputs that grow from a start proportional to the code's distance from the null."""
    t = np.linspace(0, len(codes) * 1e-9, len(codes) * 4000 + 1)
    clocks = np.arange(len(codes)) * 1e-9 + 0.2e-9
    difference = np.zeros_like(t)
    for clock, code in zip(clocks, codes):
        after = (t >= clock) & (t < clock + 0.5e-9)
        difference[after] = gain * (code - null) * 1e-3 * np.exp((t[after] - clock) / TAU)
    early = (np.asarray(codes) > null).astype(int)
    return t, np.clip(difference, -0.7, 0.7), clocks, early


@pytest.mark.parametrize("null", [70.5, 45.0, 200.25])
def test_turn_between_the_bracketing_decisions(null):
    t, difference, clocks, early = regenerating(CODES, null)
    found = injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07)
    assert found == pytest.approx(null, abs=0.05)


def test_turn_follows_the_sign_of_the_outputs():
    # the turn near the upper code of the bracket, and its mirror near the lower one
    t, difference, clocks, early = regenerating(CODES, 90.0)
    assert injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07) == pytest.approx(90.0, abs=0.05)
    t, difference, clocks, early = regenerating(CODES, 70.0)
    assert injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07) == pytest.approx(70.0, abs=0.05)


def test_stray_decision_is_outvoted_and_the_bracket_still_read():
    t, difference, clocks, early = regenerating(CODES, 100.0)
    early[2] = 1
    assert injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07) == pytest.approx(100.0, abs=0.05)


def test_outputs_of_one_sign_give_the_middle():
    t, difference, clocks, early = regenerating(CODES, 100.0)
    assert injected.bracketed_turn(CODES, early, t, np.abs(difference), clocks, 0.07) == pytest.approx(112.0)


def test_sweep_without_a_turn_fails():
    t, difference, clocks, early = regenerating(CODES, 300.0)
    with pytest.raises(MeasureError):
        injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07)


def test_garbled_outputs_fail():
    t, difference, clocks, early = regenerating(CODES, 100.0)
    difference[10] = np.nan
    with pytest.raises(MeasureError):
        injected.bracketed_turn(CODES, early, t, difference, clocks, 0.07)


def test_only_a_lone_setting_waits_before_its_window():
    import pytest
    from msc import injected
    from msc.sim import BenchError
    with pytest.raises(BenchError):
        injected.free_periods(None, [], "search", [(5, 213), (6, 200)], referenced=True, wait=4)
