import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model.injection import load_injection
from model.tracking import Tracking
from msc import model_bench
from msc.blocks import TrimRun, decay_time
from msc.model_bench import (fitted_gain, integrated_noise, lock_time_us, loop_bandwidth, noise_in_time,
                             read_columns, step_held, step_response, trim_figures)
from msc.sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from model_cases import TRACKING_PLACES, model_cases, parameters  # noqa: E402
from model.ring import F_REF, load_ring, presets, ring_table  # noqa: E402
from model.tables import TableError  # noqa: E402

T = 2.5e-9


def check(name, passed=True):
    return {"name": name, "passed": passed, "detail": ""}


def lock_record(name, cycles, locked=True):
    figures = {"lock_cycles": cycles} if locked else {}
    return {"name": name, "kind": "lock", "n": 16, "checks": [check("locked", locked)], "figures": figures}


# lock time

def test_worst_lock_time_in_either_order():
    records = [lock_record("a", 1000), lock_record("b", 700), lock_record("c", 1100)]
    for order in (records, records[::-1]):
        assert lock_time_us(order) == pytest.approx(1100 * T * 1e6)


def test_a_case_that_never_locked_is_infinite():
    assert math.isinf(lock_time_us([lock_record("a", 800), lock_record("b", 0, locked=False)]))
    assert math.isinf(lock_time_us([lock_record("b", 0, locked=False), lock_record("a", 800)]))


def test_no_lock_case_raises():
    with pytest.raises(BenchError):
        lock_time_us([])


# step hold

def step_record(held=True, locked=True):
    checks = [check("locked", locked)]
    if locked:
        checks += [check("LOCKED held through the step", held), check("no loss", held),
                   check("16 ring cycles a period", held), check("DAC within 3 LSB of the new target", False)]
    return {"name": "s", "kind": "step", "n": 16, "checks": checks, "figures": {}}


def test_step_held_needs_every_case_held():
    assert step_held([step_record(), step_record()]) == 1
    assert step_held([step_record(), step_record(held=False)]) == 0
    assert step_held([step_record(held=False), step_record()]) == 0
    assert step_held([step_record(locked=False), step_record()]) == 0
    twice = step_record()
    twice["checks"].append(check("16 ring cycles a period", False))
    assert step_held([twice]) == 0


def test_step_held_without_hold_checks_is_not_held():
    bare = {"name": "s", "kind": "step", "n": 16, "checks": [check("locked")], "figures": {}}
    assert step_held([bare]) == 0
    with pytest.raises(BenchError):
        step_held([lock_record("a", 100)])


# latch noise

def test_flat_noise_over_the_aperture_band():
    frequency = np.logspace(6, 12, 121)
    density = np.full(frequency.size, 2e-9)
    window = 10e-12
    expected = math.sqrt(2 * 4e-18 * (1 / (2 * window) - 1e6))
    assert integrated_noise(frequency, density, window) == pytest.approx(expected, rel=1e-6)
    assert integrated_noise(frequency, density, window / 4) == pytest.approx(2 * expected, rel=1e-3)


def test_noise_in_time_divides_by_the_slope():
    assert noise_in_time(1e-3, 16.7e9) == pytest.approx(5.988e-14, rel=1e-3)
    for volts, slope in ((1e-3, 0.0), (1e-3, -16.7e9), (-1e-3, 16.7e9), (1e-3, math.nan)):
        with pytest.raises(BenchError):
            noise_in_time(volts, slope)


def test_garbled_or_short_noise_spectrum_raises():
    frequency, (density,) = read_columns(CASES / "model_bench_noise_garbled.txt", 1)
    with pytest.raises(BenchError):
        integrated_noise(frequency, density, 10e-12)
    with pytest.raises(BenchError):
        integrated_noise(np.array([1e6, 1e9]), np.array([1e-9, 1e-9]), 10e-12)
    with pytest.raises(BenchError):
        read_columns(CASES / "model_bench_noise_garbled.txt", 2)
    with pytest.raises(BenchError):
        read_columns(CASES / "missing.txt", 1)


# trim path

def trim(frequency, level, time_constant=5.3e-9):
    return TrimRun(frequency, level, time_constant, 16.7e9, 0.06)


def test_trim_gain_is_half_the_step_between_held_states():
    gain, per_volt, pole = trim_figures(trim(5.99e9, 80e-6), trim(5.99e9 + 14e3, -100e-6))
    assert gain == pytest.approx(7e3)
    assert per_volt == pytest.approx(14e3 / 180e-6)
    assert pole == pytest.approx(1 / (2 * math.pi * 5.3e-9))


def test_trim_with_swapped_sign_raises():
    with pytest.raises(BenchError):
        trim_figures(trim(5.99e9 + 14e3, 80e-6), trim(5.99e9, -100e-6))
    with pytest.raises(BenchError):
        trim_figures(trim(5.99e9, -80e-6), trim(5.99e9 + 14e3, 100e-6))


# tracking step

def tracking_records(left, step, offset_ps=0.3):
    records = []
    for sign, direction in ((1, "up"), (-1, "down")):
        drift = offset_ps + sign * left * T * step * 1e12
        after = [round(value, 9) for value in drift]
        after[5] = None
        records.append({"name": f"model_tracking_{direction}0", "kind": "tracking", "n": 16, "figures": {
            "drift_before_ps": [offset_ps, None, offset_ps], "drift_after_ps": after},
            "checks": [check("locked"), check("LOCKED held through the step"), check("16 ring cycles a period")]})
    return records


def test_step_response_and_fit_recover_the_detector_gain():
    loop = Tracking(noise=0.1e-12, n=16, proportional=7e3, pole=30e6, integral=6e3)
    truth = dataclasses.replace(loop, noise=loop.noise / 2.5)
    step = 4e-5
    left = step_response(tracking_records(truth.step(600), step), step, 600)
    assert left[0] == pytest.approx(1, rel=1e-6)
    assert np.isnan(left[5])
    assert fitted_gain(loop, left) == pytest.approx(2.5, rel=0.02)
    with pytest.raises(BenchError):
        fitted_gain(loop, np.full(600, np.nan))


def test_fit_reaches_a_gain_above_the_dither_ceiling():
    # with a = 0.3 ps and sigma = 0.05 ps the dither term sits on its ceiling of 1 / a
    loop = Tracking(noise=0.05e-12, n=16, proportional=7e3, pole=30e6, integral=6e3, dither=0.3e-12)
    step = 4e-5
    for factor in (0.4, 2.5):
        truth = dataclasses.replace(loop, gain_factor=factor)
        left = step_response(tracking_records(truth.step(600), step), step, 600)
        assert fitted_gain(loop, left) == pytest.approx(factor, rel=0.02)


def test_loop_flat_to_half_the_reference_reads_half_the_reference(capsys):
    fast = Tracking(noise=0.1e-12, n=16, proportional=3e6, pole=30e6, integral=6e3)
    assert loop_bandwidth(fast, "fast loop") == pytest.approx(F_REF / 2)
    assert "stays above -3 dB" in capsys.readouterr().out
    normal = Tracking(noise=0.1e-12, n=16, proportional=7e3, pole=30e6, integral=6e3)
    assert loop_bandwidth(normal, "normal loop") == pytest.approx(normal.bandwidth())


def test_loop_below_three_db_everywhere_raises():
    with pytest.raises(BenchError):
        loop_bandwidth(Tracking(noise=0.1e-12, n=16, proportional=1e3, pole=30e6, integral=0.0), "weak loop")


def test_tracking_cases_cover_a_dac_code_in_eighths():
    settings = {"ring_table": str(ring_table("tt")), "tracking_step": 4e-5}
    ring = load_ring(ring_table("tt"))
    share = ring.lsb(presets(ring, 16).band) / (16 * F_REF)
    tracking = [case for case in model_cases(settings) if case.kind == "tracking"]
    places = sorted({round((case.scale - 1) / share * TRACKING_PLACES) for case in tracking})
    assert places == list(range(TRACKING_PLACES))
    ups = {case.seed - 1: case.scale for case in tracking if case.step > 0}
    assert all(ups[case.seed] == case.scale for case in tracking if case.step < 0)


def test_tracking_case_that_lost_lock_raises():
    records = tracking_records(np.ones(10), 1e-5)
    records[0]["checks"][1]["passed"] = False
    with pytest.raises(BenchError):
        step_response(records, 1e-5, 10)
    with pytest.raises(BenchError):
        step_response([], 1e-5, 10)


# tables and parameters

class Run:
    def __init__(self, folder):
        self.folder = folder
        self.corner = "tt"


def test_injection_stand_in_loads(tmp_path):
    injection = load_injection(model_bench.injection_stand_in(Run(tmp_path), tmp_path))
    assert injection.corrected(0.3) == pytest.approx(0)
    assert "stand-in" in injection.source


@pytest.mark.parametrize("name", ["model_bench_params_garbled.json", "model_bench_params_short.json", "missing.json"])
def test_garbled_parameters_raise(monkeypatch, name):
    monkeypatch.setenv("MSC_MODEL_PARAMS", str(CASES / name))
    with pytest.raises(TableError):
        parameters()


def test_no_parameters_outside_the_model_bench(monkeypatch):
    monkeypatch.delenv("MSC_MODEL_PARAMS", raising=False)
    assert parameters() is None


def test_decay_time_toward_a_leaking_level():
    time = np.linspace(4e-9, 7e-9, 300)
    for constant, rest in ((7e-9, 49e-6), (5.3e-9, 0.0), (7e-9, -19e-6)):
        value = -100e-6 * np.exp(-(time - time[0]) / constant) + rest
        assert decay_time(time, value) == pytest.approx(constant, rel=1e-3)


def test_decay_time_of_no_decay_raises():
    time = np.linspace(4e-9, 7e-9, 300)
    for value in (np.full(300, 50e-6), np.full(300, np.nan), np.zeros(3)):
        with pytest.raises(BenchError):
            decay_time(time[:value.size], value)
