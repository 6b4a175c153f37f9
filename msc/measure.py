"""Waveform measurements shared by the benches (times in seconds)."""

from typing import NamedTuple

import numpy as np

BANDS = 16
FIRST_DECISIONS = 8


class MeasureError(ValueError):
    pass


class Decisions(NamedTuple):
    share: float
    first_miss: int | None


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    return array


def _decisions(name, values, early, increasing=False):
    """values and early as arrays of one length, early holding only 0 and 1."""
    values = _edges(name, values, 2) if increasing else _series(name, values, 2)
    early = _series("early", early, 2)
    if values.size != early.size:
        raise MeasureError(f"{name} has {values.size} entries, early has {early.size}")
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early must hold only 0 and 1")
    return values, early


def _waveform(t, v):
    t = _edges("t", t, 2)
    v = _series("v", v, 2)
    if v.size != t.size:
        raise MeasureError(f"t has {t.size} points, v has {v.size}")
    return t, v


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def crossings(t, v, level, edge):
    t, v = _waveform(t, v)
    level = _scalar("level", level)

    # A sample exactly on the level counts as below, so a touch from below
    # gives no edge and rises and falls always alternate.
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falls_with_hysteresis(t, v, band):
    """Falls of v through 0 that go from above +band to below -band, each at its zero crossing.

    A pulse pins P1 and P3 both near VSS, where their difference can touch 0 again within a few mV, so a
    plain zero crossing counted such a touch as one more ring edge.
    """
    t, v = _waveform(t, v)
    band = _scalar("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, not {band}")
    state = np.where(v > band, 1, np.where(v < -band, -1, 0))
    outside = np.nonzero(state)[0]
    turns = np.nonzero((state[outside][:-1] == 1) & (state[outside][1:] == -1))[0]
    highs, lows = t[outside[turns]], t[outside[turns + 1]]

    # the last fall through 0 before v reaches -band
    falls = crossings(t, v, 0.0, "fall")
    last = np.searchsorted(falls, lows, side="left") - 1
    if np.any(last < 0) or np.any(falls[last] < highs):
        raise MeasureError("no zero crossing between the two sides of the band")
    return falls[last]


def count_per_period(ref_edges, edges):
    ref_edges = _edges("ref_edges", ref_edges, 2)
    edges = _edges("edges", edges, 0)
    return np.diff(np.searchsorted(edges, ref_edges, side="left"))


def corrections(ref_edges, ring_edges, n):
    ref_edges = _edges("ref_edges", ref_edges, 2)
    ring_edges = _edges("ring_edges", ring_edges, 2)
    if not isinstance(n, (int, np.integer)) or n < 3:
        # below three periods the median no longer rejects the one stretched period
        raise MeasureError(f"n must be an integer of at least 3, not {n!r}")

    first = np.searchsorted(ring_edges, ref_edges, side="left")
    result = np.empty(ref_edges.size - 1)
    for k in range(ref_edges.size - 1):
        start, stop = first[k], first[k + 1]
        if stop >= ring_edges.size:
            raise MeasureError(f"reference period {k} has no ring edge after its end")
        if stop - start != n:
            raise MeasureError(f"reference period {k} holds {stop - start} ring periods, not {n}")
        periods = np.diff(ring_edges[start:stop + 1])
        result[k] = (ring_edges[stop] - ring_edges[start]) - n * np.median(periods)
    return result


def settling_ps(corrections):
    corrections = _series("corrections", corrections, 2)

    # An odd middle value is left out so that both halves weigh the same.
    half = corrections.size // 2
    return abs(corrections[-half:].mean() - corrections[:half].mean()) * 1e12


def static_phase_ps(corrections):
    return abs(_series("corrections", corrections).mean()) * 1e12


def spur_dbc(edges, f_ref):
    edges = _edges("edges", edges, 8)
    f_ref = _scalar("f_ref", f_ref)
    if f_ref <= 0:
        raise MeasureError(f"f_ref must be positive, not {f_ref}")

    # ideal clock
    index = np.arange(edges.size, dtype=float)
    period = np.polyfit(index, edges, 1)[0]
    f_out = 1.0 / period

    # whole reference periods
    ratio = f_out / f_ref
    windows = [(edges.size - offset) / ratio for offset in (0, 1)]
    whole = [w for w in windows if round(w) >= 1 and abs(w - round(w)) * ratio < 0.5]
    if not whole:
        raise MeasureError(f"{edges.size} edges at {ratio:.3f} per reference period "
                           "do not cover a whole number of reference periods")

    # The line is fitted with the sine and cosine, because over a finite
    # record a ramp and a sine are not orthogonal.
    angle = 2 * np.pi * f_ref * edges
    basis = np.column_stack([np.ones_like(index), index, np.sin(angle), np.cos(angle)])
    coefficients = np.linalg.lstsq(basis, edges, rcond=None)[0]
    amplitude = np.hypot(coefficients[2], coefficients[3])
    beta = 2 * np.pi * f_out * amplitude
    if not beta > 0:
        raise MeasureError("no phase modulation resolved at f_ref")
    return 20 * np.log10(beta / 2)


def duty_pct(t, v, level):
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges at {level} V, a whole cycle needs 2")

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{falls.size} falling edges inside {rises.size - 1} cycles")
    high = falls - rises[:-1]
    return high.sum() / (rises[-1] - rises[0]) * 100


def power_mw(t, i_supply, vdd, t0, t1):
    t = _edges("t", t, 2)
    current = _series("i_supply", i_supply, 2)
    if current.size != t.size:
        raise MeasureError(f"t has {t.size} points, i_supply has {current.size}")
    vdd, t0, t1 = (_scalar(name, value) for name, value in (("vdd", vdd), ("t0", t0), ("t1", t1)))
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    # Window ends may miss the first or last time point by rounding, so they are
    # clipped within a part in 1e9 of the run.
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise MeasureError(f"window [{t0}, {t1}] is not inside the run [{t[0]}, {t[-1]}]")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    samples = np.interp(times, t, current)
    average = np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (t1 - t0)
    power = -vdd * average * 1e3

    # A supply that delivers nothing is the wrong source or a sign slip.
    if not power > 0:
        raise MeasureError(f"supply delivers {power} mW, its current must be negative")
    return power


def decision_figures(early_bits, detuning_sign):
    bits = _series("early_bits", early_bits, FIRST_DECISIONS)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("early_bits must hold only 0 and 1")
    if detuning_sign not in (1, -1):
        raise MeasureError(f"detuning_sign must be +1 or -1, not {detuning_sign!r}")

    # A fast ring reads early, and an early decision slows it down.
    against = bits == (1 if detuning_sign == 1 else 0)
    misses = np.nonzero(~against)[0]
    return Decisions(float(against[:FIRST_DECISIONS].mean()), int(misses[0]) if misses.size else None)


def band_figures(f_low, f_high):
    f_low = _series("f_low", f_low)
    f_high = _series("f_high", f_high)
    for name, array in (("f_low", f_low), ("f_high", f_high)):
        if array.size != BANDS:
            raise MeasureError(f"{name} holds {array.size} bands, not {BANDS}")

    step = f_low[:-1] - f_low[1:]
    if np.any(step <= 0):
        raise MeasureError(f"band order broken: f_low does not fall from band {int(np.argmin(step))} to the next")
    width = f_high - f_low
    overlap = (f_high[1:] - f_low[:-1]) / step
    span = np.minimum(width[:-1], width[1:]) / step
    return {
        "f_low_ghz": float(f_low.min()),
        "f_high_ghz": float(f_high.max()),
        "step_ghz": step,
        "overlap_steps": overlap,
        "span_steps": span,
        "overlap_min_steps": float(overlap.min()),
        "dac_span_steps": float(span.min()),
    }


def delays_after(ref_edges, edges):
    """Time from each reference edge to the first edge at or after it."""
    ref_edges = _edges("ref_edges", ref_edges, 1)
    edges = _edges("edges", edges, 1)
    index = np.searchsorted(edges, ref_edges, side="left")
    if np.any(index >= edges.size):
        raise MeasureError("a reference edge has no edge after it")
    return edges[index] - ref_edges


def free_phase(edges, start, stop, at):
    """Median period of the edges in [start, stop), and where the last of them falls after time at, modulo that period."""
    edges = _edges("edges", edges, 1)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} edges between {start:.4g} s and {stop:.4g} s, need 4")
    period = float(np.median(np.diff(inside)))
    return (inside[-1] - _scalar("at", at)) % period, period


def wrap(value, period):
    """value moved into [-period/2, period/2)."""
    period = _scalar("period", period)
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    return (_scalar("value", value) + period / 2) % period - period / 2


def code_at(t, pins, moments, level):
    """The binary code on pins (least significant first) at each moment."""
    moments = _series("moments", moments, 1)
    if not len(pins):
        raise MeasureError("no pins")
    code = np.zeros(moments.size, dtype=int)
    for bit, v in enumerate(pins):
        time, volts = _waveform(t, v)
        if moments.min() < time[0] or moments.max() > time[-1]:
            raise MeasureError("a moment lies outside the waveform")
        code |= (np.interp(moments, time, volts) > _scalar("level", level)).astype(int) << bit
    return code


def held_phase(f_floor, mean_code, slope, n, t_ref):
    """Phase the pulses hold back each reference period, from the free-running ring at the loop's mean code.

    f_floor is the free-running frequency at the code below mean_code and slope the frequency of one code
    step, both in Hz. Positive means the free ring is fast.
    """
    f_floor, mean_code, slope, t_ref = (_scalar(name, value) for name, value in
                                        (("f_floor", f_floor), ("mean_code", mean_code), ("slope", slope), ("t_ref", t_ref)))
    if f_floor <= 0 or slope <= 0 or t_ref <= 0 or n < 1:
        raise MeasureError("f_floor, slope, t_ref and n must be positive")
    frequency = f_floor + (mean_code - np.floor(mean_code)) * slope
    return t_ref - n / frequency


# injection bench

class PulseResponse(NamedTuple):
    phase: np.ndarray
    correction: np.ndarray
    period: np.ndarray


def pulse_response(edges, starts, releases, fit=3):
    """What each pulse did to the ring, from one kind of ring edge.

    The free ring's edges before a pulse starts are fitted by a line and carried past the pulse's release.
    phase is where the free ring's next edge would have fallen after the release, and correction is the
    first real edge after the release less that prediction, wrapped into half a period either side
    (positive delays the ring).
    """
    edges = _edges("edges", edges, fit + 2)
    starts = _edges("starts", starts, 1)
    releases = _edges("releases", releases, 1)
    if starts.size != releases.size or np.any(releases <= starts):
        raise MeasureError("every pulse needs a start and a later release")
    if np.any(starts[1:] <= releases[:-1]):
        raise MeasureError("pulses overlap")
    if not isinstance(fit, (int, np.integer)) or fit < 2:
        raise MeasureError(f"fit must be an integer of at least 2, not {fit!r}")

    phase, correction, period = (np.empty(starts.size) for _ in range(3))
    for k, (start, release) in enumerate(zip(starts, releases)):
        before = edges[edges < start][-(fit + 1):]
        if before.size < fit + 1 or (k and before[0] <= releases[k - 1]):
            raise MeasureError(f"pulse {k} has fewer than {fit + 1} free edges before it")
        slope, intercept = np.polyfit(np.arange(before.size), before, 1)
        steps = np.ceil((release - intercept) / slope)
        predicted = intercept + steps * slope
        after = edges[edges >= release]
        if not after.size or (k + 1 < starts.size and after[0] >= starts[k + 1]):
            raise MeasureError(f"pulse {k} has no ring edge after its release")
        shift = after[0] - predicted
        correction[k] = (shift + slope / 2) % slope - slope / 2
        phase[k] = predicted - release
        period[k] = slope
    return PulseResponse(phase, correction, period)


def response_null(phase, correction):
    """Phase at which the correction passes zero going down, the phase that the pulse leaves alone.

    phase must not wrap within the pulses given. Of several downward passes the one with the smallest
    step is taken, since a pulse that falls behind can leave the correction flat or turning.
    """
    phase = _series("phase", phase, 2)
    correction = _series("correction", correction, 2)
    if phase.size != correction.size:
        raise MeasureError(f"phase has {phase.size} values, correction has {correction.size}")
    order = np.argsort(phase)
    phase, correction = phase[order], correction[order]
    down = np.nonzero((correction[:-1] >= 0) & (correction[1:] < 0))[0]
    if not down.size:
        raise MeasureError("the correction never passes zero going down")
    k = down[np.argmin(correction[down] - correction[down + 1])]
    fraction = correction[k] / (correction[k] - correction[k + 1])
    return float(phase[k] + fraction * (phase[k + 1] - phase[k]))


def phase_error(phase, null, period):
    """How early the ring is at the pulse against the null (positive is a fast ring), wrapped into a period."""
    phase = _series("phase", phase, 1)
    null = _scalar("null", null)
    period = _scalar("period", period)
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    return (null - phase + period / 2) % period - period / 2


def flip_point(values, early):
    """Value at which the decisions turn from LATE (0) below it to EARLY (1) above it, midway between the
    two nearest opposite decisions."""
    values, early = _decisions("values", values, early)
    order = np.argsort(values)
    values, early = values[order], early[order]
    if np.any(np.diff(values) == 0):
        raise MeasureError("two decisions at the same value")
    if early[0] == 1 or early[-1] == 0:
        raise MeasureError(f"decisions do not turn from LATE to EARLY between {values[0]:.4g} and {values[-1]:.4g}")
    turns = np.nonzero(np.diff(early))[0]
    if turns.size != 1:
        raise MeasureError(f"decisions turn {turns.size} times, not once: {early.astype(int).tolist()}")
    return float((values[turns[0]] + values[turns[0] + 1]) / 2)


def settled_on_drift(correction, drift, share, floor, offset=0.0):
    """1 where a pulse's correction keeps up with the drift of the period before it.

    offset is the correction at zero drift, which the pulse's own disturbance of the ring leaves, and is
    taken off first. A pulse keeps up when it falls short of the drift by at most share of it plus
    floor. A correction beyond the drift is no loss of lock.
    """
    correction = _series("correction", correction, 1)
    drift = _series("drift", drift, 1)
    if correction.size != drift.size:
        raise MeasureError(f"correction has {correction.size} values, drift has {drift.size}")
    share, floor, offset = _scalar("share", share), _scalar("floor", floor), _scalar("offset", offset)
    if share < 0 or floor < 0:
        raise MeasureError("share and floor must not be negative")
    shortfall = np.abs(drift) - np.sign(drift) * (correction - offset)
    return (shortfall <= share * np.abs(drift) + floor).astype(int)


def lock_limit(detuning, locked):
    """Largest detuning (magnitude) that a chirp reached with every pulse locked, or 0 if the first was not."""
    detuning = _series("detuning", detuning, 1)
    locked = _series("locked", locked, 1)
    if detuning.size != locked.size:
        raise MeasureError(f"detuning has {detuning.size} entries, locked has {locked.size}")
    if not np.all((locked == 0) | (locked == 1)):
        raise MeasureError("locked must hold only 0 and 1")
    if np.any(np.sign(detuning) != np.sign(detuning[0])) or detuning[0] == 0 or np.any(np.diff(np.abs(detuning)) <= 0):
        raise MeasureError("a chirp must grow in magnitude with one sign")
    lost = np.nonzero(locked == 0)[0]
    reached = lost[0] if lost.size else detuning.size
    return float(abs(detuning[reached - 1])) if reached else 0.0


def skew_figures(codes, delays, low=0, high=255):
    """Largest step per code between adjacent checked codes, and the span from the low to the high code.

    Both in the units of delays. A higher code must delay LCLK, so the span must be positive.
    """
    codes = _series("codes", codes, 2)
    delays = _series("delays", delays, 2)
    if codes.size != delays.size:
        raise MeasureError(f"codes has {codes.size} entries, delays has {delays.size}")
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must be integers in increasing order")
    if codes[0] != low or codes[-1] != high:
        raise MeasureError(f"codes must run from {low} to {high}")
    neighbours = np.nonzero(np.diff(codes) == 1)[0]
    if not neighbours.size:
        raise MeasureError("no two checked codes are adjacent")
    span = delays[-1] - delays[0]
    if not span > 0:
        raise MeasureError(f"the span from code {low} to {high} is {span:.4g}, a higher code must delay LCLK")
    return float(np.max(np.abs(delays[neighbours + 1] - delays[neighbours]))), float(span)


def span_margin_pct(low, high, middle=128, room=127.5):
    """Room of the bank from its middle code against the codes needed, in percent beyond them."""
    low, high, middle, room = (_scalar(name, value) for name, value in
                               (("low", low), ("high", high), ("middle", middle), ("room", room)))
    if low > high:
        raise MeasureError(f"low code {low} is above high code {high}")
    need = max(middle - low, high - middle)
    if not need > 0:
        raise MeasureError(f"codes {low} to {high} lie on one side of {middle}, the spread must reach it")
    return (room / need - 1) * 100


def first_after(t, v, level, edge, starts, window):
    """First crossing of level on the given edge within window after each start."""
    found = crossings(t, v, level, edge)
    starts = _series("starts", starts, 1)
    window = _scalar("window", window)
    result = np.empty(starts.size)
    for k, start in enumerate(starts):
        inside = found[(found >= start) & (found < start + window)]
        if not inside.size:
            raise MeasureError(f"no {edge} through {level:.4g} within {window:.4g} s after {start:.6g} s")
        result[k] = inside[0]
    return result


def split_times(t, a, b, starts, window, high, low):
    """First time within window after each start at which one of a and b is above high and the other below low."""
    t, a = _waveform(t, a)
    _, b = _waveform(t, b)
    if a.size != b.size:
        raise MeasureError(f"a has {a.size} points, b has {b.size}")
    high, low = _scalar("high", high), _scalar("low", low)
    if not high > low:
        raise MeasureError(f"high {high} must lie above low {low}")

    # positive exactly while the two are split
    apart = np.minimum(np.maximum(a, b) - high, low - np.minimum(a, b))
    return first_after(t, apart, 0.0, "rise", starts, window)


def peaks(t, v, windows):
    """Largest value of v in each window (start, stop)."""
    t, v = _waveform(t, v)
    result = []
    for start, stop in windows:
        inside = (t >= start) & (t < stop)
        if not np.any(inside):
            raise MeasureError(f"no sample between {start:.6g} s and {stop:.6g} s")
        result.append(v[inside].max())
    return np.array(result)


def bracket(values, early):
    """Indices of the LATE decision just below the flip and the EARLY one just above it."""
    values = _series("values", values, 2)
    middle = flip_point(values, early)
    below = np.nonzero((values < middle) & (np.asarray(early) == 0))[0]
    above = np.nonzero((values > middle) & (np.asarray(early) == 1))[0]
    return int(below[np.argmax(values[below])]), int(above[np.argmin(values[above])])


def latch_flip(values, early, t, difference, clocks, level):
    """Value at which the latch turns from LATE to EARLY, interpolated between the two nearest opposite decisions.

    difference is the latch's output difference and clocks its clock edges, one per value. Both decisions
    are read at the same time after their clock, the first at which either has grown to level, while the
    regeneration is still exponential in both, so the output difference is proportional to the distance
    from the flip. Where the two readings share a sign the flip is taken midway between the decisions.
    """
    values = _series("values", values, 2)
    clocks = _series("clocks", clocks, 2)
    if clocks.size != values.size:
        raise MeasureError(f"values has {values.size} entries, clocks has {clocks.size}")
    middle = flip_point(values, early)
    low, high = bracket(values, early)

    t, difference = _waveform(t, difference)
    level = _scalar("level", level)
    delay = min(first_after(t, np.abs(difference), level, "rise", [clocks[k]], t[-1] - clocks[k])[0] - clocks[k]
                for k in (low, high))
    at_low, at_high = np.interp([clocks[low] + delay, clocks[high] + delay], t, difference)

    # A decision that is still turning round at that time gives no proportional reading, and the turn
    # is then taken midway.
    if not at_low * at_high < 0:
        return middle
    return float(values[low] + (values[high] - values[low]) * at_low / (at_low - at_high))


def phase_gain(drifts, phase):
    """How much earlier the ring reaches a pulse per unit of drift per period, by a line through the pulses.

    phase is where the free ring's next edge would fall after the release, so a faster ring has a
    smaller phase and the gain is the negative of that line's slope. It must be positive.
    """
    drifts = _series("drifts", drifts, 2)
    phase = _series("phase", phase, 2)
    if drifts.size != phase.size:
        raise MeasureError(f"drifts has {drifts.size} values, phase has {phase.size}")
    if np.ptp(drifts) == 0:
        raise MeasureError("all pulses at one drift")
    gain = -np.polyfit(drifts, phase, 1)[0]
    if not gain > 0:
        raise MeasureError(f"the ring's phase does not advance with the drift (gain {gain:.3g})")
    return float(gain)


def turn_code(codes, early):
    """Code at which the decisions turn from LATE (0) below to EARLY (1) above, with the fewest disagreements.

    The turn is placed midway between the two codes around it. Decisions that all agree, or that follow a
    step the other way round, give no turn.
    """
    codes, early = _decisions("codes", codes, early, increasing=True)
    if early.min() == early.max():
        raise MeasureError(f"every decision reads {'EARLY' if early[0] else 'LATE'}, no turn inside the codes")

    # split k puts codes[:k] below the turn
    splits = np.arange(1, codes.size)
    wrong = np.array([np.sum(early[:k] == 1) + np.sum(early[k:] == 0) for k in splits])
    best = splits[wrong == wrong.min()]
    if wrong.min() > codes.size // 4:
        raise MeasureError(f"{wrong.min()} of {codes.size} decisions disagree with any turn")
    k = int(best[best.size // 2])
    return float((codes[k - 1] + codes[k]) / 2)


def turn_or_bank_edge(codes, early, beyond=0.5):
    """The turn code, or a bound beyond the swept codes (by beyond) when every decision agrees.

    Gives (code, side): side 0 for a turn inside the codes, +1 when every decision reads LATE (the
    null lies above the highest code), -1 when every decision reads EARLY (below the lowest). A code
    beyond the bank is a bound on the null, not its value.
    """
    codes, early = _decisions("codes", codes, early, increasing=True)
    beyond = _scalar("beyond", beyond)
    if beyond < 0:
        raise MeasureError(f"beyond must not be negative, not {beyond}")
    if np.all(early == 0):
        return float(codes[-1] + beyond), 1
    if np.all(early == 1):
        return float(codes[0] - beyond), -1
    return turn_code(codes, early), 0


def skip_residual(ref_edges, edges, injected, n, delay):
    """Drift per reference period of a period that follows a pulse, less that of one that follows a
    skipped edge, from the ring's mean period in each.

    A pulsed period is one whose edge and the edge before it were both pulsed, a skipped one is one
    whose edge was left out after a pulsed edge. Each period is the mean over the ring edges from
    delay after its reference edge (the pulse's release) to the next reference edge. Positive when the
    pulsed periods run slower.
    """
    ref_edges = _edges("ref_edges", ref_edges, 3)
    edges = _edges("edges", edges, 2)
    injected = np.asarray(injected)
    if injected.shape != ref_edges.shape or not np.isin(injected, (0, 1)).all():
        raise MeasureError(f"injected must hold one flag of 0 or 1 for each of the {ref_edges.size} reference edges")
    n, delay = _scalar("n", n), _scalar("delay", delay)
    kinds = {"pulsed": [], "skipped": []}
    for k in range(1, ref_edges.size - 1):
        if not injected[k - 1]:
            continue
        inside = edges[(edges >= ref_edges[k] + delay) & (edges < ref_edges[k + 1])]
        if inside.size < 2:
            raise MeasureError(f"{inside.size} ring edges in the period after reference edge {k}, need 2")
        kinds["pulsed" if injected[k] else "skipped"].append((inside[-1] - inside[0]) / (inside.size - 1))
    if not kinds["pulsed"] or not kinds["skipped"]:
        raise MeasureError("the run needs a pulsed period and a skipped one, each after a pulsed edge")
    return float(n * (np.mean(kinds["pulsed"]) - np.mean(kinds["skipped"])))


def step_phases(ref_edges, edges, period, before=4):
    """Phase of the first edge after each reference edge from the step on, against its mean before.

    The first before reference edges precede the step. Every delay is taken within half a period of the
    first one, so an edge that lies just after its reference edge and moves just before it stays the
    same edge rather than the next one.
    """
    delays = delays_after(ref_edges, edges)
    if delays.size <= before:
        raise MeasureError(f"{delays.size} reference edges, need more than the {before} before the step")
    near = delays[0] + np.array([wrap(delay - delays[0], period) for delay in delays])
    return near[before:] - np.mean(near[:before])
