import math

import pytest

from msc.logic import case_line, summary, x_outputs
from msc.sim import BenchError


def record(name, kind, n, passed=True, cycles=None):
    figures = {} if cycles is None else {"lock_cycles": cycles}
    return {"name": name, "kind": kind, "n": n, "checks": [{"name": "locked", "passed": passed, "detail": ""}],
            "figures": figures}


def test_lock_cases_count_ratios_whose_every_case_passes():
    records = [record("n14_spread0", "lock", 14, cycles=800), record("n14_spread1", "lock", 14, cycles=900),
               record("n15_spread0", "lock", 15, passed=False), record("n15_spread1", "lock", 15, cycles=700)]
    figures = summary(records, [entry["name"] for entry in records])
    assert figures["lock_cases"] == 1
    assert figures["failures"] == 1


def test_worst_lock_time_in_either_order():
    first = [record("n16_spread0", "lock", 16, cycles=1000), record("n16_spread1", "lock", 16, cycles=400)]
    for records in (first, first[::-1]):
        figures = summary(records, [entry["name"] for entry in records])
        assert figures["lock_time_worst_us"] == pytest.approx(2.5)


def test_no_lock_gives_no_lock_time():
    records = [record("n16_spread0", "lock", 16, passed=False)]
    assert math.isnan(summary(records, ["n16_spread0"])["lock_time_worst_us"])


def test_calibration_failure_is_flagged_only_when_every_such_case_passes():
    records = [record("unreachable_slow", "unreachable", 18), record("unreachable_fast", "unreachable", 14)]
    assert summary(records, ["unreachable_slow", "unreachable_fast"])["cal_fail_flagged"] == 1
    records[1] = record("unreachable_fast", "unreachable", 14, passed=False)
    assert summary(records, ["unreachable_slow", "unreachable_fast"])["cal_fail_flagged"] == 0
    assert summary([], [])["cal_fail_flagged"] == 0


def test_missing_case_record_fails():
    with pytest.raises(BenchError):
        summary([record("n16_spread0", "lock", 16)], ["n16_spread0", "n16_spread1"])


def test_case_with_no_checks_is_a_miss():
    empty = {"name": "n16_spread0", "kind": "lock", "n": 16, "checks": [], "figures": {}}
    assert summary([empty], ["n16_spread0"])["lock_cases"] == 0
    assert "MISS" in case_line(empty)


def test_x_outputs_is_read_once():
    assert x_outputs("reset released\nx_outputs = 3\n") == 3
    assert x_outputs("x_outputs = 0\n") == 0
    for text in ("", "x_outputs = many\n", "x_outputs = 0\nx_outputs = 1\n"):
        with pytest.raises(BenchError):
            x_outputs(text)


def test_case_line_holds_no_figure_syntax():
    line = case_line({"name": "a", "kind": "lock", "n": 16, "figures": {"lock_cycles": 10},
                      "checks": [{"name": "x", "passed": False, "detail": "s = 1 ps"}]})
    assert " = " not in line
    assert "MISS" in line
