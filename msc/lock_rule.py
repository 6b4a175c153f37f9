"""The loop bench's lock rule in pieces, and the figures that only a locked run gives."""

import numpy as np

from msc.measure import MeasureError, spur_dbc
from msc.measure import _series as _numbers

CORRECTION_CHANGE_PS = 0.5
SHARE_LOW = 0.3
SHARE_HIGH = 0.7
VALUE_MOVE_LSB = 1 / 32
FRACTION_STEPS = 256
DITHER_READS = 4


def _bits(name, values, minimum=1):
    array = _numbers(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _integers(name, values, low, high, minimum=1):
    array = _numbers(name, values, minimum)
    if np.any(array != np.round(array)) or array.min() < low or array.max() > high:
        raise MeasureError(f"{name} must hold whole numbers from {low} to {high}")
    return array.astype(int)


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


# ring cycles and correction

def exact_cycles(counts, n):
    return bool(np.all(_integers("counts", counts, 0, 10 * n) == n))


# tracking settled

def early_share(decisions):
    return float(_bits("decisions", decisions).mean())


def whole_values(codes, fractions, dithered):
    """The accumulator's whole value (code plus fraction, in LSB) at each cycle of one stretch.

    Without dither the DAC pins carry the value's code. With it they carry the code or the code plus one,
    as the fraction's carry falls, so the code comes from the fraction unwrapped along the stretch and
    set to the nearest whole number of LSB that puts its mean on the pins' mean. A stretch must not hold
    a load or a lock-gear takeover, where the value jumps.
    """
    codes = _integers("codes", codes, 0, 511)
    fractions = _integers("fractions", fractions, 0, FRACTION_STEPS - 1)
    if codes.size != fractions.size:
        raise MeasureError(f"codes has {codes.size} cycles, fractions has {fractions.size}")
    if not dithered:
        return codes + fractions / FRACTION_STEPS
    if codes.size < 8:
        raise MeasureError("a dithered stretch needs at least 8 cycles to set its code")
    unwrapped = np.unwrap(fractions.astype(float), period=FRACTION_STEPS) / FRACTION_STEPS
    values = unwrapped + np.round(np.mean(codes) - np.mean(unwrapped))
    carries = codes - np.floor(values)
    if not np.all((carries == 0) | (carries == 1)):
        bad = int(np.nonzero((carries != 0) & (carries != 1))[0][0])
        raise MeasureError(f"the DAC code {codes[bad]} at cycle {bad} of the stretch does not follow the fraction")
    return values


def value_move_lsb(values):
    """Move of the whole value from the window's first cycle to its last."""
    values = _numbers("values", values, 2)
    return float(values[-1] - values[0])


def settled(share, move):
    return SHARE_LOW <= _number("share", share) <= SHARE_HIGH and abs(_number("move", move)) < VALUE_MOVE_LSB


# first decisions

def preset_error(dac_drift, skew_offset, skew_step):
    """How far the ring lags the latch clock per period at the presets, in seconds.

    dac_drift is the free ring's lag per reference period at the DAC preset (positive when slow),
    skew_offset the SKEW preset's codes above the null and skew_step LCLK's delay per code. A later
    LCLK sees the ring earlier, so it takes away from the lag.
    """
    return _number("dac_drift", dac_drift) - _number("skew_offset", skew_offset) * _number("skew_step", skew_step)


def turn_code(preset, error, drift_per_code):
    """The DAC code at which the preset error is made up, SKEW still at its preset.

    drift_per_code is how much less the ring lags per period for one code up.
    """
    step = _number("drift_per_code", drift_per_code)
    if step <= 0:
        raise MeasureError("a code up must take lag away")
    return _number("preset", preset) + _number("error", error) / step


def first_turn(decisions):
    """Index of the first decision that differs from the first one, or None."""
    decisions = _bits("decisions", decisions)
    changes = np.nonzero(decisions != decisions[0])[0]
    return int(changes[0]) if changes.size else None


# The pulses after the first still pull the ring in from its quarter-period start, so for a while the
# decisions read EARLY whatever the preset. In the recorded loop runs at tt (N = 16, schematic) the edge
# after the reference reached its settled 113 ps at cycle 9 with both presets above and at cycle 7 with
# both below, where the decisions of cycles 4 to 6 read EARLY against a late preset error.
AFTER_EFFECT_DECISIONS = 5


def settled_turn(decisions, after=AFTER_EFFECT_DECISIONS):
    """Index of the first decision past the acquisition's after-effect that differs from the one the stretch opens with, or None."""
    if not isinstance(after, (int, np.integer)) or after < 0:
        raise MeasureError(f"after must be a whole number of decisions, not {after!r}")
    turn = first_turn(_bits("decisions", decisions, after + 1)[after:])
    return after + turn if turn is not None else None


def turned_on_preset_side(decisions, values, loaded, error, after=AFTER_EFFECT_DECISIONS):
    """Whether the decisions turned past the after-effect with the DAC on the side of its preset that the preset error gives.

    decisions and values hold the decision and the accumulator's whole value of each reference cycle, from
    the first judged decision to the end of the first gear, and loaded is the whole value before the first
    of them acted. At a turn the DAC stands at the end of a walk, so a lagging ring (error above zero) must
    turn above the loaded value and a leading one below it. An accumulator that counts the wrong way walks
    away from its preset and never turns.
    """
    decisions = _bits("decisions", decisions, after + 1)
    values = _numbers("values", values, after + 1)
    if values.size != decisions.size:
        raise MeasureError(f"decisions has {decisions.size} cycles, values has {values.size}")
    error = _number("error", error)
    if error == 0:
        raise MeasureError("a preset error of zero has no sign to make up")
    loaded = _number("loaded", loaded)
    turn = settled_turn(decisions, after)
    return turn is not None and bool((values[turn] - loaded) * np.sign(error) > 0)


# skew servo

def skip_reads_dithered(reads, read_cycles, held_cycle):
    """Whether the skip reads changed sign before SKEW was held, and the last few still hold both signs.

    read_cycles gives the cycle of each read. Fewer reads than that is a servo that did not dither.
    """
    reads = np.asarray(reads)
    if reads.size == 0 and np.asarray(read_cycles).size == 0:
        return False
    reads = _bits("reads", reads)
    read_cycles = _numbers("read_cycles", read_cycles)
    if read_cycles.size != reads.size or np.any(np.diff(read_cycles) <= 0):
        raise MeasureError("read_cycles must give one rising cycle per read")
    if reads.size < DITHER_READS:
        return False
    turn = first_turn(reads)
    return turn is not None and read_cycles[turn] < held_cycle and len(set(reads[-DITHER_READS:])) == 2


def code_step(delays, holds, settled_count, low, high):
    """Delay per code from a run that holds code low, then high, then low again, holds[j] pulses each.

    Each hold gives the mean of its last settled_count delays, and the two holds at low are averaged,
    which takes a steady drift out of the step.
    """
    delays = _numbers("delays", delays, 3)
    holds = _integers("holds", holds, 1, delays.size)
    if holds.size != 3 or holds.sum() != delays.size:
        raise MeasureError(f"three holds must cover the {delays.size} delays, got {holds.tolist()}")
    if not 1 <= settled_count <= holds.min():
        raise MeasureError(f"{settled_count} settled pulses do not fit in holds of {holds.tolist()}")
    if high == low:
        raise MeasureError("the two codes are the same")
    ends = np.cumsum(holds)
    before, during, after = (delays[end - settled_count:end].mean() for end in ends)
    return float((during - (before + after) / 2) / (high - low))


# lock-gated figures

def static_phase_ps(held_ps, residual_mean_ps, residual_3sigma_ps):
    spread = _number("residual_3sigma_ps", residual_3sigma_ps)
    if spread < 0:
        raise MeasureError("a three-sigma spread cannot be negative")
    return abs(_number("held_ps", held_ps)) + abs(_number("residual_mean_ps", residual_mean_ps)) + spread


def locked_figures(locked, held_ps, detector, lock_edges, f_ref):
    """Spur and static phase of a locked run; a run that is not locked gives neither.

    A residual over seeds that is infinite (a seed bounded, coarse or unread) is unknown, and then the
    run gives no static phase either.
    """
    if not locked:
        return {}
    missing = [name for name in ("static_phase_residual_mean_ps", "static_phase_residual_3sigma_ps") if name not in detector]
    if missing:
        raise MeasureError(f"the detector figures lack {', '.join(missing)}")
    figures = {"static_phase_loop_ps": abs(_number("held_ps", held_ps)), "spur_dbc": spur_dbc(lock_edges, f_ref)}
    mean, spread = detector["static_phase_residual_mean_ps"], detector["static_phase_residual_3sigma_ps"]
    if not (mean == float("inf") and spread == float("inf")):
        figures["static_phase_ps"] = static_phase_ps(held_ps, mean, spread)
    return figures
