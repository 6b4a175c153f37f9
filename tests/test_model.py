import math
from pathlib import Path

import numpy as np
import pytest

from model import divider, params
from model.injection import load_injection
from model.latch import Latch
from model.loop import Controls, Loop
from model.noise import LatchNoise
from model.ring import F_REF, T_REF, RingTuning, load_ring, presets, presets_at, ring_table
from model.tables import TableError
from model.trim import TrimPath

CASES = Path(__file__).resolve().parent / "cases"
N = 16
F_TARGET = N * F_REF


def flat_ring(frequency, span=0.5e9):
    """Every band at the given frequency at DAC 0, so code 0 is a known frequency."""
    return RingTuning(np.full(16, frequency), np.full(16, frequency + span), "test")


def stepped_ring():
    low = 9.5e9 - 0.3e9 * np.arange(16)
    return RingTuning(low, low + 0.48e9, "test")


def quiet_loop(frequency, **options):
    return Loop(flat_ring(frequency), load_injection(), Latch(), TrimPath(), LatchNoise(0.0), **options)


def run(loop, periods, controls):
    decisions, times = [], []
    for k in range(periods):
        times += list(k * T_REF + loop.run_period(controls))
        decisions.append(loop.reference_edge(controls))
    return decisions, np.array(times)


HOLD = Controls(band=0, dac=0, skew=128, inj_en=True, cp_en=False)
FREE = Controls(band=0, dac=0, skew=128, inj_en=False, cp_en=False)


# ring tuning

def test_frequency_is_linear_in_code_with_trim_offset():
    ring = stepped_ring()
    assert ring.free_running(3, 0) == pytest.approx(8.6e9)
    assert ring.free_running(3, 511) == pytest.approx(9.08e9)
    assert ring.free_running(3, 255.5) == pytest.approx(8.84e9)
    assert ring.free_running(3, 0, trim=2e6) == pytest.approx(8.602e9)
    assert ring.lsb(3) == pytest.approx(0.48e9 / 511)


def test_code_for_inverts_frequency():
    ring = stepped_ring()
    assert ring.code_for(11, 6.4e9) == pytest.approx(0.2 / 0.48 * 511)


# phase and latch

def test_zero_detuning_and_offset_holds_phase():
    loop = quiet_loop(F_TARGET)
    decisions, _ = run(loop, 50, HOLD)
    assert all(abs(decision.drift) < 1e-18 for decision in decisions)
    assert all(decision.cycles == N for decision in decisions)


def test_fast_ring_reads_early_with_its_drift():
    fast = quiet_loop(F_TARGET + 1e6)
    decision = run(fast, 3, HOLD)[0][-1]
    assert decision.drift == pytest.approx(T_REF - N / (F_TARGET + 1e6), rel=1e-9)
    assert decision.drift == pytest.approx(0.3906e-12, rel=1e-3)
    assert decision.early

    slow = quiet_loop(F_TARGET - 1e6)
    decision = run(slow, 3, HOLD)[0][-1]
    assert decision.drift == pytest.approx(-0.3907e-12, rel=1e-3)
    assert not decision.early


def test_skip_doubles_the_drift():
    loop = quiet_loop(F_TARGET + 1e6)
    run(loop, 2, HOLD)
    loop.run_period(HOLD)
    normal = loop.reference_edge(FREE)
    loop.run_period(HOLD)
    skip_read = loop.reference_edge(HOLD)
    assert not normal.pulsed
    assert skip_read.drift == pytest.approx(2 * normal.drift, rel=1e-9)
    again = run(loop, 1, HOLD)[0][-1]
    assert again.drift == pytest.approx(normal.drift, rel=1e-9)


def test_higher_skew_delays_lclk_and_reads_early():
    latch = Latch(step=0.2e-12, null_code=128)
    assert latch.detector_offset(133) == pytest.approx(-1.0e-12)
    assert latch.detector_offset(123) == pytest.approx(1.0e-12)
    assert latch.early(0.0, 133)
    assert not latch.early(0.0, 123)
    assert Latch(offset=0.4e-12).detector_offset(128) == pytest.approx(0.4e-12)
    assert Latch(null_code=100, offset=1e-12).null() == pytest.approx(105)


def test_skip_read_takes_the_sign_of_the_offset():
    # tracking settled at d = s = +0.6 ps: the skip read sees 2d - s = +0.6 ps
    latch = Latch(offset=0.6e-12)
    frequency = N / (T_REF - 0.6e-12)
    loop = Loop(flat_ring(frequency), load_injection(), latch, TrimPath(), LatchNoise(0.0))
    run(loop, 2, HOLD)
    loop.run_period(HOLD)
    loop.reference_edge(FREE)
    loop.run_period(HOLD)
    assert loop.reference_edge(HOLD).early
    loop = Loop(flat_ring(N / (T_REF + 0.6e-12)), load_injection(), Latch(offset=-0.6e-12), TrimPath(),
                LatchNoise(0.0))
    run(loop, 2, HOLD)
    loop.run_period(HOLD)
    loop.reference_edge(FREE)
    loop.run_period(HOLD)
    assert not loop.reference_edge(HOLD).early


def test_latch_noise_is_seeded():
    first = [LatchNoise(0.2e-12, seed=7).draw() for _ in range(1)]
    again = [LatchNoise(0.2e-12, seed=7).draw() for _ in range(1)]
    assert first == again
    draws = np.array([LatchNoise(0.2e-12, seed=3).random.normal(0, 0.2e-12, 20000)])
    assert np.std(draws) == pytest.approx(0.2e-12, rel=0.03)
    assert LatchNoise(0.0).draw() == 0.0


# proportional path

def test_trim_path_steps_through_the_rc():
    trim = TrimPath(gain=0.05e6, pole=30e6)
    settle = 1 - math.exp(-2 * math.pi * 30e6 * T_REF)
    assert settle == pytest.approx(0.3758, abs=1e-4)
    assert trim.next(0.0, True, True, T_REF) == pytest.approx(-settle * 0.05e6)
    assert trim.next(0.0, False, True, T_REF) == pytest.approx(settle * 0.05e6)
    offset = 0.0
    for _ in range(60):
        offset = trim.next(offset, True, True, T_REF)
    assert offset == pytest.approx(-0.05e6, rel=1e-6)
    assert trim.next(offset, True, False, T_REF) == 0.0


def test_one_decision_moves_the_phase_by_gain_times_period():
    trim = TrimPath()
    offsets, offset = [], 0.0
    offset = trim.next(offset, False, True, T_REF)
    for _ in range(200):
        offsets.append(offset)
        offset = offset + trim.settle(T_REF) * (0.0 - offset)
    assert sum(offsets) * T_REF == pytest.approx(0.05e6 * T_REF, rel=1e-6)


# injection

def test_stand_in_injection_realigns_fully():
    injection = load_injection()
    assert "stand-in" in injection.source
    for error in (-0.45, -0.1, 0.0, 0.2, 0.49):
        assert injection.corrected(error) == pytest.approx(0.0, abs=1e-12)


def test_error_beyond_half_a_period_slips_one_cycle():
    loop = quiet_loop(F_TARGET * (N + 0.6) / N)
    decision = run(loop, 1, HOLD)[0][0]
    assert decision.cycles == N + 1
    assert decision.drift == pytest.approx(-0.4 / (F_TARGET * (N + 0.6) / N), rel=1e-9)
    assert not decision.early


# divider and counter

def test_count_equals_n_w_over_8_at_exact_frequency():
    window = 64
    _, times = run(quiet_loop(F_TARGET), window, FREE)
    assert divider.count(times, 0.0, window * T_REF) == N * window // 8


def test_count_is_one_more_at_one_count_of_detuning():
    window = 64
    fast = F_TARGET * (1 + 8 / (N * window))
    _, times = run(quiet_loop(fast), window, FREE)
    assert divider.count(times, 0.0, window * T_REF) == N * window // 8 + 1
    slow = F_TARGET * (1 - 8 / (N * window))
    _, times = run(quiet_loop(slow), window, FREE)
    assert divider.count(times, 0.0, window * T_REF) == N * window // 8 - 1


def test_starting_phase_places_the_first_divided_edge():
    _, times = run(quiet_loop(F_TARGET, divider_start=3), 2, FREE)
    assert times[0] == pytest.approx(3.5 / F_TARGET, rel=1e-9)
    assert np.diff(times) == pytest.approx(8 / F_TARGET, rel=1e-9)
    _, times = run(quiet_loop(F_TARGET, ring_phase=0.25), 2, FREE)
    assert times[0] == pytest.approx(0.25 / F_TARGET, rel=1e-9)


def test_half_a_count_of_detuning_reads_either_count_by_phase():
    window = 64
    frequency = F_TARGET * (1 + 4 / (N * window))
    counts = []
    for start in (0, 7):
        _, times = run(quiet_loop(frequency, divider_start=start), window, FREE)
        counts.append(divider.count(times, 0.0, window * T_REF))
    assert counts == [129, 128]


def test_divider_in_reset_gives_no_edges():
    loop = quiet_loop(F_TARGET)
    assert loop.run_period(Controls(band=0, dac=0, div_rst=True)).size == 0
    assert loop.origin is None


# presets

def test_presets_return_the_band_whose_span_holds_the_target():
    preset = presets(stepped_ring(), N)
    assert preset.band == 11
    assert preset.code == round(0.2 / 0.48 * 511)
    assert preset.frequency == pytest.approx(F_TARGET, abs=0.5 * 0.48e9 / 511)
    assert preset.room_below == pytest.approx(0.2 / 0.48 * 511)


def test_presets_take_the_band_with_more_room_in_either_order():
    wide = [(6.0e9, 6.5e9), (6.35e9, 6.85e9)]
    for order in (wide, wide[::-1]):
        low = np.array([pair[0] for pair in order] + [9e9] * 14)
        high = np.array([pair[1] for pair in order] + [9.5e9] * 14)
        preset = presets(RingTuning(low, high), N)
        assert low[preset.band] == 6.0e9


def test_presets_refuse_an_unreachable_target():
    with pytest.raises(ValueError):
        presets(flat_ring(6.5e9), N)


def test_target_code_follows_the_detector_offset():
    ring = flat_ring(6.0e9, span=0.48e9)
    loop = Loop(ring, load_injection(), Latch(offset=0.5e-12), TrimPath(), LatchNoise(0.0))
    held = N / (T_REF - 0.5e-12)
    assert loop.target_code(0, N, 128) == pytest.approx(ring.code_for(0, held))
    assert loop.target_code(0, N, 128) > ring.code_for(0, F_TARGET)


# closed loop in the model alone

def test_integral_loop_settles_the_drift_on_the_offset():
    offset = 0.8e-12
    ring = flat_ring(6.3e9, span=0.48e9)
    loop = Loop(ring, load_injection(), Latch(offset=offset), TrimPath(), LatchNoise(0.2e-12, seed=5))
    code, drifts = 150.0, []
    for k in range(3000):
        controls = Controls(band=0, dac=int(code), cp_en=True)
        loop.run_period(controls)
        decision = loop.reference_edge(controls)
        code += -1 / 16 if decision.early else 1 / 16
        if k >= 2000:
            drifts.append(decision.drift)
    assert np.mean(drifts) == pytest.approx(offset, abs=0.3e-12)


# tables

def test_committed_ring_table_loads():
    tuning = load_ring(ring_table("tt"))
    assert "msc.bench ring" in tuning.source
    assert np.all(tuning.high > tuning.low)
    assert presets_at("tt", N).frequency == pytest.approx(F_TARGET, rel=2e-3)


@pytest.mark.parametrize("name", ["model_bands_short.txt", "model_bands_garbled.txt", "model_bands_no_source.txt",
                                  "missing_bands.txt"])
def test_bad_ring_table_fails(name):
    with pytest.raises(TableError):
        load_ring(CASES / name)


def test_missing_corner_table_fails():
    with pytest.raises(TableError):
        presets_at("no_such_corner", N)


def test_bad_injection_table_fails():
    with pytest.raises(TableError):
        load_injection(CASES / "model_injection_unsorted.txt")
    with pytest.raises(TableError):
        load_injection(CASES / "missing_injection.txt")


# measured injection table

def copied_injection(tmp_path, name):
    _, text, loader = params.injection("tt", CASES / name)
    path = tmp_path / "injection.txt"
    path.write_text(text)
    return loader(path)


def test_inject_bench_table_converts_from_ps_to_ring_periods(tmp_path):
    injection = copied_injection(tmp_path, "model_prc_n16.txt")
    assert "inject bench" in injection.source
    assert injection.phase == pytest.approx([-0.5, -0.25, 0.0, 0.25, 0.5])
    assert injection.correction == pytest.approx([-0.45, -0.25, 0.0, 0.25, 0.45])
    assert injection.corrected(0.5) == pytest.approx(0.05)
    assert injection.corrected(-0.5) == pytest.approx(-0.05)


def test_correction_is_held_beyond_a_measured_table(tmp_path):
    path = tmp_path / "injection.txt"
    path.write_text("# test table\nphase_ui correction_ui\n-0.3 -0.24\n0.3 0.24\n")
    injection = load_injection(path)
    assert injection.corrected(0.45) == pytest.approx(0.21)
    assert injection.corrected(-0.45) == pytest.approx(-0.21)
    assert injection.corrected(0.1) == pytest.approx(0.1 - 0.08)


@pytest.mark.parametrize("name", ["model_prc_narrow.txt", "model_prc_garbled.txt", "missing_prc.txt",
                                  "model_bands_short.txt"])
def test_bad_inject_bench_table_fails(tmp_path, name):
    with pytest.raises(TableError):
        copied_injection(tmp_path, name)
