from pathlib import Path

import numpy as np
import pytest

from model.genadler import (GenAdler, GenAdlerError, Ppv, Pulse, gen_adler, impulse_case, load_ppv, load_pulse,
                            sinusoid_case, worst_side, write_ppv, write_pulse)
from model.tables import TableError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 156.25e-12
PS_PER_FC = 1e3


def sinusoid_pulse(amplitude, cycles=2, points=400):
    """b cos(2 pi t / T) into P1 over whole ring periods."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return Pulse(time, {"P1": amplitude * np.cos(2 * np.pi * time / PERIOD)})


# sinusoidal PPV against sinusoidal injection

def test_sinusoid_case_values():
    assert sinusoid_case(2.0, 3.0, 0.25) == pytest.approx(3.0)
    assert sinusoid_case(2.0, 3.0, 0.75) == pytest.approx(-3.0)
    assert sinusoid_case(2.0, 3.0, 0.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("cycles", [1, 3])
def test_sinusoid_gives_half_the_product_times_the_sine(cycles):
    ppv = load_ppv(CASES / "genadler_ppv_sine.txt")
    current = 50e-6
    curve = gen_adler(ppv, sinusoid_pulse(current, cycles))
    rate = curve.rate(cycles * PERIOD)
    # 0.4 ps/fC is 400 s/C, so g peaks at 400 * 50 uA / 2 = 0.01
    assert rate == pytest.approx(sinusoid_case(0.4 * PS_PER_FC, current, ppv.phase), abs=2e-5)
    assert rate[16] == pytest.approx(0.01, rel=2e-3)
    assert rate[48] == pytest.approx(-0.01, rel=2e-3)


def test_sinusoid_sign_of_the_current():
    ppv = load_ppv(CASES / "genadler_ppv_sine.txt")
    rate = gen_adler(ppv, sinusoid_pulse(-50e-6)).rate(2 * PERIOD)
    assert rate[16] == pytest.approx(-0.01, rel=2e-3)


# impulse

def test_impulse_samples_the_ppv_at_the_injection_phase():
    ppv = load_ppv(CASES / "genadler_ppv_ring.txt")
    pulse = load_pulse(CASES / "genadler_pulse_impulse.txt")
    assert pulse.charge("P2") == pytest.approx(-1e-15, rel=1e-9)
    phases = np.array([0.0, 0.15, 0.27 - 20 / 156.25, 0.5, 0.9])
    correction = gen_adler(ppv, pulse, phases).correction

    # The charge lands 20 ps after the instant of the injection phase, so the PPV is read 0.128 later.
    expected = impulse_case(ppv, "P2", -1e-15, phases + 20 / 156.25)
    assert correction == pytest.approx(expected, abs=0.015e-12)

    # at the P2 bump (-0.3 ps/fC at 0.27) one fC taken out delays the ring by 0.3 ps
    assert correction[2] == pytest.approx(0.3e-12, rel=0.02)


def test_impulse_case_values():
    ppv = load_ppv(CASES / "genadler_ppv_ring.txt")
    assert impulse_case(ppv, "P1", 2e-15, 0.1) == pytest.approx(1e-12, rel=0.01)
    assert impulse_case(ppv, "P3", 1e-15, 0.43 + 1.0) == pytest.approx(0.45e-12, rel=0.01)


def test_impulse_on_two_nodes_adds():
    ppv = load_ppv(CASES / "genadler_ppv_ring.txt")
    time = np.arange(-4, 4.01, 0.5) * 1e-12
    shape = np.maximum(0, 1 - np.abs(time) / 4e-12) * 250e-6
    both = gen_adler(ppv, Pulse(time, {"P1": shape, "P3": -shape})).correction
    one = gen_adler(ppv, Pulse(time, {"P1": shape})).correction
    other = gen_adler(ppv, Pulse(time, {"P3": -shape})).correction
    assert both == pytest.approx(one + other, abs=1e-18)
    assert other == pytest.approx(-1e-15 * ppv.isf("P3"), abs=0.02e-12)


# lock range

def test_lock_range_each_side():
    curve = GenAdler(np.arange(4) / 4, np.array([3e-12, 0.0, -5e-12, 1e-12]), PERIOD)
    fast, slow = curve.lock_range(16)
    assert fast == pytest.approx(3e-12 / 2.5e-9)
    assert slow == pytest.approx(5e-12 / 2.5e-9)


@pytest.mark.parametrize("fast, slow", [(0.021, 0.025), (0.025, 0.021)])
def test_worst_side_in_both_orders(fast, slow):
    assert worst_side(fast, slow) == 0.021


def test_lock_range_of_a_one_sided_curve():
    curve = GenAdler(np.arange(4) / 4, np.array([3e-12, 1e-12, 2e-12, 1e-12]), PERIOD)
    assert curve.lock_range(16) == (pytest.approx(3e-12 / 2.5e-9), 0.0)


# tables

def test_tables_round_trip(tmp_path):
    ppv = load_ppv(CASES / "genadler_ppv_ring.txt")
    pulse = load_pulse(CASES / "genadler_pulse_impulse.txt")
    write_ppv(tmp_path / "ppv.txt", ppv)
    write_pulse(tmp_path / "pulse.txt", pulse)
    again = load_ppv(tmp_path / "ppv.txt")
    assert again.period == pytest.approx(PERIOD)
    assert again.isf("P2") == pytest.approx(ppv.isf("P2"), rel=1e-5)
    assert load_pulse(tmp_path / "pulse.txt").charge("P2") == pytest.approx(-1e-15, rel=1e-5)


# garbled inputs

@pytest.mark.parametrize("name", ["nan", "gap", "unsorted", "offset", "period"])
def test_garbled_ppv_table(name):
    with pytest.raises(TableError):
        load_ppv(CASES / f"genadler_ppv_{name}.txt")


@pytest.mark.parametrize("name", ["nan", "empty", "backwards"])
def test_garbled_pulse_table(name):
    with pytest.raises(TableError):
        load_pulse(CASES / f"genadler_pulse_{name}.txt")


def test_missing_table():
    with pytest.raises(TableError, match="missing"):
        load_ppv(CASES / "genadler_ppv_none.txt")


def test_garbled_ppv():
    grid = np.arange(8) / 8
    good = np.ones(8)
    with pytest.raises(GenAdlerError, match="NaN"):
        Ppv(grid, {"P1": np.where(grid > 0.5, np.nan, 1.0)}, PERIOD)
    with pytest.raises(GenAdlerError, match="values, phase has"):
        Ppv(grid, {"P1": np.ones(7)}, PERIOD)
    with pytest.raises(GenAdlerError, match="uniform"):
        Ppv(grid ** 1.1, {"P1": good}, PERIOD)
    with pytest.raises(GenAdlerError, match="rise strictly"):
        Ppv(grid[::-1], {"P1": good}, PERIOD)
    with pytest.raises(GenAdlerError, match="uniform"):
        Ppv(np.arange(8) / 7, {"P1": good}, PERIOD)
    with pytest.raises(GenAdlerError, match="period"):
        Ppv(grid, {"P1": good}, -PERIOD)
    with pytest.raises(GenAdlerError, match="at least one node"):
        Ppv(grid, {}, PERIOD)
    with pytest.raises(GenAdlerError, match="no node P4"):
        Ppv(grid, {"P1": good}, PERIOD).isf("P4")


def test_garbled_pulse():
    time = np.arange(5) * 1e-12
    with pytest.raises(GenAdlerError, match="NaN"):
        Pulse(time, {"P1": np.array([0, 1, np.nan, 1, 0])})
    with pytest.raises(GenAdlerError, match="at least 2"):
        Pulse(np.array([]), {"P1": np.array([])})
    with pytest.raises(GenAdlerError, match="rise strictly"):
        Pulse(time[::-1], {"P1": np.ones(5)})
    with pytest.raises(GenAdlerError, match="values, time has"):
        Pulse(time, {"P1": np.ones(4)})
    with pytest.raises(GenAdlerError, match="at least one node"):
        Pulse(time, {})


def test_pulse_on_a_node_without_ppv():
    ppv = load_ppv(CASES / "genadler_ppv_sine.txt")
    with pytest.raises(GenAdlerError, match="P4"):
        gen_adler(ppv, Pulse(np.arange(5) * 1e-12, {"P4": np.ones(5)}))
