"""Starts of a deck: other starts after a failed operating point, and starts from the operating point."""

import threading

import numpy as np
import pytest

from msc import injected, measure, sim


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


# mean over whole cycles

def sine(offset=0.3, amplitude=0.1, period=1e-9, stop=3e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    ripple = amplitude * np.sin(2 * np.pi * time / period)
    return time, offset + ripple, measure.crossings(time, ripple, 0.0, "fall")


def test_cycle_mean_of_a_sine_is_its_offset():
    time, value, edges = sine()
    assert edges == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-15)
    assert sim.cycle_mean(time, value, edges, (0.2e-9, 2.9e-9)) == pytest.approx(0.3, abs=1e-6)


def test_cycle_mean_leaves_out_the_part_cycles():
    # over the whole window the ripple takes 2.95 mV off, over its whole cycles nothing
    time, value, edges = sine()
    window = (time >= 0.2e-9) & (time <= 2.9e-9)
    plain = np.trapezoid(value[window], time[window]) / 2.7e-9
    assert plain == pytest.approx(0.29705, abs=2e-5)
    assert abs(sim.cycle_mean(time, value, edges, (0.2e-9, 2.9e-9)) - 0.3) < 1e-6


def test_cycle_mean_of_a_ramp_between_its_edges():
    time = np.linspace(0.0, 4.0, 401)
    assert sim.cycle_mean(time, 2 * time, [1.0, 3.0], (0.5, 3.5)) == pytest.approx(4.0, rel=1e-9)
    assert sim.cycle_mean(time, 2 * time, [1.0, 2.0, 3.0], (0.5, 2.5)) == pytest.approx(3.0, rel=1e-9)


def test_cycle_mean_needs_two_edges_in_order_inside_the_waveform():
    time, value, edges = sine()
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time, value, edges, (0.2e-9, 0.9e-9))
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time, value, [2.5e-9, 1.5e-9], (0.2e-9, 2.9e-9))
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time, value, [1.5e-9, 3.5e-9], (0.2e-9, 4e-9))


def test_cycle_mean_of_a_garbled_waveform_fails():
    time, value, edges = sine()
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time, broken, edges, (0.2e-9, 2.9e-9))
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time[:-1], value, edges, (0.2e-9, 2.9e-9))
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time[::-1], value, edges, (0.2e-9, 2.9e-9))
    with pytest.raises(sim.BenchError):
        sim.cycle_mean(time, ["high"] * time.size, edges, (0.2e-9, 2.9e-9))


# A rail that ripples about 0.4 V at 1 GHz, through 1 ohm, over a 1k/3k divider: with whole cycles the
# held rail is its true mean, and mid three quarters of it.
RIPPLE = ["vsine src 0 sin(0.4 0.1 1e9)", "vcentre centre 0 0.4", "rsource src rail 1", "rtop rail mid 1k",
          "rbottom mid 0 3k"]
RAIL_MEAN = 0.4 * 4000 / 4001


def test_running_start_over_whole_cycles(tmp_path):
    line, _ = sim.running_start(divider_run(tmp_path), "ripple", RIPPLE, ["mid", "rail"], "rail", (0.25e-9, 2.9e-9),
                                cycle=("src", "centre"))
    values = dict(term[2:].split(")=") for term in line.split()[1:])
    assert float(values["rail"]) == pytest.approx(RAIL_MEAN, abs=2e-5)
    assert float(values["mid"]) == pytest.approx(0.75 * RAIL_MEAN, abs=2e-5)


def test_running_start_over_the_window_carries_the_part_cycle(tmp_path):
    line, _ = sim.running_start(divider_run(tmp_path), "ripple_plain", RIPPLE, ["mid"], "rail", (0.25e-9, 2.9e-9))
    assert float(line.split("=")[1]) == pytest.approx(0.75 * 0.39514 * 4000 / 4001, abs=2e-5)


def test_running_start_without_two_cycles_fails(tmp_path):
    with pytest.raises(sim.BenchError):
        sim.running_start(divider_run(tmp_path), "ripple_short", RIPPLE, ["mid"], "rail", (0.25e-9, 1.2e-9),
                          cycle=("src", "centre"))


# the injected decks' start

def test_injected_deck_starts_vtop_from_a_quiet_short_run(tmp_path, monkeypatch):
    calls = {}

    def fake_mean(run, name, body, rail, window, probes=(), cycle=None):
        calls["short"] = (name, body, rail, window, cycle)
        return 0.418, {}

    def fake_simulate(run, name, lines, stop, probes):
        calls["deck"] = lines
        return {}

    monkeypatch.setattr(injected, "running_mean", fake_mean)
    monkeypatch.setattr(injected, "simulate", fake_simulate)
    ports = injected.Ports(["VDD", "VSS", "REF_IN", "CLK_REF", "INJ_EN", "BAND0", "BAND1", "BAND2", "BAND3"])
    plan = injected.Plan(edges=[0.5e-9, 3e-9], injected=[True, True], skew=[128, 128], band=5, code=200)
    injected.simulate_plan(divider_run(tmp_path), ports, "deck", plan)
    name, quiet, rail, window, cycle = calls["short"]
    assert name == "deck_start" and rail == "xinj.VTOP" and cycle == ("xinj.P1", "xinj.P3")
    assert window[1] <= 1e-9
    deck = calls["deck"]
    assert deck[-1] == ".ic v(xinj.VTOP)=0.418000"
    pulsed = [line for line in deck if line.startswith("vinj ")]
    held_low = [line for line in quiet if line.startswith("vinj ")]
    assert "{vdd}" in pulsed[0] and held_low == ["vinj inj_SOURCE 0 pwl(0 {0})"]
    assert [line for line in deck[:-1] if not line.startswith("vinj ")] == [line for line in quiet if not line.startswith("vinj ")]


def checked_log(tmp_path, text):
    log = tmp_path / "deck.log"
    log.write_text(text)
    return sim.checked(tmp_path / "deck.sp", log, tmp_path / "deck.raw", 0, 1e-9)


def test_a_failed_first_time_point_is_a_failed_start(tmp_path):
    with pytest.raises(sim.StartError):
        checked_log(tmp_path, 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ref_in"\n')


def test_a_later_small_step_is_no_start_failure(tmp_path):
    with pytest.raises(sim.BenchError) as failure:
        checked_log(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 3.2e-09, timestep = 1e-24\n")
    assert not isinstance(failure.value, sim.StartError)
