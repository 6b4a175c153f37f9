from pathlib import Path

import numpy as np
import pytest

from msc import lock_rule
from msc.measure import MeasureError, code_at, decision_figures, settling_ps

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
    # the first gear ran to cycle 44 on that commit and stepped whole codes, so the codes are its values
    gear = slice(inject + 1, 44)
    dac = table["dac"]
    assert inject + 1 + lock_rule.settled_turn(early[gear]) == 11
    assert dac[11] == 122
    assert lock_rule.turned_on_preset_side(early[gear], dac[gear], dac[inject], error)
    target = lock_rule.turn_code(keys["dac_preset"], error, keys["dac_drift_per_code_ps"] * 1e-12)
    assert target == pytest.approx(119.75, abs=0.01)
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


# loop runs at tt, N = 16, with the presets of each sign and with the tracking sign reversed

ABOVE = "loop_tt_presets_above.txt"
BELOW = "loop_tt_presets_below.txt"
REVERSED = "loop_tt_tracking_reversed.txt"


def recorded_error(keys):
    return lock_rule.preset_error(keys["preset_dac_drift_ps"] * 1e-12, keys["skew_preset"] - keys["null_code"],
                                  keys["skew_step_ps"] * 1e-12)


def first_gear_of(name):
    """Judged decisions, whole values and the loaded value of a recorded run's first gear."""
    keys, table = case(name)
    inject, dither = int(keys["inject_cycle"]), int(keys["dither_start"])
    whole = np.concatenate([lock_rule.whole_values(table["dac"][:dither], table["fraction"][:dither], False),
                            lock_rule.whole_values(table["dac"][dither:], table["fraction"][dither:], True)])
    gear = slice(inject + 1, int(keys["gear_cycles"][1]))
    return table["early"][gear], whole[gear], whole[inject], whole


def lock_pieces(name, after=lock_rule.AFTER_EFFECT_DECISIONS):
    """Every piece of the lock rule, read from a recorded loop run as the loop bench reads it."""
    keys, table = case(name)
    first, last = (int(value) for value in keys["lock_window"])
    inject, lock_gain = int(keys["inject_cycle"]), int(keys["lock_gain_cycle"])
    early = table["early"]
    decisions, values, loaded, whole = first_gear_of(name)
    enabled = table["pulsed"][inject:lock_gain + 2] == 1
    skipped = np.nonzero(~enabled)[0] + inject
    return {"exact_cycles": lock_rule.exact_cycles(table["ring_cycles"][first:last], 16),
            "correction_steady": settling_ps(np.array(keys["window_corrections_ps"]) * 1e-12) < lock_rule.CORRECTION_CHANGE_PS,
            "window_settled": lock_rule.settled(lock_rule.early_share(early[first:last]),
                                                lock_rule.value_move_lsb(whole[first:last + 1])),
            "turned_on_preset_side": lock_rule.turned_on_preset_side(decisions, values, loaded, recorded_error(keys), after),
            "skip_reads_dithered": lock_rule.skip_reads_dithered(early[skipped + 1], skipped + 1, lock_gain)}


def test_recorded_preset_errors_and_the_early_first_decision():
    for name, sign in ((ABOVE, -1), (BELOW, +1), (REVERSED, -1)):
        keys, table = case(name)
        error = recorded_error(keys)
        assert error == pytest.approx(keys["preset_error_ps"] * 1e-12, rel=1e-4)
        assert np.sign(error) == sign
        # the first judged decision reads EARLY whichever way the preset leans
        assert table["early"][int(keys["inject_cycle"]) + 1] == 1
    assert recorded_error(case(BELOW)[0]) == pytest.approx(2.259e-12, abs=0.001e-12)


def test_presets_above_lock():
    pieces = lock_pieces(ABOVE)
    assert all(pieces.values()), pieces
    decisions, values, loaded, _ = first_gear_of(ABOVE)
    assert lock_rule.settled_turn(decisions) == 9
    assert (values[9], loaded) == (207.5, 209.5)


def test_presets_below_lock():
    pieces = lock_pieces(BELOW)
    assert all(pieces.values()), pieces
    decisions, values, loaded, _ = first_gear_of(BELOW)
    assert lock_rule.settled_turn(decisions) == 11
    assert (values[11], loaded) == (209.5, 205.5)


def test_reversed_tracking_fails():
    pieces = lock_pieces(REVERSED)
    assert not all(pieces.values())
    assert not pieces["turned_on_preset_side"]
    assert not pieces["window_settled"]
    decisions, values, loaded, _ = first_gear_of(REVERSED)
    assert lock_rule.settled_turn(decisions) is None
    assert values[-1] > loaded + 20


def test_after_effect_length_from_the_recorded_runs():
    # below, the decisions of cycles 4 to 6 read EARLY against a late preset and walk the DAC down
    for after in range(3):
        assert not lock_pieces(BELOW, after)["turned_on_preset_side"]
    for after in range(3, 10):
        assert lock_pieces(ABOVE, after)["turned_on_preset_side"]
        assert lock_pieces(BELOW, after)["turned_on_preset_side"]
        assert not lock_pieces(REVERSED, after)["turned_on_preset_side"]
    assert 3 <= lock_rule.AFTER_EFFECT_DECISIONS < 10


# first decisions

def test_preset_error_known_answer_and_signs():
    assert lock_rule.preset_error(-1.22e-12, 5, 0.35e-12) == pytest.approx(-2.97e-12)
    assert lock_rule.preset_error(1.22e-12, 5, 0.35e-12) == pytest.approx(-0.53e-12)
    assert lock_rule.preset_error(1.22e-12, -5, 0.35e-12) == pytest.approx(2.97e-12)
    assert lock_rule.preset_error(1.22e-12, 2, 0.35e-12) == pytest.approx(0.52e-12)


def first_gear(loaded, decisions):
    """Judged decisions and whole values of a first gear at 1 LSB a decision.

    decisions[0] is the unjudged decision at the first pulse, which acts at the next edge like the others.
    """
    decisions = np.asarray(decisions)
    return decisions[1:], loaded + np.cumsum(1 - 2 * decisions)[:-1]


def test_dac_low_skew_high_turns_below_the_preset():
    # DAC 2 LSB low (1.22 ps of lag) and SKEW 5 codes high at 0.35 ps a code leave the ring leading
    error = lock_rule.preset_error(1.22e-12, 5, 0.35e-12)
    target = lock_rule.turn_code(120, error, 0.61e-12)
    assert target == pytest.approx(120 - 0.53 / 0.61)
    # EARLY through the after-effect and past the target, then back up to it
    decisions, values = first_gear(120.5, [1] * 6 + [0] * 5 + [1, 0, 1, 0])
    assert lock_rule.settled_turn(decisions) == 10
    assert values[10] == 119.5
    assert lock_rule.turned_on_preset_side(decisions, values, 120.5, error)
    # the same walk against a lag alone turns on the wrong side
    assert not lock_rule.turned_on_preset_side(decisions, values, 120.5, 1.22e-12)


def test_late_preset_turns_above_the_preset_past_the_after_effect():
    error = lock_rule.preset_error(1.22e-12, -5, 0.35e-12)
    # four EARLY decisions of the after-effect, then LATE up to the target near 125.4
    decisions, values = first_gear(120.5, [1] * 4 + [0] * 9 + [1, 0])
    assert lock_rule.settled_turn(decisions) == 12
    assert values[12] == 125.5
    assert lock_rule.turned_on_preset_side(decisions, values, 120.5, error)
    assert not lock_rule.turned_on_preset_side(decisions, values, 120.5, -error)
    # read from the second judged decision, the after-effect's own turn sits below the preset
    assert lock_rule.settled_turn(decisions, after=2) == 3
    assert not lock_rule.turned_on_preset_side(decisions, values, 120.5, error, after=2)


def test_sequence_that_never_turns_fails():
    # an accumulator counting the wrong way walks up on EARLY and the ring stays early
    decisions, values = [1] * 40, 120.5 + np.arange(1, 41)
    assert lock_rule.settled_turn(decisions) is None
    assert not lock_rule.turned_on_preset_side(decisions, values, 120.5, -2.97e-12)
    assert not lock_rule.turned_on_preset_side([0] * 40, 120.5 - np.arange(1, 41), 120.5, 2.97e-12)
    assert lock_rule.first_turn([1] * 40) is None


def test_turn_index_and_both_signs():
    assert lock_rule.first_turn([0, 0, 0, 1, 0]) == 3
    assert lock_rule.first_turn([1, 0, 1]) == 1
    assert lock_rule.settled_turn([1, 1, 1, 1, 1, 0, 0, 1]) == 7
    assert lock_rule.settled_turn([1, 1, 1, 0, 0, 0, 1], after=3) == 6
    assert lock_rule.settled_turn([0, 0, 0, 1, 0], after=0) == 3
    assert lock_rule.settled_turn([1, 1, 1, 1, 1, 0, 0, 0]) is None
    assert lock_rule.turned_on_preset_side([1, 1, 0, 0, 1], [119.5, 118.5, 117.5, 118.5, 119.5], 120.5, -0.5e-12, after=1)
    assert not lock_rule.turned_on_preset_side([1, 1, 0, 0, 1], [119.5, 118.5, 117.5, 118.5, 119.5], 120.5, 0.5e-12, after=1)
    assert lock_rule.turned_on_preset_side([0, 0, 1, 1, 0], [121.5, 122.5, 123.5, 122.5, 121.5], 120.5, 0.5e-12, after=1)
    assert not lock_rule.turned_on_preset_side([0, 0, 1, 1, 0], [121.5, 122.5, 123.5, 122.5, 121.5], 120.5, -0.5e-12, after=1)
    # a turn on the loaded value itself is on neither side
    assert not lock_rule.turned_on_preset_side([1, 0, 1], [119.5, 120.5, 119.5], 120.5, 0.5e-12, after=0)


def test_first_gear_garbled_fails():
    decisions, values = first_gear(120.5, [1] * 6 + [0] * 5 + [1, 0, 1, 0])
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(np.where(decisions == 1, 2, 0), values, 120.5, -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions, values[:-1], 120.5, -1e-12)
    broken = values.astype(float)
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions, broken, 120.5, -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions, values, 120.5, 0.0)
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions, values, 120.5, float("nan"))
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions, values, None, -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side(decisions[:5], values[:5], 120.5, -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.turned_on_preset_side([], [], 120.5, -1e-12)
    with pytest.raises(MeasureError):
        lock_rule.settled_turn(decisions, after=-1)
    with pytest.raises(MeasureError):
        lock_rule.settled_turn(decisions, after=2.5)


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
