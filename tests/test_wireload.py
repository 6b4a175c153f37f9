from pathlib import Path

import pytest

from msc.wireload import Run, WireLoadError, figure, figures, judge, lost, problem, read_run, results, rows

CASES = Path(__file__).parent / "cases" / "wireload"


def run(bench, name, scale=2.0):
    text = (CASES / name).read_text()
    found = figures(text)
    return Run(bench, "tt", scale, CASES / name, found, problem(bench, text, found))


@pytest.fixture
def limits():
    corners, found = rows(CASES / "limits.toml")
    assert corners == ["tt"]
    return {row.name: row for row in found}


def test_max_row_takes_worst_value(limits):
    row = limits["band_low"]
    before, after = figure(row, run("ring", "ring_x1.log", 1.0)), figure(row, run("ring", "ring_x2.log"))
    assert before.margin == pytest.approx(1.678)
    assert after.value == 5.5
    assert after.margin == pytest.approx(0.1)
    verdict, reason = judge(before, after)
    assert verdict == "finding"
    assert "6%" in reason


def test_min_row_within_a_quarter(limits):
    row = limits["band_high"]
    before, after = figure(row, run("ring", "ring_x1.log", 1.0)), figure(row, run("ring", "ring_x2.log"))
    assert before.margin == pytest.approx(2.0)
    assert after.margin == pytest.approx(0.8)
    assert judge(before, after) == ("met", "")


def test_missed_row_is_a_finding(limits):
    row = limits["band_high"]
    before = figure(row, run("ring", "ring_x1.log", 1.0))
    after = figure(row, Run("ring", "tt", 2.0, CASES, {"f_high_ghz": [7.1]}))
    assert after.margin == pytest.approx(-0.1)
    assert judge(before, after) == ("finding", "missed at wire_scale = 2")


def test_missing_figure_is_never_zero(limits):
    row = limits["dac_span"]
    after = figure(row, run("ring", "ring_x2.log"))
    assert after.value is None and after.margin is None
    verdict, reason = judge(figure(row, run("ring", "ring_x1.log", 1.0)), after)
    assert verdict == "missing"
    assert "printed no dac_span_steps" in reason


def test_unlocked_loop_gives_no_figure(limits):
    after = figure(limits["spur"], run("loop", "loop_unlocked.log"))
    assert after.value is None
    assert after.reason == "the loop did not lock"


def test_run_not_done(limits):
    after = figure(limits["band_low"], None)
    assert judge(figure(limits["band_low"], run("ring", "ring_x1.log", 1.0)), after)[0] == "missing"


def test_garbled_line_fails():
    with pytest.raises(WireLoadError, match="line 2 is garbled"):
        figures((CASES / "ring_garbled.log").read_text())


def test_failed_bench_has_a_problem():
    text = "f_low_ghz = 3.9\nbench ring failed: no lock\n"
    assert problem("ring", text, figures(text)) == "bench ring failed: no lock"


def test_run_folder_reads_corner_and_scale(tmp_path):
    folder = tmp_path / "spec" / "ring" / "ss_hot_wire_scale_2.0"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ss_hot wire_scale=2.0\n.temp 125\n.param wire_scale=2.0\n")
    (folder / "command.log").write_text((CASES / "ring_x2.log").read_text())
    found = read_run(folder)
    assert (found.bench, found.corner, found.wire_scale, found.problem) == ("ring", "ss_hot", 2.0, None)
    assert found.figures["f_low_ghz"] == [5.1, 5.5]


def test_unfinished_run_gives_no_figure(limits):
    after = figure(limits["band_low"], run("ring", "ring_unfinished.log"))
    assert after.value is None
    assert after.reason == "the run did not finish"


def test_project_rows_include_the_locked_limits():
    corners, found = rows()
    names = {row.name for row in found}
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert {"band_low", "lock_corners", "skew_step"} <= names
    assert "power_logic" not in names


def test_figure_lost_at_doubled_wires(limits):
    row = limits["dac_span"]
    before, after = figure(row, run("ring", "ring_x1.log", 1.0)), figure(row, run("ring", "ring_x2.log"))
    assert lost(before, after)
    assert not lost(before, figure(row, None))
    assert not lost(before, figure(row, run("ring", "ring_unfinished.log")))


def test_caveat_stands_in_for_met_only(limits):
    before = run("ring", "ring_x1.log", 1.0)
    caveats = {"band_high": "understated", "band_low": "understated"}
    entries = results([limits["band_high"], limits["band_low"]], ["tt"], {("ring", "tt"): before},
                      {("ring", "tt"): run("ring", "ring_x2.log")}, caveats)
    assert [entry[4] for entry in entries] == ["understated", "finding"]
