from pathlib import Path

import numpy as np
import pytest

from msc import lock_rule
from msc.measure import MeasureError, code_at, decision_figures

CASES = Path(__file__).parent / "cases"
T_REF = 2.5e-9
VDD = 0.7


def case(name):
    """Keys and the per-cycle table of a saved loop run."""
    keys, rows = {}, []
    lines = [line for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    header = None
    for line in lines:
        words = line.split()
        if header is not None:
            rows.append([int(word) for word in words])
        elif words[0] == "cycle":
            header = words
        else:
            keys[words[0]] = float(words[1]) if len(words) == 2 else [float(word) for word in words[1:]]
    table = np.array(rows)
    return keys, {name: table[:, column] for column, name in enumerate(header)}


def accumulator(start, decisions):
    """Codes and fractions of the lock gear from a takeover at start (in 1/256 LSB), with the DAC's dither."""
    value, residue = start, 0
    codes, fractions = [value >> 8], [value & 255]
    for early in decisions:
        value += -1 if early else 1
        summed = residue + (value & 255)
        residue = summed & 255
        codes.append((value >> 8) + (summed >> 8))
        fractions.append(value & 255)
    return np.array(codes), np.array(fractions)


def pins(values, bits, edges):
    """Pin waveforms that take values[k] 50 ps after edges[k], with 20 ps edges."""
    t = np.sort(np.concatenate([[0.0], edges + 50e-12, edges + 70e-12, [edges[-1] + T_REF]]))
    index = np.clip(np.searchsorted(edges + 60e-12, t) - 1, 0, len(values) - 1)
    return t, [VDD * ((np.asarray(values)[index] >> bit) & 1) for bit in range(bits)]


# ss_hot run on the committed circuit

def test_ss_hot_case_fails_the_old_share_and_passes_the_turn():
    keys, table = case("loop_ss_hot_today.txt")
    early = table["early"]
    inject = int(keys["inject_cycle"])
    first, last = (int(value) for value in keys["lock_window"])
    assert decision_figures(early[inject:], +1).share < 0.75

    error = lock_rule.preset_error(keys["preset_dac_drift_ps"] * 1e-12, keys["skew_preset"] - keys["null_code"],
                                   keys["skew_step_ps"] * 1e-12)
    judged = early[inject + 1:last]
    assert lock_rule.turn_opposed(judged, error)
    turn = inject + 1 + lock_rule.first_turn(judged)
    assert turn == 8
    target = lock_rule.turn_code(keys["dac_preset"], error, keys["dac_drift_per_code_ps"] * 1e-12)
    assert target == pytest.approx(119.75, abs=0.01)
    assert lock_rule.dac_towards_settled(table["dac"][inject + 1:turn + 1], target)
    # the window's code, with SKEW left 5 codes below the null, lies above the preset
    assert table["dac"][first:last].mean() > keys["dac_preset"]


def test_ss_hot_window_is_not_settled():
    keys, table = case("loop_ss_hot_today.txt")
    first, last = (int(value) for value in keys["lock_window"])
    early = table["early"][first:last]
    assert early.sum() == 30
    share = lock_rule.early_share(early)
    # the committed co-simulation brings no fraction out; at 1/256 LSB a decision the move is the sum
    move = float(np.sum(1 - 2 * early)) / 256
    assert move == pytest.approx(-28 / 256)
    assert not lock_rule.settled(share, move)


# first decisions

def test_preset_error_known_answer_and_signs():
    assert lock_rule.preset_error(-1.22e-12, 5, 0.35e-12) == pytest.approx(-2.97e-12)
    assert lock_rule.preset_error(1.22e-12, 5, 0.35e-12) == pytest.approx(-0.53e-12)
    assert lock_rule.preset_error(1.22e-12, -5, 0.35e-12) == pytest.approx(2.97e-12)
    assert lock_rule.preset_error(1.22e-12, 2, 0.35e-12) == pytest.approx(0.52e-12)


def test_dac_low_skew_high_first_early_passes():
    # DAC 2 LSB low (1.22 ps of lag) and SKEW 5 codes high at 0.35 ps a code
    error = lock_rule.preset_error(1.22e-12, 5, 0.35e-12)
    decisions = [1, 1, 0, 1, 0, 1, 1, 0]
    assert lock_rule.turn_opposed(decisions, error)
    # DAC 2 LSB low at 0.61 ps a code walks down to where the lag makes up for SKEW
    target = lock_rule.turn_code(120, error, 0.61e-12)
    assert target == pytest.approx(120 - 0.53 / 0.61)
    assert lock_rule.dac_towards_settled([120, 119], target)
    assert not lock_rule.dac_towards_settled([120, 121], target)
    # the same decisions against a lag alone oppose nothing
    assert not lock_rule.turn_opposed(decisions, 1.22e-12)


def test_sequence_that_never_turns_fails():
    assert not lock_rule.turn_opposed([1] * 40, -2.97e-12)
    assert not lock_rule.turn_opposed([0] * 40, 2.97e-12)
    assert lock_rule.first_turn([1] * 40) is None


def test_turn_index_and_both_signs():
    assert lock_rule.first_turn([0, 0, 0, 1, 0]) == 3
    assert lock_rule.first_turn([1, 0, 1]) == 1
    assert lock_rule.turn_opposed([0, 0, 0, 1, 0], 0.5e-12)
    assert not lock_rule.turn_opposed([0, 0, 0, 1, 0], -0.5e-12)


def test_first_decision_garbled_fails():
    with pytest.raises(MeasureError):
        lock_rule.turn_opposed([1, 0, 2], -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turn_opposed([], -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turn_opposed([1, 0], 0.0)
    with pytest.raises(MeasureError):
        lock_rule.turn_opposed([1, 0], float("nan"))


def test_dac_towards_settled_both_directions():
    assert lock_rule.dac_towards_settled([124, 123, 122, 121], 119.5)
    assert lock_rule.dac_towards_settled([100, 101, 101, 102], 104.2)
    assert not lock_rule.dac_towards_settled([124, 125, 126], 119.5)
    assert not lock_rule.dac_towards_settled([100, 101, 100, 102], 104.2)
    assert not lock_rule.dac_towards_settled([124, 124, 124], 119.5)
    assert not lock_rule.dac_towards_settled([124, 123], 124.0)
    with pytest.raises(MeasureError):
        lock_rule.dac_towards_settled([124], 119.5)
    with pytest.raises(MeasureError):
        lock_rule.dac_towards_settled([124, np.nan], 119.5)


def test_turn_code_signs():
    assert lock_rule.turn_code(124, -2.6e-12, 0.65e-12) == pytest.approx(120.0)
    assert lock_rule.turn_code(124, 1.3e-12, 0.65e-12) == pytest.approx(126.0)
    with pytest.raises(MeasureError):
        lock_rule.turn_code(124, 1.3e-12, -0.65e-12)
    with pytest.raises(MeasureError):
        lock_rule.turn_code(124, "x", 0.65e-12)


# tracking settled

def test_whole_values_without_dither():
    values = lock_rule.whole_values([120, 121, 119], [128, 0, 255], False)
    assert values == pytest.approx([120.5, 121.0, 119 + 255 / 256])


def test_whole_values_follow_the_dithered_accumulator():
    rng = np.random.default_rng(7)
    decisions = rng.integers(0, 2, 45)
    # takeover at 119.5, and one crossing 120.0 from below
    for start in (119 * 256 + 128, 119 * 256 + 250):
        codes, fractions = accumulator(start, decisions)
        expected = (start + np.concatenate([[0], np.cumsum(1 - 2 * decisions)])) / 256
        assert lock_rule.whole_values(codes, fractions, True) == pytest.approx(expected, abs=1e-12)


def test_whole_values_read_from_pin_waveforms():
    decisions = np.array([1, 0] * 10 + [1] * 10 + [0, 0, 1, 0] * 4)
    codes, fractions = accumulator(200 * 256 + 128, decisions)
    edges = 1e-9 + T_REF * np.arange(codes.size)
    moments = edges + 0.9 * T_REF
    t, dac = pins(codes, 9, edges)
    _, fraction = pins(fractions, 8, edges)
    read = lock_rule.whole_values(code_at(t, dac, moments, VDD / 2), code_at(t, fraction, moments, VDD / 2), True)
    expected = (200 * 256 + 128 + np.concatenate([[0], np.cumsum(1 - 2 * decisions)])) / 256
    assert read == pytest.approx(expected, abs=1e-12)
    assert lock_rule.value_move_lsb(read[20:31]) == pytest.approx(-10 / 256)


def test_whole_values_garbled_fail():
    codes, fractions = accumulator(119 * 256 + 128, [1, 0] * 10)
    with pytest.raises(MeasureError):
        lock_rule.whole_values(codes[:-1], fractions, True)
    broken = codes.copy()
    broken[5] += 3
    with pytest.raises(MeasureError):
        lock_rule.whole_values(broken, fractions, True)
    with pytest.raises(MeasureError):
        lock_rule.whole_values(codes, fractions + 256, True)
    with pytest.raises(MeasureError):
        lock_rule.whole_values(codes[:5], fractions[:5], True)
    with pytest.raises(MeasureError):
        lock_rule.whole_values(codes, fractions + 0.5, False)


def test_value_move_and_settled():
    assert lock_rule.value_move_lsb([119.5, 119.6, 119.52]) == pytest.approx(0.02)
    assert lock_rule.value_move_lsb([119.52, 119.6, 119.5]) == pytest.approx(-0.02)
    assert lock_rule.settled(0.5, 4 / 256)
    assert lock_rule.settled(0.5, -7 / 256)
    assert not lock_rule.settled(0.5, 8 / 256)
    assert not lock_rule.settled(0.5, -8 / 256)
    assert not lock_rule.settled(0.25, 0.0)
    assert not lock_rule.settled(0.75, 0.0)
    assert lock_rule.early_share([1, 0, 0, 0]) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        lock_rule.value_move_lsb([119.5])
    with pytest.raises(MeasureError):
        lock_rule.early_share([1, 0.5])


def test_exact_cycles():
    assert lock_rule.exact_cycles([16] * 32, 16)
    assert not lock_rule.exact_cycles([16] * 31 + [17], 16)
    assert not lock_rule.exact_cycles([15] + [16] * 31, 16)
    with pytest.raises(MeasureError):
        lock_rule.exact_cycles([], 16)


# skew servo

def test_skip_reads_dithered():
    cycles = np.arange(16, 60, 4)
    turned = [0, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0]
    assert lock_rule.skip_reads_dithered(turned, cycles, 56)
    assert not lock_rule.skip_reads_dithered(turned, cycles, 32)
    assert not lock_rule.skip_reads_dithered([0] * 7 + [1] * 4, cycles, 56)
    assert not lock_rule.skip_reads_dithered([0] * 11, cycles, 56)
    assert not lock_rule.skip_reads_dithered([0, 1, 0], cycles[:3], 56)
    assert not lock_rule.skip_reads_dithered([], [], 56)
    with pytest.raises(MeasureError):
        lock_rule.skip_reads_dithered(turned, cycles[:-1], 56)
    with pytest.raises(MeasureError):
        lock_rule.skip_reads_dithered(turned, cycles[::-1], 56)


def test_code_step_known_answer():
    holds = [8, 6, 6]
    delays = np.concatenate([np.full(8, 20e-12), np.full(6, 21.75e-12), np.full(6, 20e-12)])
    assert lock_rule.code_step(delays, holds, 2, 100, 105) == pytest.approx(0.35e-12)
    assert lock_rule.code_step(delays, holds, 2, 105, 100) == pytest.approx(-0.35e-12)
    # a steady ramp of the rail falls out
    ramp = delays + 0.01e-12 * np.arange(20)
    assert lock_rule.code_step(ramp, holds, 2, 100, 105) == pytest.approx(0.35e-12, abs=0.005e-12)
    # settling pulses at the start of a hold are left out
    late = delays.copy()
    late[8:10] = 30e-12
    assert lock_rule.code_step(late, holds, 2, 100, 105) == pytest.approx(0.35e-12)


def test_code_step_garbled_fails():
    delays = np.full(20, 20e-12)
    with pytest.raises(MeasureError):
        lock_rule.code_step(delays[:-1], [8, 6, 6], 2, 100, 105)
    with pytest.raises(MeasureError):
        lock_rule.code_step(delays, [8, 6, 6], 7, 100, 105)
    with pytest.raises(MeasureError):
        lock_rule.code_step(delays, [8, 6, 6], 2, 100, 100)
    delays[3] = np.nan
    with pytest.raises(MeasureError):
        lock_rule.code_step(delays, [8, 6, 6], 2, 100, 105)


# lock-gated figures

def lock_edges(detune=0.0, cycles=32, n=16):
    return 1e-9 + np.arange(cycles * n) * (T_REF / n) * (1 + detune)


DETECTOR = {"static_phase_residual_mean_ps": -0.2, "static_phase_residual_3sigma_ps": 0.6}


def test_unlocked_run_gives_no_spur():
    figures = lock_rule.locked_figures(False, 0.3, DETECTOR, lock_edges(), 400e6)
    assert "spur_dbc" not in figures
    assert "static_phase_ps" not in figures
    assert lock_rule.locked_figures(0, 0.3, {}, [], 400e6) == {}


def test_locked_run_gives_spur_and_static_phase():
    figures = lock_rule.locked_figures(True, -0.3, DETECTOR, lock_edges(), 400e6)
    assert figures["static_phase_ps"] == pytest.approx(1.1)
    assert figures["static_phase_loop_ps"] == pytest.approx(0.3)
    assert np.isfinite(figures["spur_dbc"])


def test_static_phase_adds_magnitudes():
    assert lock_rule.static_phase_ps(0.3, 0.2, 0.6) == pytest.approx(1.1)
    assert lock_rule.static_phase_ps(-0.3, -0.2, 0.6) == pytest.approx(1.1)
    assert lock_rule.static_phase_ps(0.6, 0.0, 0.3) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        lock_rule.static_phase_ps(0.3, 0.2, -0.6)
    with pytest.raises(MeasureError):
        lock_rule.static_phase_ps(0.3, None, 0.6)


def test_locked_run_with_missing_residual_fails():
    with pytest.raises(MeasureError):
        lock_rule.locked_figures(True, 0.3, {"static_phase_residual_3sigma_ps": 0.6}, lock_edges(), 400e6)


def test_locked_run_with_unknown_residual_gives_spur_alone():
    unknown = {"static_phase_residual_mean_ps": float("inf"), "static_phase_residual_3sigma_ps": float("inf")}
    figures = lock_rule.locked_figures(True, 0.3, unknown, lock_edges(), 400e6)
    assert "static_phase_ps" not in figures
    assert np.isfinite(figures["spur_dbc"])
    assert figures["static_phase_loop_ps"] == pytest.approx(0.3)
    # one infinite half alone is a garbled input
    with pytest.raises(MeasureError):
        lock_rule.locked_figures(True, 0.3, dict(unknown, static_phase_residual_3sigma_ps=0.6), lock_edges(), 400e6)
