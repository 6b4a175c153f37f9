import numpy as np
import pytest

from msc import measure

N = 16
RING = 156e-12
REFERENCE = N * RING


def ring_edges(injected, stretch):
    """Ring edges that run RING + stretch after a pulsed edge and RING after a skipped or free one."""
    ref = 1e-9 + REFERENCE * np.arange(len(injected))
    edges = []
    for k in range(len(injected) - 1):
        period = RING + (stretch if injected[k] else 0.0)
        edges += list(ref[k] + 20e-12 + period * np.arange(N))
    return ref, np.array(edges)


PLAN = [0, 1, 1, 1, 0, 1, 1, 0, 1, 1, 1]


def test_slower_pulsed_periods_give_a_positive_residual():
    ref, edges = ring_edges(PLAN, 20e-15)
    assert measure.skip_residual(ref, edges, PLAN, N, 10e-12) == pytest.approx(N * 20e-15, rel=1e-6)


def test_faster_pulsed_periods_give_a_negative_residual():
    ref, edges = ring_edges(PLAN, -35e-15)
    assert measure.skip_residual(ref, edges, PLAN, N, 10e-12) == pytest.approx(-N * 35e-15, rel=1e-6)


def test_periods_after_a_free_edge_are_left_out():
    # the first edge is free and its period runs 1 ps slow, which must not count as a skipped one
    ref, edges = ring_edges(PLAN, 20e-15)
    first = edges < ref[1]
    edges[first] = ref[0] + 20e-12 + (RING + 1e-12) * np.arange(first.sum())
    assert measure.skip_residual(ref, edges, PLAN, N, 10e-12) == pytest.approx(N * 20e-15, rel=1e-6)


def test_a_run_without_a_skip_fails():
    plan = [1] * len(PLAN)
    ref, edges = ring_edges(plan, 20e-15)
    with pytest.raises(measure.MeasureError):
        measure.skip_residual(ref, edges, plan, N, 10e-12)


def test_garbled_input_fails():
    ref, edges = ring_edges(PLAN, 20e-15)
    with pytest.raises(measure.MeasureError):
        measure.skip_residual(ref, edges, PLAN[:-1], N, 10e-12)
    edges[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.skip_residual(ref, edges, PLAN, N, 10e-12)
