import json
import math

import numpy as np
import pytest

from msc import plate_drift
from msc.plate_drift import (SWITCH, VERSIONS, against_steady, deviations, drift_deck, drift_figures, drift_windows,
                             holds_added, jobs, settle_time, shorts_removed, vtop_started)
from msc.sim import ROOT, BenchError, Setup, common

FINAL = 120e-12


def ring(drift, constant, step=1e-12, stop=plate_drift.STOP):
    """Three stage waveforms whose period after the switch is FINAL * (1 + drift * exp(-t / constant))."""
    time = np.arange(0, stop + step, step)
    since = np.clip(time - SWITCH, 0, None)
    period = FINAL * (1 + drift * np.exp(-since / constant))
    phase = np.concatenate([[0], np.cumsum(np.diff(time) * (1 / period[1:] + 1 / period[:-1]) / 2)])
    stages = [np.sin(2 * np.pi * phase - k * 2 * np.pi / 3) for k in range(3)]
    return time, [(stages[0], stages[2]), (stages[1], stages[0]), (stages[2], stages[1])]


def expected_settle(drift, constant):
    return constant * math.log(abs(drift) / plate_drift.SHARE)


# windows and settling on a known drift

def test_windows_centre_on_whole_nanoseconds():
    after, windows = drift_windows()
    assert after[0] == pytest.approx(1e-9) and after[-1] == pytest.approx(20e-9)
    assert windows[0] == pytest.approx((SWITCH + 0.5e-9, SWITCH + 1.5e-9))
    assert windows[-1][1] <= plate_drift.STOP + 1e-15


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_exponential_drift_settles_when_expected(drift):
    time, pairs = ring(drift, 2.5e-9)
    figures = drift_figures(time, pairs)
    assert figures["periods"][-1] == pytest.approx(FINAL, rel=2e-5)
    assert figures["settle"] == pytest.approx(expected_settle(drift, 2.5e-9), abs=0.4e-9)
    # a faster drift settles in proportion sooner
    faster = drift_figures(*ring(drift, 1.25e-9))["settle"]
    assert faster == pytest.approx(expected_settle(drift, 1.25e-9), abs=0.4e-9)

    one = figures["deviation"][0]
    assert np.sign(one) == np.sign(drift)
    assert one == pytest.approx(drift * math.exp(-1 / 2.5), rel=0.05)


def test_no_drift_settles_at_the_first_window():
    figures = drift_figures(*ring(0.0, 1e-9))
    assert figures["settle"] == pytest.approx(1e-9)
    assert np.all(np.abs(figures["deviation"]) < 1e-5)


def test_a_drift_still_outside_at_the_end_never_settles():
    after = np.arange(1, 11) * 1e-9
    assert math.isinf(settle_time(after, [0.01] * 8 + [0.001, 0.0]))
    assert settle_time(after, [0.01, 0.0001] + [0.0] * 8) == pytest.approx(1e-9 + 0.0095 / 0.0099 * 1e-9)


def test_steady_drift_is_taken_out():
    after = np.arange(1, 21) * 1e-9
    common = 1 + 0.004 * np.exp(-after / 8e-9)
    own = 1 + 0.02 * np.exp(-after / 1e-9)
    relative = against_steady(FINAL * common * own, FINAL * common)
    assert settle_time(after, relative) == pytest.approx(1e-9 * math.log(0.02 / 5e-4), abs=0.4e-9)
    assert settle_time(after, deviations(FINAL * common * own)) > 10e-9


# garbled input

def test_missing_or_garbled_input_raises():
    time, pairs = ring(0.01, 1e-9)
    with pytest.raises(BenchError):
        drift_figures(time[: len(time) // 10], [(first[: len(time) // 10], second[: len(time) // 10])
                                                for first, second in pairs])
    with pytest.raises(BenchError):
        drift_figures(time, [(first, first) for first, _ in pairs])
    with pytest.raises(BenchError):
        drift_figures(time, [(first[:-1], second) for first, second in pairs])
    after = np.arange(1, 6) * 1e-9
    for bad in ([0.0] * 4, [0.0, np.nan, 0.0, 0.0, 0.0], "abcde"):
        with pytest.raises(BenchError):
            settle_time(after, bad)
    with pytest.raises(BenchError):
        settle_time(after[::-1], [0.0] * 5)
    for bad in ([1e-10, 0.0, 1e-10], [1e-10], [1e-10, np.nan, 1e-10]):
        with pytest.raises(BenchError):
            deviations(bad)
    with pytest.raises(BenchError):
        against_steady([1e-10] * 4, [1e-10] * 5)


# holds on a copy

def switches(stage, shorted=False):
    return "".join(f"Cb{stage}_{bit} P{stage} bank{stage}_{bit} {{13.7f*cap_scale}}\n"
                   f"Nsw{stage}_{bit} bank{stage}_{bit} BAND{bit} VSS VSS nmos_lvt l=20n nfin={16 << bit} $ switch\n"
                   + (f"Nsh{stage}_{bit} P{stage} BAND{bit} bank{stage}_{bit} VDD pmos_lvt l=20n nfin={1 << bit} $ short\n"
                      if shorted else "")
                   for bit in range(4))


def test_twelve_holds_follow_their_switches():
    text = "* ring\n" + "".join(switches(stage) for stage in (1, 2, 3)) + "Nsw0 VTOP DB0 CELL0 VDD pmos_lvt l=20n nfin=1\n"
    lines = holds_added(text).splitlines()
    holds = [index for index, line in enumerate(lines) if line.startswith("Nhold")]
    assert len(holds) == 12 and len(lines) == len(text.splitlines()) + 12
    for index in holds:
        name, plate, gate, source, bulk, model, length, fins = lines[index].split()
        stage, bit = name.removeprefix("Nhold").split("_")
        assert lines[index - 1].startswith(f"Nsw{stage}_{bit} bank{stage}_{bit} BAND{bit} VSS")
        assert (plate, gate, source, bulk, model, length) == (f"bank{stage}_{bit}", f"BAND{bit}", "VDD", "VDD", "pmos_lvt", "l=100n")
        assert fins == f"nfin={2 ** int(bit)}"
    assert [line for line in lines if not line.startswith("Nhold")] == text.splitlines()


def test_holds_on_the_product_ring():
    text = shorts_removed((ROOT / "spice" / "msc_ring.sp").read_text())
    held = holds_added(text)
    assert "Nhold" not in text and "Nsh" not in held
    assert "Nsw3_3 bank3_3 BAND3 VSS VSS nmos_lvt l=20n nfin=128 $ switch time constant near 4 ps\n" \
           "Nhold3_3 bank3_3 BAND3 VDD VDD pmos_lvt l=100n nfin=8\n" in held
    assert held.count("Nhold") == 12


def test_a_missing_or_doubled_switch_fails():
    whole = "".join(switches(stage) for stage in (1, 2, 3))
    missing = whole.replace("Nsw2_1 ", "* Nsw2_1 ")
    doubled = missing + "Nsw1_1 bank1_1 BAND1 VSS VSS nmos_lvt l=20n nfin=32\n"
    wrong_gate = whole.replace("Nsw3_2 bank3_2 BAND2", "Nsw3_2 bank3_2 BAND1")
    for bad in (missing, doubled, wrong_gate, "", whole + holds_added(whole)):
        with pytest.raises(BenchError):
            holds_added(bad)


# plates floating on a copy

def test_twelve_shorts_are_removed():
    shorted = "* ring\n" + "".join(switches(stage, shorted=True) for stage in (1, 2, 3))
    assert shorts_removed(shorted) == "* ring\n" + "".join(switches(stage) for stage in (1, 2, 3))
    product = (ROOT / "spice" / "msc_ring.sp").read_text()
    floating = shorts_removed(product)
    assert product.count("\nNsh") == 12 and "Nsh" not in floating
    assert len(product.splitlines()) == len(floating.splitlines()) + 12


def test_a_missing_or_misplaced_short_fails():
    shorted = "".join(switches(stage, shorted=True) for stage in (1, 2, 3))
    missing = shorted.replace("Nsh2_1 ", "* Nsh2_1 ")
    wrong_node = shorted.replace("Nsh3_2 P3 ", "Nsh3_2 P2 ")
    wrong_gate = shorted.replace("Nsh1_0 P1 BAND0", "Nsh1_0 P1 BAND1")
    for bad in (missing, wrong_node, wrong_gate, "", shorted + "Nsh1_1 P1 BAND1 bank1_1 VDD pmos_lvt l=20n nfin=2\n"):
        with pytest.raises(BenchError):
            shorts_removed(bad)


# versions

def test_every_version_has_its_own_steady_decks():
    assert VERSIONS == {"floating_deck": ("floating", False), "floating_settled": ("floating", True),
                        "held_deck": ("held", False), "held_settled": ("held", True),
                        "shorted_deck": ("shorted", False), "shorted_settled": ("shorted", True)}
    listed = jobs()
    assert len(listed) == len(set(listed)) == 24
    assert jobs(("shorted_settled",)) == [("shorted_settled", "down"), ("shorted_settled", "up"),
                                          ("steady_shorted_settled", 0), ("steady_shorted_settled", 15)]
    for bad in ((), ("shorted",), ("floating_settled", "clamped")):
        with pytest.raises(BenchError):
            jobs(bad)
    for version in VERSIONS:
        assert {step for name, step in listed if name == version} == {"down", "up"}
        assert {band for name, band in listed if name == f"steady_{version}"} == {0, 15}


def test_each_version_runs_on_its_netlist_and_start(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("".join(switches(stage, shorted=True) for stage in (1, 2, 3)))
    run = Setup("tt", tmp_path / "header.sp", tmp_path / "cells.spice", tmp_path, 0.7)
    decks = {}

    def fake_deck(netlist, name, first, then, settled=False):
        decks[name] = (netlist.netlist.name, first, then, settled)
        after = plate_drift.drift_windows()[0]
        # the steady decks drift slowly from the start, the steps by 1% more
        periods = FINAL * (1 + 0.004 * np.exp(-after / 8e-9))
        if first != then:
            periods *= 1 + 0.01 * np.exp(-after / 1e-9)
        deviation = deviations(periods)
        return {"after": after, "periods": periods, "deviation": deviation, "settle": settle_time(after, deviation),
                "slow": {}, "vtop_start": 0.41 if settled else None, "fallback": None}

    monkeypatch.setattr(plate_drift, "drift_deck", fake_deck)
    found = plate_drift.plate_drift(run)
    assert decks["drift_floating_deck_down"] == ("cells_floating.spice", 15, 0, False)
    assert decks["drift_floating_settled_up"] == ("cells_floating.spice", 0, 15, True)
    assert decks["drift_held_deck_down"] == ("cells_held.spice", 15, 0, False)
    assert decks["drift_steady_held_settled_b0"] == ("cells_held.spice", 0, 0, True)
    assert decks["drift_steady_floating_deck_b15"] == ("cells_floating.spice", 15, 15, False)
    assert decks["drift_shorted_settled_down"] == ("cells.spice", 15, 0, True)
    held = (tmp_path / "cells_held.spice").read_text()
    assert held.count("Nhold") == 12 and "Nsh" not in held
    assert "Nsh" not in (tmp_path / "cells_floating.spice").read_text()
    assert "Nhold" not in (tmp_path / "cells.spice").read_text()
    figures = found["held_settled", "down"]
    assert figures["settle_against"] == pytest.approx(1e-9 * math.log(0.01 / 5e-4), abs=0.4e-9)
    assert figures["settle"] > 10e-9
    assert set(json.loads((tmp_path / "drift.json").read_text())) == {f"{name}_{step}" for name, step in jobs()}


# settled start

def test_vtop_start_replaces_the_decks_own():
    lines = common(0, injection=False, pump=False) + [".ic v(xmsc.VTOP)={0.6*vdd}", "vref REF_SOURCE 0 pwl(0 0)"]
    started = vtop_started(lines, 0.4123)
    assert started[-1] == ".ic v(xmsc.VTOP)=0.412300"
    assert ".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2} v(xmsc.P3)={vdd/2}" in started
    assert sum("vtop" in line.lower() for line in started) == 1
    assert [line for line in started if not line.startswith(".ic")] == [line for line in lines if not line.startswith(".ic")]
    for bad in (None, "high", float("nan"), -0.4):
        with pytest.raises(BenchError):
            vtop_started(lines, bad)


def fake_deck(tmp_path, monkeypatch, fail_start=False):
    calls = {}
    time, pairs = ring(0.0, 1e-9, step=2e-12)

    def fake_mean(run, name, body, rail, window, probes=(), cycle=None):
        calls["short"] = (name, list(body), rail, window, cycle)
        return 0.4123, {}

    def fake_simulate(run, name, body, stop, probes):
        calls["deck"] = list(body)
        if fail_start:
            (run.folder / f"{name}_start1.sp").write_text("")
        waves = {"time": time, **{f"v({node})": np.full(time.shape, 0.3) for node in plate_drift.SLOW_NODES}}
        waves.update({f"v({one})": first for (one, _), (first, _) in zip(plate_drift.RING_PAIRS, pairs)})
        return waves

    monkeypatch.setattr(plate_drift, "running_mean", fake_mean)
    monkeypatch.setattr(plate_drift, "simulate", fake_simulate)
    run = Setup("tt", tmp_path / "header.sp", tmp_path / "cells.spice", tmp_path, 0.7)
    return run, calls


def test_settled_deck_starts_vtop_from_a_short_run_of_its_own_body(tmp_path, monkeypatch):
    run, calls = fake_deck(tmp_path, monkeypatch)
    figures = drift_deck(run, "deck", 15, 0, settled=True)
    name, short, rail, window, cycle = calls["short"]
    assert name == "deck_start" and rail == "xmsc.VTOP" and cycle == ("xmsc.P1", "xmsc.P3")
    assert window == plate_drift.START_WINDOW and window[1] < SWITCH
    assert vtop_started(short, 0.4123) == calls["deck"]
    assert calls["deck"][-1] == ".ic v(xmsc.VTOP)=0.412300"
    assert any(line.startswith("vband3 ") and "2.000000e-09" in line for line in short)
    assert figures["vtop_start"] == 0.4123 and figures["fallback"] is None
    assert figures["periods"][-1] == pytest.approx(FINAL, rel=1e-4)


def test_plain_deck_keeps_its_own_start(tmp_path, monkeypatch):
    run, calls = fake_deck(tmp_path, monkeypatch)
    figures = drift_deck(run, "deck", 15, 0)
    assert "short" not in calls and figures["vtop_start"] is None
    assert ".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2} v(xmsc.P3)={vdd/2} v(xmsc.VTOP)={0.6*vdd}" in calls["deck"]


def test_a_deck_run_from_another_start_is_named(tmp_path, monkeypatch):
    (tmp_path / "deck_start2.sp").write_text("")
    run, calls = fake_deck(tmp_path, monkeypatch, fail_start=True)
    figures = drift_deck(run, "deck", 0, 15, settled=True)
    assert figures["fallback"] == "deck_start1"
    run, calls = fake_deck(tmp_path, monkeypatch)
    assert drift_deck(run, "deck", 0, 15, settled=True)["fallback"] is None
