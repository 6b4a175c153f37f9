"""Starts of a deck: other starts after a failed operating point, and starts from the operating point."""

import threading

import pytest

from msc import sim


def test_ring_start_reduced_to_p1_then_none():
    body = ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0 v(xinj.P2)={vdd/2} v(xinj.P3)={vdd/2}", "rx a b 1k"]
    reduced, bare = sim.other_starts(body)
    assert reduced == ["vsupply VDD 0 {vdd}", ".ic v(xinj.P1)=0", "rx a b 1k"]
    assert bare == ["vsupply VDD 0 {vdd}", "rx a b 1k"]


def test_other_start_lines_go_in_the_reduced_start():
    body = [".ic v(xmsc.P1)=0 v(xmsc.VTOP)={0.6*vdd}", ".ic v(xmsc.xlatch.q)=0 v(EARLY)=0"]
    reduced, no_latch, no_vtop, bare = sim.other_starts(body)
    assert reduced == [".ic v(xmsc.P1)=0", ""]
    assert no_latch == [body[0], ""]
    assert no_vtop == [".ic v(xmsc.P1)=0", body[1]]
    assert bare == []


def test_a_deck_without_a_start_has_no_other():
    assert sim.other_starts(["vsupply VDD 0 {vdd}"]) == []


def test_a_start_of_p1_alone_is_not_repeated():
    body = [".ic v(xmsc.P1)=0"]
    assert sim.other_starts(body) == [[]]


def test_a_failed_start_is_a_bench_error():
    assert issubclass(sim.StartError, sim.BenchError)


def ring_body():
    return ["vsupply VDD 0 {vdd}", ".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2} v(xmsc.VTOP)={0.6*vdd}",
            ".ic v(xmsc.xlatch.q)=0 v(xmsc.xlatch.qb)={vdd} v(EARLY)=0 v(LATE)={vdd}"]


def test_ring_deck_starts_in_order():
    alone, no_latch, no_vtop, neither, bare = sim.other_starts(ring_body())
    assert alone[1:] == [".ic v(xmsc.P1)=0", ""]
    assert no_latch[1:] == [ring_body()[1], ""]
    assert no_vtop[1:] == [".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2}", ring_body()[2]]
    assert neither[1:] == [".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2}", ""]
    assert bare == ["vsupply VDD 0 {vdd}"]


def test_every_other_start_differs_from_the_deck_and_each_other():
    variants = sim.other_starts(ring_body())
    assert ring_body() not in variants
    assert all(variants.count(variant) == 1 for variant in variants)


# starts from the operating point

def divider_run(tmp_path):
    (tmp_path / "header.sp").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return sim.Setup("tt", tmp_path / "header.sp", tmp_path / "cells.spice", tmp_path, 0.7)


DIVIDER = ["vsupply VDD 0 {vdd}", "rtop VDD mid 1k", "rbottom mid low 3k", "rfoot low 0 4k", ".ic v(mid)=0"]


def test_operating_point_of_a_divider(tmp_path):
    values = sim.operating_point(divider_run(tmp_path), "divider_op", DIVIDER, ["mid", "low"])
    assert values["mid"] == pytest.approx(0.7 * 7 / 8, rel=1e-6)
    assert values["low"] == pytest.approx(0.7 * 4 / 8, rel=1e-6)


def test_held_node_sets_the_others(tmp_path):
    values = sim.operating_point(divider_run(tmp_path), "divider_held", DIVIDER, ["mid", "low"], held={"mid": 0.35})
    assert values["mid"] == pytest.approx(0.35, abs=1e-6)
    assert values["low"] == pytest.approx(0.35 * 4 / 7, rel=1e-5)


def test_operating_point_counts_this_threads_cpu(tmp_path):
    before = sim.cpu_spent()
    sim.operating_point(divider_run(tmp_path), "divider_cpu", DIVIDER, ["mid"])
    assert sim.cpu_spent() > before
    other = []
    thread = threading.Thread(target=lambda: other.append(sim.cpu_spent()))
    thread.start()
    thread.join()
    assert other == [0.0]


def test_unknown_node_fails(tmp_path):
    with pytest.raises(sim.BenchError):
        sim.operating_point(divider_run(tmp_path), "divider_unknown", DIVIDER, ["nowhere"])


def test_printed_voltages_are_read_by_node():
    text = "Note: no .plot\nv(xinj.xpulsegen.fg) = 7.332357e-02\n  v(mid) =  6.125e-01\n"
    values = sim.printed_voltages(text, ["xinj.xpulsegen.fg", "MID"])
    assert values == {"xinj.xpulsegen.fg": pytest.approx(0.07332357), "MID": pytest.approx(0.6125)}


def test_missing_garbled_or_infinite_voltage_fails():
    with pytest.raises(sim.BenchError):
        sim.printed_voltages("v(mid) = 0.5\n", ["mid", "low"])
    with pytest.raises(sim.BenchError):
        sim.printed_voltages("v(mid) = half\n", ["mid"])
    with pytest.raises(sim.BenchError):
        sim.printed_voltages("v(mid) = nan\n", ["mid"])


def test_initial_conditions_line():
    line = sim.initial_conditions({"xinj.xpulsegen.fg": 0.0733236, "xinj.vtop": 0.41834})
    assert line == ".ic v(xinj.xpulsegen.fg)=0.073324 v(xinj.vtop)=0.418340"
    with pytest.raises(sim.BenchError):
        sim.initial_conditions({})


# A rail driven by a square wave through a resistor: its operating point sits at the wave's low level,
# its running mean at half the high level less the resistor's drop.
SQUARE = ["vsquare src 0 pulse(0 0.7 0 10p 10p 490p 1n)", "rsource src rail 1k", "rtop rail mid 1k",
          "rbottom mid 0 3k"]
RAIL_SHARE = 4000 / 5000


def test_running_start_takes_the_rails_running_mean(tmp_path):
    line, waves = sim.running_start(divider_run(tmp_path), "square", SQUARE, ["mid"], "rail", (0.0, 2e-9))
    node, value = line.split()[1].split("=")
    assert node == "v(mid)"
    assert float(value) == pytest.approx(0.35 * RAIL_SHARE * 0.75, rel=2e-3)
    assert waves["time"][-1] >= 2e-9


def test_plain_operating_point_of_the_square_rail_is_its_low_level(tmp_path):
    values = sim.operating_point(divider_run(tmp_path), "square_plain", SQUARE, ["mid"])
    assert values["mid"] == pytest.approx(0.0, abs=1e-6)


def test_running_start_needs_a_window_inside_the_run(tmp_path):
    with pytest.raises(sim.BenchError):
        sim.running_start(divider_run(tmp_path), "square_late", SQUARE, ["mid"], "rail", (3e-9, 2e-9))
