from pathlib import Path

import numpy as np
import pytest

from model.genadler import Ppv
from msc import jitter
from msc.jitter import JitterError, Stage

CASES = Path(__file__).parent / "cases"


# spectra and currents from ngspice

def test_spectrum_is_density_squared():
    frequency, psd = jitter.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e4)
    assert psd[0] == pytest.approx(4e-22 + 2e-15 / 1e4, rel=1e-8)
    assert psd[-1] == pytest.approx(4e-22 + 2e-15 / 1e9, rel=1e-8)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_unsorted.txt", "noise_three_columns.txt",
                                  "noise_short.txt", "noise_missing.txt"])
def test_garbled_spectrum_raises(name):
    with pytest.raises(JitterError):
        jitter.read_spectrum(CASES / name)


def test_negative_density_raises(tmp_path):
    path = tmp_path / "negative.txt"
    path.write_text("".join(f"{f:.4e} {d:.4e}\n" for f, d in [(1e4, 1e-11), (1e5, -1e-11), (1e6, 1e-11), (1e7, 1e-11)]))
    with pytest.raises(JitterError):
        jitter.read_spectrum(path)


def test_hold_currents_read_with_sign():
    currents = jitter.read_currents(CASES / "noise_op.log", ["vhold_3", "vhold_7"])
    assert currents == {"vhold_3": pytest.approx(-1.510863222e-3), "vhold_7": pytest.approx(2.3747764101e-3)}
    with pytest.raises(JitterError):
        jitter.read_currents(CASES / "noise_op.log", ["vhold_3", "vhold_9"])


# operating point carried into the noise deck

def test_node_voltages_leave_out_branch_currents():
    text = (CASES / "noise_op_all.log").read_text()
    voltages = jitter.node_voltages(text, "noise_op_all.log")
    assert voltages == {"band0": pytest.approx(0.7), "xmsc.xring.bank1_0": pytest.approx(-0.0125),
                        "xmsc.p1": pytest.approx(0.2103456789), "sense_p1_p2": pytest.approx(-5.132702106e-15)}


@pytest.mark.parametrize("text", [(CASES / "noise_op_garbled.log").read_text(), "xmsc.p1 = 0.21V\n",
                                  (CASES / "noise_op.log").read_text(), ""])
def test_garbled_or_missing_node_voltages_raise(text):
    with pytest.raises(JitterError):
        jitter.node_voltages(text, "deck")


def test_noise_deck_starts_every_free_node_at_the_operating_point():
    lines = ["vhold_0 xmsc.p1 0 0.210000", "vhold_1 xmsc.p2 0 0.400000", ".nodeset v(xmsc.p3)=0.1 v(xmsc.vtop)=0.4",
             "vsupply VDD 0 {vdd}"]
    voltages = {f"node{k}": k / 100 for k in range(20)} | {"xmsc.p1": 0.2, "xmsc.p2": 0.39}
    started = jitter.started_at(lines, voltages)
    assert started[:2] == lines[:2] and started[2] == lines[3]
    sets = " ".join(line[len(".nodeset "):] for line in started[3:])
    assert len(started) == 5 and all(line.startswith(".nodeset ") for line in started[3:])
    assert sets.split() == [f"v(node{k})={k / 100:.10g}" for k in range(20)]


# bias points

def two_stages(first_fall, second_rise):
    t = np.linspace(0, 200e-12, 2001)
    first = 0.7 * np.clip((t - first_fall) / 20e-12 + 0.5, 0, 1)
    second = 0.7 * np.clip((t - second_rise) / 10e-12 + 0.5, 0, 1)
    return {"time": t, "v(a)": 0.7 - first, "v(b)": second}


def test_chain_crossings_in_order_with_slews():
    waves = two_stages(50e-12, 80e-12)
    path = [Stage("a", "a", "fall", "x"), Stage("b", "b", "rise", "x")]
    times, slews = jitter.chain_crossings(waves, path, 0.0)
    assert times == pytest.approx([50e-12, 80e-12], abs=0.2e-12)
    assert slews == pytest.approx([0.7 / 20e-12, 0.7 / 10e-12], rel=0.02)


def test_chain_crossings_refuse_a_swapped_edge():
    waves = two_stages(50e-12, 80e-12)
    with pytest.raises(JitterError):
        jitter.chain_crossings(waves, [Stage("a", "a", "rise", "x"), Stage("b", "b", "rise", "x")], 0.0)


def test_chain_edges_check_the_drive_current_sign():
    frequency = np.logspace(4, 9, 11)
    psd = 4e-22 + 2e-15 / frequency
    stage = Stage("b", "b", "rise", "x")
    times, slews = np.array([50e-12, 80e-12]), np.array([3e10, 7e10])
    edge = jitter.chain_edges([(stage, frequency, psd, 2e-4, 0.0)], times, slews)[0]
    assert edge.window == pytest.approx(30e-12)
    assert edge.white == pytest.approx(4e-22, rel=1e-6) and edge.flicker == pytest.approx(2e-15, rel=1e-6)
    with pytest.raises(JitterError):
        jitter.chain_edges([(stage, frequency, psd, -2e-4, 0.0)], times, slews)


# weighting of the cross spectra

def test_weighted_cross_spectra():
    # i1 = x + y, i2 = x - y with x, y independent of PSD 1 and 2
    matrix = np.array([[[3.0, -1.0], [-1.0, 3.0]]])
    assert jitter.weighted(np.array([1e6]), matrix, np.array([1.0, 1.0]))[0] == pytest.approx(4.0)
    assert jitter.weighted(np.array([1e6]), matrix, np.array([1.0, -1.0]))[0] == pytest.approx(8.0)
    with pytest.raises(JitterError):
        jitter.weighted(np.array([1e6]), np.array([[[1.0, -3.0], [-3.0, 1.0]]]), np.array([1.0, 1.0]))


def test_sense_sums_currents_in_series():
    lines = jitter.sense_lines("P1_P2", ["vhold_0", "vhold_1"])
    assert lines == ["hsense_P1_P2_0 SENSE_P1_P2_0 0 vhold_0 1", "hsense_P1_P2_1 SENSE_P1_P2 SENSE_P1_P2_0 vhold_1 1"]


# ring noise weighted by the PPV, VTOP included

def flat_ppv(values):
    phase = np.arange(8) / 8
    return Ppv(phase, {node: np.full(8, value) for node, value in values.items()}, 156e-12)


def ring_matrix(frequency, cross):
    """White PSD 1e-24 A^2/Hz on P1 to P3 and 4e-24 on VTOP, P1 and VTOP correlated by the given cross term."""
    matrix = np.zeros((frequency.size, 4, 4))
    matrix[:, [0, 1, 2, 3], [0, 1, 2, 3]] = [1e-24, 1e-24, 1e-24, 4e-24]
    matrix[:, 0, 3] = matrix[:, 3, 0] = cross
    return matrix


@pytest.mark.parametrize("vtop, expected", [(-300.0, 1e-24 * (3 * 100.0 ** 2 + 4 * 300.0 ** 2) - 2 * 1.5e-24 * 100 * 300),
                                            (300.0, 1e-24 * (3 * 100.0 ** 2 + 4 * 300.0 ** 2) + 2 * 1.5e-24 * 100 * 300)])
def test_ring_sources_weight_vtop_with_its_cross_term(vtop, expected):
    frequency = np.logspace(4, 9, 11)
    ppv = flat_ppv({"P1": 100.0, "P2": 100.0, "P3": 100.0, "VTOP": vtop})
    matrices = [ring_matrix(frequency, 1.5e-24)] * 2
    white, flicker = jitter.ring_sources(frequency, matrices, ppv, [0.0, 0.5])
    assert white == pytest.approx([expected] * 2, rel=1e-6)
    assert flicker == pytest.approx([0.0, 0.0], abs=1e-30)
    alone, _ = jitter.ring_sources(frequency, matrices, ppv, [0.0, 0.5], ("VTOP",))
    assert alone == pytest.approx([4e-24 * 300.0 ** 2] * 2, rel=1e-6)


def test_ring_sources_refuse_a_ppv_without_vtop():
    frequency = np.logspace(4, 9, 11)
    ppv = flat_ppv({"P1": 100.0, "P2": 100.0, "P3": 100.0})
    with pytest.raises(JitterError, match="VTOP"):
        jitter.ring_sources(frequency, [ring_matrix(frequency, 0.0)], ppv, [0.0])
