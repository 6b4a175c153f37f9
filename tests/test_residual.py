import dataclasses
from pathlib import Path

import numpy as np
import pytest

from msc.measure import MeasureError, latch_flip
from msc import lock_rule
from msc.residual import (COARSE, DRIFTS, RAILED, UNREAD, Die, check_locked, counted, detector_figures, die_figures,
                          free_drift, mean_period, plan, population_figures, rail_drift, residual, regeneration_turn,
                          summary, turn, turns, unread)

PS = 1e-12
PERIOD = 400e-12
TAU = 4e-12
GAIN = 10e-3 / PS
LEVEL = 0.07
STEP = 0.25e-12


def latch(inputs, first=1e-9, common=0.0, rail=0.7):
    """Latch output difference that regenerates from each input (in s of ring lead) after each clock up to
    the rail, with a common transient of the given height peaking 3 ps after the clock."""
    clocks = first + PERIOD * np.arange(len(inputs))
    t = np.arange(first - 50e-12, clocks[-1] + PERIOD, STEP)
    difference = np.zeros_like(t)
    for clock, value in zip(clocks, inputs):
        inside = (t >= clock) & (t < clock + 0.6 * PERIOD)
        after = t[inside] - clock
        transient = common * after / 3e-12 * np.exp(1 - after / 3e-12)
        difference[inside] = np.clip(GAIN * value * np.exp(after / TAU) + transient, -rail, rail)
    return t, difference, clocks


def sequence(d_p, d_s, drifts=DRIFTS, free=2, acquire=1):
    """Every edge's kind, set drift, decision and latch waveform for a die whose steady reads turn at d_p
    and skip reads at d_s. The skip read gains twice the drift of a steady read."""
    kinds, _, values = plan(drifts, free, acquire)
    inputs = np.where(np.array(kinds) == "skip", 2 * (values - d_s), values - d_p + 0.7 * PS)
    inputs = np.where(np.array(kinds) == "steady", values - d_p, inputs)
    t, difference, clocks = latch(inputs)
    return kinds, values, (inputs > 0).astype(int), t, difference, clocks


# turns and residual

@pytest.mark.parametrize("d_p, d_s", [(0.4, -0.9), (-0.9, 0.4), (0.05, 1.1)])
def test_residual_known_answer(d_p, d_s):
    kinds, drifts, early, t, difference, clocks = sequence(d_p * PS, d_s * PS)
    found = turns(kinds, drifts, early, t, difference, clocks, LEVEL)
    assert found["steady"][0] / PS == pytest.approx(d_p, abs=2e-3)
    assert found["skip"][0] / PS == pytest.approx(d_s, abs=2e-3)
    assert found["steady"][1] == found["skip"][1] == 0
    value, side = residual(found["steady"], found["skip"])
    assert value / PS == pytest.approx(2 * d_s - d_p, abs=5e-3)
    assert side == 0


@pytest.mark.parametrize("order", [1, -1])
def test_turn_in_either_order(order):
    drifts = np.array(DRIFTS)[::order]
    inputs = drifts - 0.6 * PS
    t, difference, clocks = latch(inputs)
    early = (inputs > 0).astype(int)
    assert turn(drifts, early, t, difference, clocks, LEVEL) == (pytest.approx(0.6 * PS, abs=2e-15), 0)


def test_turn_read_from_regeneration():
    # the turn lies 0.2 ps above the nearest LATE read, not midway between the reads
    drifts = np.array(DRIFTS)
    inputs = drifts - 0.2 * PS
    t, difference, clocks = latch(inputs)
    value, _ = turn(drifts, (inputs > 0).astype(int), t, difference, clocks, LEVEL)
    assert value == pytest.approx(0.2 * PS, abs=2e-15)


def test_turn_outside_range_is_a_bound():
    drifts = np.array(DRIFTS)
    t, difference, clocks = latch(drifts - 5 * PS)
    assert turn(drifts, np.zeros(drifts.size), t, difference, clocks, LEVEL) == (max(DRIFTS), 1)
    assert turn(drifts, np.ones(drifts.size), t, difference, clocks, LEVEL) == (min(DRIFTS), -1)

    # a skip turn beyond the highest drift puts the residual above the value given
    kinds, values, early, t, difference, clocks = sequence(0.3 * PS, 4 * PS)
    found = turns(kinds, values, early, t, difference, clocks, LEVEL)
    assert found["skip"] == (max(DRIFTS), 1)
    value, side = residual(found["steady"], found["skip"])
    assert side == 1
    assert value == pytest.approx(2 * max(DRIFTS) - 0.3 * PS, abs=2e-15)


def test_residual_bounds():
    assert residual((0.0, 0), (3 * PS, 1)) == (6 * PS, 1)
    assert residual((3 * PS, 1), (1 * PS, 0)) == (pytest.approx(-1 * PS), -1)
    assert residual((-3 * PS, -1), (3 * PS, 1)) == (pytest.approx(9 * PS), 1)
    value, side = residual((3 * PS, 1), (3 * PS, 1))
    assert np.isnan(value)


def test_turn_garbled():
    drifts = np.array(DRIFTS)
    inputs = drifts - 0.6 * PS
    t, difference, clocks = latch(inputs)
    early = (inputs > 0).astype(int)
    with pytest.raises(MeasureError):
        turn(drifts[:-1], early, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn(np.append(drifts[:-1], np.nan), early, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn(drifts, early * 2, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError, match="same drift"):
        turn(np.append(drifts[:-1], drifts[0]), early, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn(drifts, [1, 0, 0, 1, 1], t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn(drifts, [1, 1, 0, 0, 0], t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn([], [], t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turn(drifts, early, t, difference[:-1], clocks, LEVEL)


def test_turns_garbled():
    kinds, drifts, early, t, difference, clocks = sequence(0.4 * PS, -0.9 * PS)
    with pytest.raises(MeasureError):
        turns(kinds[:-1], drifts, early, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turns(kinds, drifts, early, t, difference, clocks[:-1], LEVEL)
    with pytest.raises(MeasureError):
        turns(["free"] * len(kinds), drifts, early, t, difference, clocks, LEVEL)
    with pytest.raises(MeasureError):
        turns(kinds, ["a"] * len(kinds), early, t, difference, clocks, LEVEL)


def test_residual_garbled():
    with pytest.raises(MeasureError):
        residual((0.0, 3), (1 * PS, 0))
    with pytest.raises(MeasureError):
        residual((np.nan, 0), (1 * PS, 0))
    with pytest.raises(MeasureError):
        residual((0.0, 0), ("x", 0))


# spread over dies

@pytest.mark.parametrize("order", [1, -1])
def test_summary_known_answer(order):
    values = np.array([0.1, 0.4, -0.2, 0.3])[::order] * PS
    mean, spread = summary(values, [0] * 4)
    assert mean / PS == pytest.approx(0.15)
    assert spread / PS == pytest.approx(3 * 0.264575, rel=1e-5)


def test_summary_with_a_bound_is_infinite():
    assert summary([0.1 * PS, 6 * PS, 0.2 * PS], [0, 1, 0]) == (np.inf, np.inf)
    assert summary([0.1 * PS, np.nan, 0.2 * PS], [0, 0, 0]) == (np.inf, np.inf)


def test_summary_garbled():
    with pytest.raises(MeasureError):
        summary([0.1 * PS], [0])
    with pytest.raises(MeasureError):
        summary([0.1 * PS, 0.2 * PS], [0])
    with pytest.raises(MeasureError):
        summary([0.1 * PS, 0.2 * PS], [0, 5])
    with pytest.raises(MeasureError):
        summary([], [])


# run plan, lock and free period

def test_plan():
    kinds, injected, drifts = plan([-1 * PS, 1 * PS], free=2, acquire=1)
    assert kinds == ["free", "free", "acquire", "acquire", "steady", "unpulsed", "skip",
                     "after", "steady", "unpulsed", "skip"]
    assert injected == [False, False, True, True, True, False, True, True, True, False, True]
    assert drifts.tolist() == [-1 * PS] * 7 + [1 * PS] * 4
    with pytest.raises(MeasureError):
        plan([], free=2, acquire=1)
    with pytest.raises(MeasureError):
        plan([0.0], free=1, acquire=1)


def test_check_locked():
    on = np.array([3, 4, 5, 7, 8])
    check_locked([16, 16, 32, 16], on, 16)
    with pytest.raises(MeasureError, match="edges 5 and 7"):
        check_locked([16, 16, 31, 16], on, 16)
    with pytest.raises(MeasureError, match="edges 3 and 4"):
        check_locked([17, 16, 32, 16], on, 16)
    with pytest.raises(MeasureError):
        check_locked([16, 16, 32], on, 16)
    with pytest.raises(MeasureError):
        check_locked([], [3], 16)


def test_free_drift_known_answer():
    # the ring's period grows by 0.1 ps a reference period in each reference period and is 156 ps in the
    # period before the last free one, where INJ_EN rises and kicks the phase
    n = 16
    ref = 1e-9 + 2.5e-9 * np.arange(6)
    periods = 156e-12 - 0.1 * PS / n * (2 - np.arange(4))
    edges = np.concatenate([ref[k] + 3e-12 + periods[k - 1] * np.arange(n - 1) for k in range(1, 5)])
    offset, settling = free_drift(edges, ref, 5, n, 155.99e-12)
    assert offset / PS == pytest.approx(n * -0.01, abs=1e-6)
    assert settling / PS == pytest.approx(0.1, abs=1e-6)

    # a phase kick in the last free period leaves both alone
    kicked = edges.copy()
    kicked[kicked >= ref[4] + 20e-12 * 7] += 2 * PS
    assert free_drift(kicked, ref, 5, n, 155.99e-12) == pytest.approx((offset, settling), abs=1e-18)
    # a kick in the period read moves the offset by its share of the period's edges
    shifted = edges.copy()
    shifted[(shifted >= ref[3] + 156e-12 * 7) & (shifted < ref[4])] += 2 * PS
    assert free_drift(shifted, ref, 5, n, 155.99e-12)[0] / PS == pytest.approx(n * (-0.01 - 2 / (n - 2)), abs=1e-6)

    with pytest.raises(MeasureError):
        free_drift(edges, ref[:5], 5, n, 156e-12)
    with pytest.raises(MeasureError):
        free_drift(edges[:10], ref, 5, n, 156e-12)
    with pytest.raises(MeasureError, match="three free"):
        free_drift(edges, ref, 2, n, 156e-12)


def test_mean_period_garbled():
    edges = 1e-9 + 156e-12 * np.arange(10)
    assert mean_period(edges, 1e-9, 2e-9) == pytest.approx(156e-12)
    with pytest.raises(MeasureError, match="need 2"):
        mean_period(edges, 1.01e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        mean_period(edges[::-1], 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        mean_period(np.append(edges, np.nan), 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        mean_period(edges, "start", 3e-9)


# recorded reads of the nominal die at tt (schematic, msc.residual.die_run on 2026-12-23)

CASES = Path(__file__).parent / "cases"


def recorded():
    reads = np.genfromtxt(CASES / "residual_tt_nominal_reads.txt", dtype=None, encoding="utf-8",
                          names=["edge", "kind", "drift", "early", "lclk"])
    t, difference = np.loadtxt(CASES / "residual_tt_nominal_latch.txt", unpack=True)
    return reads["kind"], reads["drift"], reads["early"], t, difference, reads["lclk"]


def test_recorded_nominal_turns():
    kinds, drifts, early, t, difference, clocks = recorded()
    found = turns(kinds, drifts, early, t, difference, clocks, 0.07)
    assert found["steady"] == (pytest.approx(0.5236e-12, abs=1e-16), 0)
    assert found["skip"] == (pytest.approx(0.4317e-12, abs=1e-16), 0)
    assert residual(found["steady"], found["skip"])[0] == pytest.approx(0.3399e-12, abs=2e-16)

    # the reading at one time after the clock, which the common transient biases, lies within 0.06 ps
    steady = kinds == "steady"
    proportional = latch_flip(drifts[steady], early[steady], t, difference, clocks[steady], 0.07)
    assert proportional == pytest.approx(0.4823e-12, abs=1e-16)


def test_recorded_nominal_garbled():
    kinds, drifts, early, t, difference, clocks = recorded()
    flipped = early.copy()
    flipped[list(kinds).index("skip")] = 1
    with pytest.raises(MeasureError):
        turns(kinds, drifts, flipped, t, difference, clocks, 0.07)
    # the latch waveform ends before the last reads regenerate
    cut = t < clocks[-3]
    with pytest.raises(MeasureError):
        turns(kinds, drifts, early, t[cut], difference[cut], clocks, 0.07)
    with pytest.raises(MeasureError):
        turns(kinds, drifts, early, t, np.where(t > clocks[5], np.nan, difference), clocks, 0.07)


def test_die_figures_keep_bounds():
    die = Die(band=5, code=213, null=76.0, null_side=0, offset=-0.44 * PS, settling=0.0,
              turns={"steady": (0.04 * PS, 0), "skip": (2.56 * PS, 1)}, residual=5.08 * PS, side=1,
              kinds=[], drifts=np.zeros(0), early=np.zeros(0), cpu=1.0)
    figures = die_figures("seed3", die, "seed3_residual")
    assert figures["seed3_d_p_ps"] == pytest.approx(0.04) and figures["seed3_d_p_bound"] == 0
    assert figures["seed3_d_s_ps"] == pytest.approx(2.56) and figures["seed3_d_s_bound"] == 1
    assert figures["seed3_residual_ps"] == pytest.approx(5.08) and figures["seed3_residual_bound"] == 1
    assert figures["seed3_free_offset_ps"] == pytest.approx(-0.44)


def test_common_transient_read_from_regeneration_times():
    # a common transient larger than the near read's signal leaves both reads of one sign at the time the
    # far one reaches the level, as the latch's output did at tt; the regeneration times still place it
    drifts = np.array(DRIFTS)
    for offset, common in ((1.4, 0.06), (0.2, 0.03), (-1.4, 0.06), (-0.6, 0.03)):
        inputs = drifts + offset * PS
        t, difference, clocks = latch(inputs, common=common)
        value, side = turn(drifts, (inputs > 0).astype(int), t, difference, clocks, LEVEL)
        assert side == 0
        assert value / PS == pytest.approx(-offset, abs=0.07)


def test_turn_without_any_reading_is_coarse():
    # a latch that stops below the late levels, with a common transient that hides the proportional read
    drifts = np.array(DRIFTS)
    inputs = drifts + 1.4 * PS
    t, difference, clocks = latch(inputs, common=0.06, rail=0.12)
    early = (inputs > 0).astype(int)
    assert turn(drifts, early, t, difference, clocks, LEVEL) == (pytest.approx(-0.75 * PS, abs=1e-16), COARSE)
    assert residual((-0.75 * PS, COARSE), (0.2 * PS, 0)) == (pytest.approx(1.15 * PS, abs=1e-16), COARSE)
    assert residual((0.2 * PS, 0), (-0.75 * PS, COARSE))[1] == COARSE
    assert summary([0.1 * PS, 0.2 * PS, 0.3 * PS], [0, COARSE, 0]) == (np.inf, np.inf)


def test_regeneration_turn_in_either_order_and_garbled():
    drifts = np.array(DRIFTS)
    inputs = drifts - 0.9 * PS
    t, difference, clocks = latch(inputs, common=0.04)
    early = (inputs > 0).astype(int)
    forward = regeneration_turn(drifts, early, t, difference, clocks, LEVEL)
    backward = regeneration_turn(drifts[::-1], early[::-1], t, difference, clocks[::-1], LEVEL)
    assert forward / PS == pytest.approx(0.9, abs=0.03) and backward == pytest.approx(forward, abs=1e-18)
    # the EARLY read regenerating to the LATE side contradicts its decision
    with pytest.raises(MeasureError):
        regeneration_turn(drifts, early, t, -np.abs(difference), clocks, LEVEL)
    # a waveform that ends before the reads regenerate
    with pytest.raises(MeasureError):
        regeneration_turn(drifts, early, t[t < clocks[2]], difference[t < clocks[2]], clocks, LEVEL)


def test_unread_die_leaves_the_spread_unknown():
    assert summary([0.1 * PS, np.nan, 0.2 * PS], [0, UNREAD, 0]) == (np.inf, np.inf)
    die = unread(None, "the free period still moved by 0.119 ps a reference period", 12.0)
    assert die.side == UNREAD and die.reason.startswith("the free period")
    figures = die_figures("seed5", die, "seed5_residual")
    assert figures == {"seed5_band": -1, "seed5_code": -1, "seed5_null_outside": 0, "seed5_d_p_bound": UNREAD,
                       "seed5_d_s_bound": UNREAD, "seed5_residual_bound": UNREAD}


def test_seed_that_fails_comes_back_unread(monkeypatch):
    import msc.residual as residual_module

    def failing(run, ports, seed):
        raise MeasureError("4 edges between the free reference edges, need 2")

    monkeypatch.setattr(residual_module, "seed_setting", failing)
    die = residual_module.seed_part(None, None, 5)
    assert die.side == UNREAD and "4 edges" in die.reason


def test_unsettled_die_runs_once_more_with_the_long_free_section(monkeypatch):
    import msc.residual as residual_module

    calls = []

    def held(run, ports, name, setting, null, null_side, free):
        calls.append((name, free))
        if free == residual_module.FREE:
            raise residual_module.Unsettled("the free period still moved by 0.18 ps a reference period")
        return unread(None, "", 0.0)

    monkeypatch.setattr(residual_module, "null_by_sweep", lambda *args, **kwargs: (100.0, None, 0))
    monkeypatch.setattr(residual_module, "held_run", held)
    residual_module.die_run(None, None, "residual_seed5", None)
    assert calls == [("residual_seed5", residual_module.FREE), ("residual_seed5_long", residual_module.FREE_LONG)]


def test_die_still_unsettled_after_the_long_section_comes_back_unread(monkeypatch):
    import msc.residual as residual_module

    def held(run, ports, name, setting, null, null_side, free):
        raise residual_module.Unsettled(f"the free period still moved by 0.12 ps a reference period after {free} free periods")

    monkeypatch.setattr(residual_module, "seed_setting", lambda run, ports, seed: (None, None))
    monkeypatch.setattr(residual_module, "null_by_sweep", lambda *args, **kwargs: (100.0, None, 0))
    monkeypatch.setattr(residual_module, "held_run", held)
    die = residual_module.seed_part(None, None, 5)
    assert die.side == UNREAD and f"after {residual_module.FREE_LONG} free periods" in die.reason


# dies whose null lies beyond the bank, and the population's figures

def held_die(null, null_side, steady, skip=(0.2 * PS, 0)):
    value, side = residual(steady, skip)
    return Die(band=5, code=213, null=null, null_side=null_side, offset=0.0, settling=0.0,
               turns={"steady": steady, "skip": skip}, residual=value, side=side, kinds=[], drifts=np.zeros(0),
               early=np.zeros(0), cpu=1.0)


@pytest.mark.parametrize("null, null_side, d_p, d_s", [(255.5, 1, 1.3, -0.4), (-0.5, -1, -1.1, 0.6)])
def test_die_beyond_the_bank_holds_its_steady_turn(null, null_side, d_p, d_s):
    # turns read at the rail code: the die holds d_p, not 2 d_s - d_p
    kinds, drifts, early, t, difference, clocks = sequence(d_p * PS, d_s * PS)
    found = turns(kinds, drifts, early, t, difference, clocks, LEVEL)
    die = held_die(null, null_side, found["steady"], found["skip"])
    value, side = counted(die)
    assert side == RAILED
    assert value / PS == pytest.approx(d_p, abs=2e-3)
    figures = die_figures("seed8", die, "seed8_residual")
    assert figures["seed8_rail_drift_ps"] == pytest.approx(d_p, abs=2e-3)
    assert figures["seed8_rail_drift_bound"] == RAILED
    assert figures["seed8_residual_ps"] == pytest.approx(2 * d_s - d_p, abs=5e-3)
    assert figures["seed8_null_outside"] == null_side

    # the same reads on a die whose null lies inside the bank count as its residual
    assert counted(held_die(200.0, 0, found["steady"], found["skip"]))[0] == pytest.approx(die.residual)


def test_rail_drift_bounds():
    assert rail_drift((3.0 * PS, 1)) == (3.0 * PS, RAILED)
    assert rail_drift((-3.0 * PS, -1)) == (-3.0 * PS, RAILED)
    assert rail_drift((-0.2 * PS, 0)) == (-0.2 * PS, RAILED)
    # a bound that does not bound the magnitude, or a coarse turn, leaves the drift unknown
    assert rail_drift((-0.2 * PS, 1)) == (-0.2 * PS, 1)
    assert rail_drift((0.4 * PS, COARSE)) == (0.4 * PS, COARSE)
    assert summary([0.1 * PS, -0.2 * PS], [0, 1]) == (np.inf, np.inf)


def population(railed, others=(0.1, -0.2, 0.3, 0.0, 0.2, -0.1, 0.1)):
    dies = [held_die(100.0 + 10 * k, 0, (0.1 * PS, 0), ((value + 0.1) / 2 * PS, 0)) for k, value in enumerate(others)]
    return dies + [held_die(255.5 if d_p > 0 else -0.5, 1 if d_p > 0 else -1, (d_p * PS, 0)) for d_p in railed]


@pytest.mark.parametrize("d_p", [2.6, -2.6, 4.0])
def test_static_phase_with_a_railed_die_is_a_bound_at_least_its_drift(d_p):
    figures, notes = population_figures(population([d_p]), 130.0)
    assert figures["static_phase_residual_bound"] == 1
    assert figures["residual_railed_seeds"] == 1 and figures["residual_bounded_seeds"] == 0
    assert figures["static_phase_rail_drift_ps"] == pytest.approx(abs(d_p))
    values = [0.1, -0.2, 0.3, 0.0, 0.2, -0.1, 0.1, d_p]
    assert figures["static_phase_residual_mean_ps"] == pytest.approx(np.mean(values))
    assert figures["static_phase_residual_3sigma_ps"] == pytest.approx(3 * np.std(values, ddof=1))
    edges = 1e-9 + np.arange(32 * 16) * 2.5e-9 / 16
    static = lock_rule.locked_figures(True, 0.3, figures, edges, 400e6)["static_phase_ps"]
    assert static >= abs(d_p) + 0.3
    # past the 3 ps limit the figure still stands
    assert static > 3


def test_railed_drift_is_a_floor_for_a_large_population():
    # with twenty dies three sigma alone would leave static phase below the railed die's drift
    values, sides = [0.0] * 19 + [1.0], [0] * 19 + [RAILED]
    assert 3 * np.std(values, ddof=1) + np.mean(values) < 1.0
    mean, spread = summary(values, sides)
    assert mean == pytest.approx(0.05)
    assert abs(mean) + spread == pytest.approx(1.0)
    assert summary(values, [0] * 20)[1] == pytest.approx(3 * np.std(values, ddof=1))


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_railed_dies_in_either_order(order):
    dies = population([1.2, -2.8])[::order]
    figures, _ = population_figures(dies, 130.0)
    assert figures["static_phase_rail_drift_ps"] == pytest.approx(2.8)
    assert figures["residual_railed_seeds"] == 2 and figures["population_null_outside"] == 2
    values = [0.1, -0.2, 0.3, 0.0, 0.2, -0.1, 0.1, 1.2, -2.8]
    assert figures["static_phase_residual_mean_ps"] == pytest.approx(np.mean(values))
    assert abs(figures["static_phase_residual_mean_ps"]) + figures["static_phase_residual_3sigma_ps"] >= 2.8


def test_unread_railed_die_leaves_static_phase_unknown():
    dies = population([1.2]) + [unread(None, "4 edges between the free reference edges, need 2", 3.0, 255.5, 1)]
    figures, notes = population_figures(dies, 130.0)
    assert figures["static_phase_residual_mean_ps"] == np.inf
    assert figures["static_phase_residual_bound"] == 0
    assert figures["residual_unread_seeds"] == 1 and figures["residual_railed_seeds"] == 1
    assert figures["population_null_outside"] == 2
    assert not notes
    assert "seed9_rail_drift_ps" not in die_figures("seed9", dies[-1], "seed9_residual")


@pytest.mark.parametrize("order", [1, -1])
def test_population_null_figures(order):
    nulls, sides = [60.0, 140.0, 255.5, 100.0][::order], [0, 0, 1, 0][::order]
    dies = [held_die(null, side, (0.1 * PS, 0)) for null, side in zip(nulls, sides)]
    figures, notes = population_figures(dies, 120.0)
    assert figures["population_null_mean_code"] == pytest.approx(138.875)
    # ddof=1; ddof=0 would give 73.03
    assert figures["population_null_sigma_codes"] == pytest.approx(84.33107, rel=1e-6)
    assert figures["population_null_shift_codes"] == pytest.approx(18.875)
    assert figures["population_null_outside"] == 1
    assert not notes


def test_population_without_a_null_has_no_null_figures():
    dies = population([]) + [unread(None, "a run failed", 1.0)]
    figures, notes = population_figures(dies, 120.0)
    assert "population_null_mean_code" not in figures and "population_null_sigma_codes" not in figures
    assert "1 of 8 dies gave no null" in notes[0]


def test_railed_and_population_garbled():
    with pytest.raises(MeasureError):
        rail_drift((0.3 * PS, 5))
    with pytest.raises(MeasureError):
        rail_drift((np.nan, 0))
    with pytest.raises(MeasureError):
        rail_drift(("x", 0))
    with pytest.raises(MeasureError):
        counted(dataclasses.replace(held_die(255.5, 1, (0.3 * PS, 0)), turns={"steady": (0.3 * PS, 7)}))
    with pytest.raises(MeasureError):
        population_figures(population([1.0])[:1], 120.0)
    # the nominal null is checked before any die runs
    for nominal in (None, "x", np.nan, [1.0, 2.0]):
        with pytest.raises(MeasureError):
            detector_figures(None, None, None, 0, nominal)


def test_die_keeps_its_null_when_its_held_runs_fail(monkeypatch):
    import msc.residual as residual_module

    def held(run, ports, name, setting, null, null_side, free):
        raise MeasureError("17 ring cycles between the pulses at edges 13 and 14, not 16")

    monkeypatch.setattr(residual_module, "null_by_sweep", lambda *args, **kwargs: (255.5, None, 1))
    monkeypatch.setattr(residual_module, "held_run", held)
    die = residual_module.die_run(None, None, "residual_seed8", None)
    assert die.side == UNREAD and die.null == 255.5 and die.null_side == 1 and "17 ring cycles" in die.reason


def test_detector_figures_name_the_railed_die(monkeypatch):
    import msc.residual as residual_module

    dies = population([-1.7])

    class Dies:
        def __init__(self, run, workers):
            pass

        def map(self, parts):
            assert len(parts) == len(dies)
            return dies

    monkeypatch.setattr(residual_module, "Pool", Dies)
    figures, notes = detector_figures(None, None, None, 0, nominal_null=150.0)
    assert figures["seed8_rail_drift_ps"] == pytest.approx(-1.7) and figures["seed8_rail_drift_bound"] == RAILED
    assert figures["population_null_shift_codes"] == pytest.approx((sum(100 + 10 * k for k in range(7)) - 0.5) / 8 - 150)
    assert figures["static_phase_residual_bound"] == 1
    assert notes == ["seed 8: null beyond code 0, so its skew servo rails, and the die holds -1.7 ps there, which "
                     "static phase counts as a bound"]
