import shutil
from pathlib import Path

import pytest

from msc import flow
from msc.sim import BenchError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# routing

def test_route_clean():
    assert flow.route_violations(text("route_clean.log"), "") == 0


def test_route_counts_router_and_antennas():
    # the last count of each, 3 from the router and 1 antenna net
    assert flow.route_violations(text("route_left.log"), "") == 4


def test_route_drc_report_wins_when_longer():
    assert flow.route_violations(text("route_clean.log"), text("drc_four.rpt")) == 4


@pytest.mark.parametrize("name", ["route_stopped.log", "route_no_antenna.log"])
def test_route_log_without_counts_raises(name):
    with pytest.raises(BenchError):
        flow.route_violations(text(name), "")


def test_route_without_drc_report_raises():
    with pytest.raises(BenchError):
        flow.route_violations(text("route_clean.log"), None)


# slack

def test_slack_in_ns():
    assert flow.worst_slack_ns(text("sta_slow.log"), "max") == pytest.approx(0.051168)
    assert flow.worst_slack_ns(text("sta_slow.log"), "min") == pytest.approx(0.04823)
    assert flow.worst_slack_ns(text("sta_fast.log"), "min") == pytest.approx(-0.021011)


def test_slack_follows_the_time_unit():
    assert flow.worst_slack_ns(text("sta_ns.log"), "max") == pytest.approx(0.125)


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_no_units.log"])
@pytest.mark.parametrize("check", ["max", "min"])
def test_unreadable_slack_raises(name, check):
    with pytest.raises(BenchError):
        flow.worst_slack_ns(text(name), check)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_library_in_either_order(order):
    slacks = {name: {"slow": 0.051, "fast": 0.288}[name] for name in order}
    assert flow.worst(slacks) == (0.051, "slow")
    slacks = {name: {"slow": 0.048, "fast": -0.021}[name] for name in order}
    assert flow.worst(slacks) == (-0.021, "fast")


# derate

@pytest.mark.parametrize("name, percent", [("derate_both.sdc", 5), ("derate_none.sdc", 0),
                                           ("derate_cells_only.sdc", 0), ("derate_split.sdc", 3)])
def test_derate(name, percent):
    assert flow.derate_pct(text(name)) == pytest.approx(percent)


def test_garbled_derate_raises():
    with pytest.raises(BenchError):
        flow.derate_pct(text("derate_garbled.sdc"))


# power and cells

def test_power_in_mw():
    assert flow.total_power_mw(text("power_typical.log")) == pytest.approx(0.8150657)


@pytest.mark.parametrize("name", ["power_garbled.log", "sta_slow.log"])
def test_unreadable_power_raises(name):
    with pytest.raises(BenchError):
        flow.total_power_mw(text(name))


def test_cell_summary():
    assert flow.cell_summary(text("final_report.log")) == (3136, 454.0, 39)


def test_cell_summary_without_report_raises():
    with pytest.raises(BenchError):
        flow.cell_summary(text("sta_slow.log"))


# a run folder

def run_folder(where, swap=False):
    logs = where / "orfs" / "logs" / "asap7" / "msc_logic" / "base"
    reports = where / "orfs" / "reports" / "asap7" / "msc_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text("")
    slow, fast = ("sta_fast.log", "sta_slow.log") if swap else ("sta_slow.log", "sta_fast.log")
    shutil.copy(CASES / slow, where / "sta_slow.log")
    shutil.copy(CASES / fast, where / "sta_fast.log")
    shutil.copy(CASES / "power_typical.log", where / "sta_typical.log")
    for library in ("slow", "fast"):
        shutil.copy(CASES / "derate_both.sdc", where / f"sta_{library}.sdc")
    return where


@pytest.mark.parametrize("swap", [False, True])
def test_figures_of_a_run(tmp_path, swap):
    found = flow.figures(run_folder(tmp_path, swap))
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.051168)
    assert found["setup_library"] == ("fast" if swap else "slow")
    assert found["hold_slack_ns"] == pytest.approx(-0.021011)
    assert found["hold_library"] == ("slow" if swap else "fast")
    assert found["derate_pct"] == pytest.approx(5)
    assert found["power_mw"] == pytest.approx(0.8150657)


def test_derate_is_the_least_of_both_libraries(tmp_path):
    where = run_folder(tmp_path)
    shutil.copy(CASES / "derate_none.sdc", where / "sta_fast.sdc")
    assert flow.figures(where)["derate_pct"] == 0


@pytest.mark.parametrize("missing", ["sta_fast.log", "sta_slow.sdc", "sta_typical.log",
                                     "orfs/logs/asap7/msc_logic/base/5_2_route.log",
                                     "orfs/reports/asap7/msc_logic/base/5_route_drc.rpt"])
def test_missing_report_raises(tmp_path, missing):
    where = run_folder(tmp_path)
    (where / missing).unlink()
    with pytest.raises(BenchError):
        flow.figures(where)
