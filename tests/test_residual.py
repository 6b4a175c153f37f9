import numpy as np
import pytest

from msc.measure import MeasureError
from msc.residual import (BLOCK, held_drift, leads, mean_period, plan, read_residuals, reads, skip_residuals,
                          spread)

CYCLES = 4
T_RING = 100e-12
T_REF = CYCLES * T_RING
STEP = 0.25e-12
LEAD = 10e-12


def ring(lead, amplitude=None, first=0.5e-9):
    """P2 and P1 of a ring whose P2 - P1 rises through zero lead[k] before clock k, N rises a period apart.

    amplitude gives the swing of the cycle that ends at each clock, 0.2 V where not given.
    """
    clocks = first + T_REF * np.arange(len(lead))
    rises = []
    for k, clock in enumerate(clocks):
        rises += list(clock - lead[k] - T_RING * np.arange(CYCLES, 0, -1)[1:]) + [clock - lead[k]]
    rises = np.array(rises + [clocks[-1] - lead[-1] + T_RING])
    swing = np.full(rises.size, 0.2)
    if amplitude is not None:
        swing[CYCLES - 1::CYCLES] = amplitude

    # phase i at rise i, the swing changing at the falls between rises
    t = np.arange(rises[0] - T_RING / 2, rises[-1], STEP)
    phase = np.interp(t, rises, np.arange(rises.size))
    size = swing[np.clip(np.floor(phase + 0.5).astype(int), 0, rises.size - 1)]
    difference = size * np.sin(2 * np.pi * phase)
    return t, difference / 2, -difference / 2, clocks


def pattern(blocks=3, settle=4):
    return [True] * settle + ([False] + [True] * (BLOCK - 1)) * blocks


def designed(injected, residual, trend=0.0, alternation=0.0):
    """Leads with the given residual on every skip read, a linear trend and an alternation from edge to edge."""
    skip = reads(injected)[0]
    lead = LEAD + trend * np.arange(len(injected)) + alternation * (-1) ** np.arange(len(injected))
    lead[skip] += residual
    return lead


# leads

def test_leads_known_answer():
    lead = LEAD + np.array([0.0, 1.0, -2.5, 0.3, 4.0]) * 1e-12
    t, plus, minus, clocks = ring(lead)
    found, slope = leads(t, plus, minus, clocks, CYCLES)
    assert found == pytest.approx(lead, abs=2e-15)


def test_leads_sign_and_swapped_inputs():
    t, plus, minus, clocks = ring(np.full(4, LEAD))
    assert leads(t, plus, minus, clocks, CYCLES)[1] == pytest.approx(np.full(4, 0.2 * 2 * np.pi / T_RING), rel=1e-3)
    # a ring crossing after the clock leads by a negative time
    assert leads(t, plus, minus, clocks - 2 * LEAD, CYCLES)[0] == pytest.approx(np.full(4, -LEAD), abs=2e-15)
    # swapped inputs give the fall, half a ring period away
    swapped = leads(t, minus, plus, clocks, CYCLES)[0]
    assert swapped == pytest.approx(np.full(4, LEAD - T_RING / 2), abs=2e-15)


def test_leads_garbled():
    t, plus, minus, clocks = ring(np.full(5, LEAD))
    with pytest.raises(MeasureError, match="ring cycles"):
        leads(t, plus, minus, clocks, CYCLES + 1)
    slipped = plus.copy()
    slipped[(t > clocks[2] - 1.5 * T_RING) & (t < clocks[2] - 0.5 * T_RING)] = 0.1
    with pytest.raises(MeasureError, match="ring cycles"):
        leads(t, slipped, minus, clocks, CYCLES)
    with pytest.raises(MeasureError, match="half a ring period"):
        leads(t, plus, minus, clocks + 0.6 * T_RING, CYCLES)
    garbled = plus.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        leads(t, garbled, minus, clocks, CYCLES)
    with pytest.raises(MeasureError):
        leads(t, plus[:-1], minus, clocks, CYCLES)
    with pytest.raises(MeasureError):
        leads(t, plus, minus, clocks[::-1], CYCLES)
    with pytest.raises(MeasureError):
        leads(t, plus, minus, clocks[:1], CYCLES)
    with pytest.raises(MeasureError):
        leads(t, plus, minus, ["a", "b"], CYCLES)
    with pytest.raises(MeasureError):
        leads(t, np.zeros_like(t), minus * 0, clocks, CYCLES)


# residual of the skip reads

@pytest.mark.parametrize("residual_ps", [0.3, -0.6])
def test_residual_known_answer(residual_ps):
    injected = pattern()
    lead = designed(injected, residual_ps * 1e-12)
    t, plus, minus, clocks = ring(lead)
    residual, _, _ = read_residuals(t, plus, minus, clocks, CYCLES, injected)
    assert residual * 1e12 == pytest.approx(np.full(3, residual_ps), abs=2e-3)


def test_residual_ignores_trend_and_alternation():
    injected = pattern()
    lead = designed(injected, 0.3e-12, trend=0.05e-12, alternation=0.1e-12)
    assert skip_residuals(lead, injected) * 1e12 == pytest.approx(np.full(3, 0.3), abs=1e-9)
    # read against the neighbouring edges, the alternation would have doubled it
    skip = reads(injected)[0]
    assert (lead[skip] - lead[skip - 1]) * 1e12 == pytest.approx(np.full(3, 0.3 + 0.05 + 0.2 * (-1) ** skip[0]))


def test_residual_garbled():
    injected = pattern()
    lead = designed(injected, 0.3e-12)
    with pytest.raises(MeasureError, match="no edge is skipped"):
        reads([True] * 8)
    with pytest.raises(MeasureError, match="lacks its reads"):
        reads(injected[:-1])
    with pytest.raises(MeasureError, match="lacks its reads"):
        reads([True, False] + [True] * 6)
    with pytest.raises(MeasureError, match="another skip"):
        reads([True] * 4 + [False, True, False] + [True] * 4)
    with pytest.raises(MeasureError):
        reads([1, 2, 0, 1])
    with pytest.raises(MeasureError, match="holds"):
        skip_residuals(lead[:-1], injected)
    broken = lead.copy()
    broken[reads(injected)[2][1]] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        skip_residuals(broken, injected)


@pytest.mark.parametrize("where", [0, -1])
def test_slope_and_offset_worst_in_either_order(where):
    injected = pattern()
    lead = designed(injected, 0.3e-12)
    skip = reads(injected)[0]
    amplitude = np.full(len(injected), 0.2)
    amplitude[skip[where]] = 0.22
    t, plus, minus, clocks = ring(lead, amplitude)
    residual, shift, slope = read_residuals(t, plus, minus, clocks, CYCLES, injected, level=0.05)
    assert residual * 1e12 == pytest.approx(np.full(3, 0.3), abs=2e-3)
    assert slope == pytest.approx(0.1, abs=2e-3)
    # the larger swing reaches 50 mV sooner after its rise, which moves the skip read's lead
    expected = (np.arcsin(0.05 / 0.2) - np.arcsin(0.05 / 0.22)) / (2 * np.pi) * T_RING
    assert shift == pytest.approx(expected, rel=0.02)


# held drift and spread

@pytest.mark.parametrize("order", [1, -1])
def test_held_drift_known_answer(order):
    drifts = np.array([-1.0, 0.0, 1.0])[::order] * 1e-12
    residuals = 0.4e-12 + 1.1 * drifts
    held, gain = held_drift(drifts, residuals)
    assert held == pytest.approx(-0.4e-12 / 1.1, rel=1e-9)
    assert gain == pytest.approx(1.1, rel=1e-9)
    # a skip read that lags holds a fast ring
    assert held_drift(drifts, 1.1 * drifts - 0.4e-12)[0] == pytest.approx(0.4e-12 / 1.1, rel=1e-9)


def test_held_drift_garbled():
    with pytest.raises(MeasureError, match="two drifts"):
        held_drift([0.0, 0.0], [1e-13, 2e-13])
    with pytest.raises(MeasureError, match="does not gain"):
        held_drift([-1e-12, 1e-12], [1e-12, -1e-12])
    with pytest.raises(MeasureError):
        held_drift([-1e-12, 1e-12], [1e-13])
    with pytest.raises(MeasureError):
        held_drift([-1e-12, 1e-12], [1e-13, np.nan])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer(order):
    residuals = np.array([0.1, 0.4, -0.2, 0.3])[::order] * 1e-12
    assert spread(residuals, 1.0) == pytest.approx(3 * np.std(residuals, ddof=1))
    assert spread(residuals, 2.0) == pytest.approx(1.5 * np.std(residuals, ddof=1))
    assert spread(residuals, 1.0) * 1e12 == pytest.approx(3 * 0.264575, rel=1e-5)


def test_spread_garbled():
    with pytest.raises(MeasureError):
        spread([1e-13], 1.0)
    with pytest.raises(MeasureError):
        spread([1e-13, np.nan], 1.0)
    with pytest.raises(MeasureError):
        spread([1e-13, 2e-13], 0.0)


def test_plan_sections():
    injected, drifts, section = plan([(0.0, 3, 1), (2e-12, 2, 2)], free=2)
    assert injected == [False] * 2 + [True] * 3 + [False, True, True, True] + [True] * 2 + [False, True, True, True] * 2
    assert len(drifts) == len(injected) - 1
    # drifts[k] is the period that ends at edge k + 1
    assert drifts[:8] == [0.0] * 8 and drifts[8:] == [2e-12] * (len(injected) - 9)
    assert section.tolist() == [-1] * 2 + [0] * 7 + [1] * 10


# free period

def test_mean_period_known_answer():
    edges = 1e-9 + 156e-12 * np.arange(40) + 0.3e-12 * np.arange(40) ** 2 / 40
    # the window holds edges 10 to 25, so first to last is 15 periods
    expected = (edges[25] - edges[10]) / 15
    assert mean_period(edges, edges[10] - 1e-12, edges[25] + 1e-12) == pytest.approx(expected, rel=1e-12)
    assert mean_period(edges, edges[10], edges[26]) == pytest.approx(expected, rel=1e-12)
    assert mean_period(1e-9 + 150e-12 * np.arange(20), 1e-9, 4e-9) == pytest.approx(150e-12, rel=1e-12)


def test_mean_period_garbled():
    edges = 1e-9 + 156e-12 * np.arange(10)
    with pytest.raises(MeasureError, match="need 2"):
        mean_period(edges, 1.01e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        mean_period(edges[::-1], 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        mean_period(np.append(edges, np.nan), 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        mean_period(edges, "start", 3e-9)
