import dataclasses
from pathlib import Path

import numpy as np
import pytest

from msc import ppv
from msc.sim import BenchError, Setup

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 156.25e-12
CHARGE = 2e-15
COUNT = 240


def true_ppv(node, phase):
    """s/C, a different shape and sign on each node; VTOP's mostly an advance at every phase."""
    shift = {"P1": 0.0, "P2": 1 / 3, "P3": 2 / 3, "VTOP": 0.1}[node]
    offset = -400.0 if node == "VTOP" else 50.0
    return {"P1": 300.0, "P2": -200.0, "P3": 450.0, "VTOP": 60.0}[node] * np.cos(2 * np.pi * (phase - shift)) + offset


def kicked_ring(kicks=8, drift=0.0, ringing=0.0, nodes=ppv.NODES, count=COUNT):
    """Reference and kicked edges of a ring with kicks as msc.ppv schedules them.

    drift is a delay per second that starts at the first kick, and ringing a disturbance of the first
    edge after each kick, which the settled windows must leave out.
    """
    rises = 0.1e-9 + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    nodes, times = ppv.schedule(rises, kicks, nodes)
    steps, phases, gathered = [], [], 0.0
    for node, time in zip(nodes, times):
        last = rises[rises <= time][-1]
        phase = ((time - last - gathered - drift * (time - times[0])) / PERIOD) % 1.0
        phases.append(phase)
        steps.append(CHARGE * true_ppv(node, phase))
        gathered += steps[-1]

    def delays(edges):
        delay = np.zeros(edges.size)
        for time, step in zip(times, steps):
            after = edges > time
            delay[after] += step
            first = np.nonzero(after)[0][0]
            delay[first] += ringing
        delay[edges > times[0]] += drift * (edges[edges > times[0]] - times[0])
        return delay

    return (rises, falls), (rises + delays(rises), falls + delays(falls)), nodes, times, np.array(phases)


@pytest.mark.parametrize("drift, ringing", [(0.0, 0.0), (1e-4, 0.0), (0.0, 0.3e-12)])
def test_kick_response_recovers_the_ppv(drift, ringing):
    reference, kicked, nodes, times, phases = kicked_ring(drift=drift, ringing=ringing)
    found = ppv.kick_response(reference, kicked, nodes, times, CHARGE)
    expected = np.array([true_ppv(node, phase) for node, phase in zip(nodes, phases)])
    assert (found.phases - phases + 0.5) % 1.0 - 0.5 == pytest.approx(np.zeros(phases.size), abs=1e-9)
    assert found.sensitivity == pytest.approx(expected, abs=1.0)
    assert found.period == pytest.approx(PERIOD)


def test_kick_response_with_an_edge_more_at_the_end():
    reference, kicked, nodes, times, phases = kicked_ring()
    longer = np.append(kicked[0], kicked[0][-1] + PERIOD)
    found = ppv.kick_response(reference, (longer, kicked[1]), nodes, times, CHARGE)
    expected = np.array([true_ppv(node, phase) for node, phase in zip(nodes, phases)])
    assert found.sensitivity == pytest.approx(expected, abs=1.0)


def test_kick_response_far_from_the_reference():
    # a drift that adds up to 0.4 of a period by the end still pairs edge by edge
    reference, kicked, nodes, times, phases = kicked_ring(drift=0.4 * PERIOD / 15e-9)
    assert np.max(np.abs(kicked[0] - reference[0])) > PERIOD / 4
    found = ppv.kick_response(reference, kicked, nodes, times, CHARGE)
    expected = np.array([true_ppv(node, phase) for node, phase in zip(nodes, phases)])
    assert found.sensitivity == pytest.approx(expected, abs=1.0)


def test_kick_response_sign():
    # a charge that delays the ring gives a positive PPV
    reference, kicked, nodes, times, phases = kicked_ring()
    found = ppv.kick_response(reference, kicked, nodes, times, -CHARGE)
    expected = np.array([true_ppv(node, phase) for node, phase in zip(nodes, phases)])
    assert found.sensitivity == pytest.approx(-expected, abs=1.0)


def test_schedule_spreads_phases_on_each_node():
    rises = 0.1e-9 + PERIOD * np.arange(COUNT)
    nodes, times = ppv.schedule(rises, 8)
    assert nodes[:4] == ["P1", "P2", "P3", "P1"]
    phase = ((times - 0.1e-9) / PERIOD) % 1.0
    assert np.sort(phase[0::3]) == pytest.approx(np.arange(8) / 8, abs=1e-9)
    assert np.sort(phase[1::3]) == pytest.approx(np.arange(8) / 8 + 1 / 24, abs=1e-9)
    assert np.all(np.diff(times) > (ppv.SPACING - 1) * PERIOD)


def test_schedule_with_vtop_takes_a_quarter_step():
    rises = 0.1e-9 + PERIOD * np.arange(COUNT)
    nodes, times = ppv.schedule(rises, 8, ("P1", "P2", "P3", "VTOP"))
    assert nodes[:5] == ["P1", "P2", "P3", "VTOP", "P1"]
    phase = ((times - 0.1e-9) / PERIOD) % 1.0
    assert np.sort(phase[3::4]) == pytest.approx(np.arange(8) / 8 + 3 / 32, abs=1e-9)
    assert ppv.schedule(rises, 8)[0] == ppv.schedule(rises, 8, ppv.NODES)[0]
    with pytest.raises(ppv.PpvError, match="ring periods"):
        ppv.schedule(rises[:139], 8, ("P1", "P2", "P3", "VTOP"))


@pytest.mark.parametrize("charge", [CHARGE, -CHARGE])
def test_vtop_kicks_give_its_ppv(charge):
    nodes = ("P1", "P2", "P3", "VTOP")
    reference, kicked, kicked_nodes, times, phases = kicked_ring(kicks=16, nodes=nodes, count=280)
    found = ppv.kick_response(reference, kicked, kicked_nodes, times, charge)
    expected = np.array([true_ppv(node, phase) for node, phase in zip(kicked_nodes, phases)])
    assert found.sensitivity == pytest.approx(np.sign(charge) * expected, abs=1.0)
    grid, values = ppv.on_grid(found, 64)
    assert list(values) == list(nodes)
    if charge > 0:
        assert values["VTOP"] == pytest.approx(true_ppv("VTOP", grid), abs=0.03 * 460)
        assert np.mean(values["VTOP"]) == pytest.approx(-400.0, abs=4.0)


def test_on_grid_is_periodic():
    reference, kicked, nodes, times, phases = kicked_ring(kicks=16)
    grid, values = ppv.on_grid(ppv.kick_response(reference, kicked, nodes, times, CHARGE), 64)
    assert grid == pytest.approx(np.arange(64) / 64)
    for node in ppv.NODES:
        assert values[node] == pytest.approx(true_ppv(node, grid), abs=0.03 * 450)


def test_garbled_kicks():
    reference, kicked, nodes, times, _ = kicked_ring()
    with pytest.raises(ppv.PpvError, match="edges of a kind"):
        ppv.kick_response(reference, (kicked[0][:-2], kicked[1]), nodes, times, CHARGE)
    with pytest.raises(ppv.PpvError, match="before the first kick"):
        ppv.kick_response(reference, (kicked[0][1:], kicked[1][1:]), nodes, times, CHARGE)
    shifted = kicked[0] + np.where(kicked[0] > times[3], PERIOD / 2, 0.0)
    with pytest.raises(ppv.PpvError, match="too far"):
        ppv.kick_response(reference, (shifted, kicked[1]), nodes, times, CHARGE)
    with pytest.raises(ppv.PpvError, match="ring periods"):
        ppv.schedule(reference[0][:60], 8)


# lock range figures

@pytest.mark.parametrize("model", [{16: (2.5, 2.1), 18: (2.3, 2.6)}, {16: (2.1, 2.5), 18: (2.6, 2.3)}])
def test_lock_range_figures_smaller_side(model):
    figures = ppv.lock_range_figures(model, {16: 2.0, 18: 2.5})
    assert figures["lock_range_model_n16_pct"] == 2.1
    assert figures["lock_range_model_n18_pct"] == 2.3
    assert figures["lock_range_model_pct"] == 2.1
    assert figures["lock_range_model_diff_n16_pct"] == pytest.approx(5.0)
    assert figures["lock_range_model_diff_n18_pct"] == pytest.approx(-8.0)
    assert figures["lock_range_model_diff_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("model, smaller", [({16: (2.4, 2.4), 18: (2.2, 2.2)}, 2.2), ({16: (2.2, 2.2), 18: (2.4, 2.4)}, 2.2)])
def test_lock_range_figures_smaller_n(model, smaller):
    assert ppv.lock_range_figures(model)["lock_range_model_pct"] == smaller
    assert "lock_range_model_diff_pct" not in ppv.lock_range_figures(model)


def test_lock_range_figures_without_transient_value():
    with pytest.raises(ppv.PpvError, match="nothing to compare"):
        ppv.lock_range_figures({16: (2.0, 2.0)}, {16: 0.0})


# sensed copy of the netlist

def case_run(tmp_path, netlist):
    return Setup("tt", tmp_path / "header.sp", CASES / netlist, tmp_path, 0.7)


def test_sensed_netlist_puts_a_source_in_each_drain(tmp_path):
    sensed = ppv.sensed_netlist(case_run(tmp_path, "ppv_cells.spice"))
    text = sensed.netlist.read_text()
    assert sensed.netlist == tmp_path / "cells_sensed.spice"
    for node in ppv.NODES:
        assert f"vsense_{node.lower()} {node} sense_{node.lower()} 0" in text
    assert "Nf3 sense_p3 INJ_P VSS VSS nmos_lvt" in text
    assert "Nf1 sense_p1 INJ_N VTOP VTOP pmos_lvt" in text
    assert dataclasses.replace(sensed, netlist=CASES / "ppv_cells.spice") == case_run(tmp_path, "ppv_cells.spice")


def test_sensed_netlist_leaves_other_drains(tmp_path):
    text = ppv.sensed_netlist(case_run(tmp_path, "ppv_cells_return.spice")).netlist.read_text()
    assert "Ncomp VTOP INJ_N VDD VDD pmos_lvt" in text
    assert text.count("vsense_") == 3


def test_sensed_netlist_garbled(tmp_path):
    with pytest.raises(BenchError, match="one on each of"):
        ppv.sensed_netlist(case_run(tmp_path, "ppv_cells_wrong_drain.spice"))
    with pytest.raises(BenchError, match="no msc_inject"):
        ppv.sensed_netlist(case_run(tmp_path, "genadler_ppv_sine.txt"))


# pulse current

def test_excess_current_removes_the_load_of_the_free_ring():
    t = np.arange(0, 2e-9, 0.1e-12)
    start = 1.2e-9
    load = 40e-6 * np.sin(2 * np.pi * t / PERIOD)
    pulse = 500e-6 * np.exp(-0.5 * ((t - start - 20e-12) / 5e-12) ** 2)
    # the device draws the current out of the node, so the pulse goes into the node with a minus sign
    grid, current = ppv.excess_current(t, load + pulse, start, start + 60e-12, PERIOD)
    assert grid[0] == pytest.approx(-ppv.PULSE_LEAD)
    assert current == pytest.approx(-np.interp(start + grid, t, pulse), abs=1e-8)
    assert np.trapezoid(current, grid) == pytest.approx(-500e-6 * 5e-12 * np.sqrt(2 * np.pi), rel=1e-3)


@pytest.mark.parametrize("offset", [0.3, 0.98])
def test_ring_phase(offset):
    rises = 0.1e-9 + PERIOD * np.arange(20)
    phase, period = ppv.ring_phase(rises, rises[10] + offset * PERIOD)
    assert phase == pytest.approx(offset, abs=1e-6)
    assert period == pytest.approx(PERIOD)
    with pytest.raises(ppv.PpvError, match="ring periods before"):
        ppv.ring_phase(rises, rises[2] + 0.5 * PERIOD)
