import numpy as np
import pytest

from msc import measure

PERIOD = 156e-12
REFERENCE = 16 * PERIOD


def edges_for(delays):
    """Reference edges and ring edges that fall the given delays after them."""
    ref = 1e-9 + REFERENCE * np.arange(len(delays))
    ring = np.sort(np.concatenate([r + d + PERIOD * np.arange(-1, 15) for r, d in zip(ref, delays)]))
    return ref, ring


def test_an_edge_that_moves_before_its_reference_edge_stays_the_same_edge():
    # 5 ps after the reference edge, then 20 ps earlier: 15 ps before it
    ref, ring = edges_for([5e-12] * 4 + [-15e-12, -10e-12, 4e-12])
    found = measure.step_phases(ref, ring, PERIOD)
    assert found == pytest.approx([-20e-12, -15e-12, -1e-12], abs=1e-15)


def test_a_later_edge_reads_positive():
    ref, ring = edges_for([150e-12, 150.5e-12, 149.5e-12, 150e-12, 160e-12])
    assert measure.step_phases(ref, ring, PERIOD) == pytest.approx([10e-12], abs=1e-15)


def test_too_few_edges_or_a_bad_period_fail():
    ref, ring = edges_for([5e-12] * 4)
    with pytest.raises(measure.MeasureError):
        measure.step_phases(ref, ring, PERIOD)
    ref, ring = edges_for([5e-12] * 6)
    with pytest.raises(measure.MeasureError):
        measure.step_phases(ref, ring, 0.0)
