import numpy as np
import pytest

from msc.measure import MeasureError, turn_code

CODES = np.arange(0, 256, 8)


def test_clean_step_turns_midway():
    early = (CODES > 100).astype(int)
    assert turn_code(CODES, early) == pytest.approx(100.0)


def test_one_stray_decision_is_outvoted():
    early = (CODES > 150).astype(int)
    early[3] = 1
    assert turn_code(CODES, early) == pytest.approx(148.0)


def test_turn_follows_the_step_not_its_mirror():
    low = turn_code(CODES, (CODES > 40).astype(int))
    high = turn_code(CODES, (CODES > 200).astype(int))
    assert low == pytest.approx(44.0)
    assert high == pytest.approx(204.0)


def test_reversed_step_fails():
    with pytest.raises(MeasureError):
        turn_code(CODES, (CODES < 100).astype(int))


def test_no_turn_fails():
    with pytest.raises(MeasureError):
        turn_code(CODES, np.ones(CODES.size, dtype=int))


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        turn_code(CODES, np.full(CODES.size, 0.5))
    with pytest.raises(MeasureError):
        turn_code(CODES[:-1], (CODES > 100).astype(int))
    with pytest.raises(MeasureError):
        turn_code(CODES[::-1], (CODES > 100).astype(int))
    with pytest.raises(MeasureError):
        turn_code([], [])


def test_bank_edge_for_all_late_and_all_early():
    from msc.measure import turn_or_bank_edge
    assert turn_or_bank_edge(CODES, np.zeros(CODES.size, dtype=int)) == (pytest.approx(248.5), 1)
    assert turn_or_bank_edge(CODES, np.ones(CODES.size, dtype=int)) == (pytest.approx(-0.5), -1)


def test_bank_edge_passes_a_turn_through():
    from msc.measure import turn_or_bank_edge
    assert turn_or_bank_edge(CODES, (CODES > 100).astype(int)) == (pytest.approx(100.0), 0)


def test_bank_edge_refuses_garbled_decisions():
    from msc.measure import turn_or_bank_edge
    with pytest.raises(MeasureError):
        turn_or_bank_edge(CODES, np.full(CODES.size, 2))
    with pytest.raises(MeasureError):
        turn_or_bank_edge(CODES, np.zeros(CODES.size - 1, dtype=int))
    with pytest.raises(MeasureError):
        turn_or_bank_edge(CODES, (CODES < 100).astype(int))


def test_bank_edge_bound_on_the_last_offset():
    from msc.measure import turn_or_bank_edge
    offsets = [-3e-12, 0.0, 3e-12]
    assert turn_or_bank_edge(offsets, [0, 0, 0], beyond=0.0) == (pytest.approx(3e-12), 1)
    assert turn_or_bank_edge(offsets, [1, 1, 1], beyond=0.0) == (pytest.approx(-3e-12), -1)
    with pytest.raises(MeasureError):
        turn_or_bank_edge(offsets, [0, 0, 0], beyond=-1.0)
