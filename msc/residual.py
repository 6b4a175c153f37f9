"""Detector residual after the null calibration, read through each die's own latch."""

import dataclasses
import functools

import numpy as np

from msc import measure
from msc.injected import SEEDS, SKEW_TOP, SPLIT_LEVEL, Pool, injected_run, null_by_sweep, seed_setting
from msc.sim import BenchError, cpu_spent

# Free reference periods before the acquiring pulses. With the ring's open plates tied to their nodes and
# the settled start, every die at ss_hot moved by less than 0.06 ps a reference period from its second
# free period on, where floating plates had needed eleven. A die that has not settled runs once more
# with eleven.
FREE = 5
FREE_LONG = 11
ACQUIRE = 2
# One block of four edges per set drift, a skip in four as in the servo's fast gear. The first
# two edges are pulsed and read after a pulsed period, the third is skipped and read after one as
# well, and the fourth takes the skip read and its pulse.
BLOCK = ("after", "steady", "unpulsed", "skip")
PULSED = {"after": True, "steady": True, "unpulsed": False, "skip": True}
DRIFTS = [step * 1.5e-12 for step in range(-2, 3)]
# A free period that still moves by more than this between its last two reference periods is no base
# for a drift.
SETTLED_LIMIT = 0.1e-12
SIGMAS = 3
COARSE = 2
# a die that gave no residual: its free period did not settle, a pulsed period missed N cycles, or a run failed
UNREAD = 3
# a die whose null lies beyond the bank, counted with the drift it holds on the rail code
RAILED = 4
WORKERS = 3
LATCH = ("v(xinj.xlatch.outp)", "v(xinj.xlatch.outm)")


class Unsettled(measure.MeasureError):
    """The free period still moved by more than SETTLED_LIMIT at the end of the free section."""


def numbers(name, values):
    """values as a finite one-dimensional float array."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise measure.MeasureError(f"{name} must be a list of finite numbers")
    return array


def mean_period(edges, start, stop):
    """Mean period of the edges in [start, stop), first to last."""
    try:
        edges = np.asarray(edges, dtype=float)
        start, stop = float(start), float(stop)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"edges or window are not numeric: {error}") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges must be finite and increase strictly")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} edges between {start:.6g} s and {stop:.6g} s, need 2")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def plan(drifts, free=FREE, acquire=ACQUIRE):
    """Kind of read, pulse flag and set drift of every reference edge.

    The drift of an edge is that of the period ending at it. The first edge of the first block follows
    the acquiring pulses rather than a skip, so it counts as one of them.
    """
    if not len(drifts) or free < 2 or acquire < 1:
        raise measure.MeasureError("the plan needs a drift, two free edges and one acquiring pulse")
    kinds = ["free"] * free + ["acquire"] * acquire
    values = [drifts[0]] * (free + acquire)
    for drift in drifts:
        kinds += BLOCK
        values += [drift] * len(BLOCK)
    kinds[free + acquire] = "acquire"
    injected = [kind != "free" and PULSED.get(kind, True) for kind in kinds]
    return kinds, injected, np.array(values, dtype=float)


def turn(drifts, early, t, difference, clocks, level):
    """Drift at which the reads turn from LATE to EARLY, and the side on which it lies beyond them.

    side is 0 for a turn between two reads, located by the latch's own regeneration (regeneration_turn, or
    measure.latch_flip where the regeneration times cannot be read),
    +1 when every read is LATE (the turn lies above the highest drift, which is then given), -1 when
    every read is EARLY (below the lowest), and COARSE when neither reading placed it and the value is the
    middle of the bracket.
    """
    drifts, early = numbers("drifts", drifts), numbers("early", early)
    if drifts.size < 2 or drifts.size != early.size:
        raise measure.MeasureError(f"{drifts.size} drifts against {early.size} decisions")
    if not np.all((early == 0) | (early == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    if np.unique(drifts).size != drifts.size:
        raise measure.MeasureError("two reads at the same drift")
    if np.all(early == 0):
        return float(drifts.max()), 1
    if np.all(early == 1):
        return float(drifts.min()), -1
    # The latch's common output transient (16 to 45 mV at tt) biases a reading of both outputs at one
    # time after the clock, by up to 0.4 ps on a model latch, and for 1.5 ps brackets it often left both
    # reads of one sign, so the turn is read from the regeneration times. A turn that neither reading
    # places is known only to half the bracket and is flagged rather than used.
    try:
        return regeneration_turn(drifts, early, t, difference, clocks, level), 0
    except measure.MeasureError:
        value = measure.latch_flip(drifts, early, t, difference, clocks, level)
        return value, COARSE if value == measure.flip_point(drifts, early) else 0


# Levels of the regeneration-time reading, as multiples of the read level (0.1 of VDD): well above the
# common transient, and below the rails.
LATE_LEVELS = (2.0, 4.0)
REGENERATION_WINDOW = 0.5e-9


def regeneration_turn(drifts, early, t, difference, clocks, level, levels=LATE_LEVELS):
    """Turn between the two reads that bracket it, from how much later one regenerates than the other.

    Past its small-signal phase a latch follows the same path from any small input, shifted in time by
    tau ln(1/input), so the two reads' times to a common level give the ratio of their inputs once tau is
    known. tau comes from the faster read's rise between the two levels. The common transient only moves
    the early part of each path, which this reading leaves out.
    """
    drifts, early, clocks = numbers("drifts", drifts), numbers("early", early), numbers("clocks", clocks)
    pair = measure.bracket(drifts, early)
    low_level, high_level = (factor * level for factor in levels)
    # a read's own regeneration, never the next clock's
    window = min(REGENERATION_WINDOW, 0.9 * float(np.min(np.diff(np.sort(clocks)))))
    reached = {}
    for k in pair:
        times = [measure.first_after(t, np.abs(difference), value, "rise", [clocks[k]], window)[0] - clocks[k]
                 for value in (low_level, high_level)]
        sign = np.sign(np.interp(clocks[k] + times[1], t, difference))
        reached[k] = times, sign
    (low_times, low_sign), (high_times, high_sign) = reached[pair[0]], reached[pair[1]]
    if not low_sign * high_sign < 0:
        raise measure.MeasureError("the two reads regenerate to the same side")
    faster = low_times if low_times[1] < high_times[1] else high_times
    tau = (faster[1] - faster[0]) / np.log(levels[1] / levels[0])
    if not tau > 0:
        raise measure.MeasureError(f"no regeneration time constant from the faster read ({tau:.3g} s)")
    # inputs in the ratio of exp(-delay / tau); the turn divides the bracket in that ratio
    ratio = np.exp((high_times[1] - low_times[1]) / tau)
    return float(drifts[pair[0]] + (drifts[pair[1]] - drifts[pair[0]]) * ratio / (1 + ratio))


def turns(kinds, drifts, early, t, difference, clocks, level, read=("steady", "skip")):
    """Turn (value, side) of each kind of read in read, from every edge's kind, set drift, decision and
    latch clock."""
    kinds = np.asarray(kinds)
    drifts, early, clocks = numbers("drifts", drifts), numbers("early", early), numbers("clocks", clocks)
    if not kinds.size == drifts.size == early.size == clocks.size:
        raise measure.MeasureError(f"{kinds.size} kinds, {drifts.size} drifts, {early.size} decisions and "
                                   f"{clocks.size} clocks")
    found = {}
    for kind in read:
        index = np.nonzero(kinds == kind)[0]
        found[kind] = turn(drifts[index], early[index], t, difference, clocks[index], level)
    return found


def residual(steady, skip):
    """2 d_s - d_p from the turns (value, side) of the steady and skip reads, with its side.

    A side of +1 means the residual lies above the value given and -1 below it, and COARSE that a turn
    is known only to half its bracket. When both turns are bounds that pull different ways nothing is
    known, and the value is NaN.
    """
    (d_p, side_p), (d_s, side_s) = steady, skip
    for side in (side_p, side_s):
        if side not in (-1, 0, 1, COARSE):
            raise measure.MeasureError(f"a side must be -1, 0, +1 or {COARSE}, not {side!r}")
    value = float(2 * numbers("d_s", [d_s])[0] - numbers("d_p", [d_p])[0])
    if COARSE in (side_p, side_s):
        return value, COARSE
    sides = {side for side in (side_s, -side_p) if side}
    if len(sides) > 1:
        return float("nan"), 0
    return value, sides.pop() if sides else 0


def rail_drift(steady):
    """Drift that a die whose null lies beyond the bank holds with SKEW on the rail code, from the turn
    (value, side) of its steady reads there, marked RAILED.

    With SKEW on the rail the tracking loop settles where the steady reads balance, so the die holds the
    steady turn against zero drift, and the skip correction no longer cancels anything. RAILED makes
    static phase a bound that is at least this drift. A steady turn beyond the reads still bounds the
    drift's magnitude when the turn lies on the side of its own sign; a turn that does not, or a coarse
    one, keeps its own side, which leaves static phase unknown.
    """
    value, side = steady
    if side not in (-1, 0, 1, COARSE):
        raise measure.MeasureError(f"a side must be -1, 0, +1 or {COARSE}, not {side!r}")
    value = float(numbers("d_p", [value])[0])
    if side == 0 or side != COARSE and side * value >= 0:
        return value, RAILED
    return value, side


def counted(die):
    """Value and side with which a die enters static phase: its residual, or the drift it holds on the
    rail when its null lies beyond the bank."""
    if die.null_side and die.side != UNREAD:
        return rail_drift(die.turns["steady"])
    return die.residual, die.side


def summary(values, sides, sigmas=SIGMAS):
    """Mean and sigmas standard deviations (ddof=1) of the dies' residuals.

    A die whose residual is only a bound, coarse or unread leaves both unknown, so both come out
    infinite and static phase gets no figure. A RAILED die enters with the drift it holds, and the spread
    is then widened where needed so that the magnitude of the mean plus the spread is at least that drift.
    """
    values = np.asarray(values, dtype=float)
    sides = np.asarray(sides)
    if values.ndim != 1 or values.size < 2 or sides.shape != values.shape:
        raise measure.MeasureError(f"the spread needs two residuals at least, with a side each ({values.size}, {sides.size})")
    if not np.all(np.isin(sides, (-1, 0, 1, COARSE, UNREAD, RAILED))):
        raise measure.MeasureError(f"a side must be -1, 0, +1, {COARSE}, {UNREAD} or {RAILED}")
    if np.any((sides != 0) & (sides != RAILED)) or not np.all(np.isfinite(values)):
        return float("inf"), float("inf")
    mean, spread = float(values.mean()), float(sigmas * np.std(values, ddof=1))
    # Three sigma alone covers every die only in a population of ten or fewer (Samuelson's bound).
    railed = np.abs(values[sides == RAILED])
    if railed.size:
        spread = max(spread, float(railed.max()) - abs(mean))
    return mean, spread


def check_locked(counts, on, n):
    """Raise unless every span between two pulses holds N ring cycles a reference period."""
    counts = np.asarray(counts)
    on = np.asarray(on)
    if on.size < 2 or counts.size != on.size - 1:
        raise measure.MeasureError(f"{counts.size} counts for {on.size} pulses")
    expected = n * np.diff(on)
    wrong = np.nonzero(counts != expected)[0]
    if wrong.size:
        k = int(wrong[0])
        raise measure.MeasureError(f"{counts[k]} ring cycles between the pulses at edges {on[k]} and {on[k + 1]}, not {expected[k]}")


def free_drift(edges, ref, free, n, period):
    """Offset of the settled free drift from the set drift, and how far it moved over the period before.

    Both are read before the last free reference period, in which INJ_EN rises for the first pulse: its
    edge kicks the ring's phase through the pulse generator, which read as 0.04 to 0.12 ps of drift in that
    period at ss_hot. The offset is N times the given period less the free period over the reference
    period before it, positive when the settled ring runs faster than the period given.
    """
    if free < 3 or len(ref) <= free:
        raise measure.MeasureError(f"{len(ref)} reference edges for {free} free ones, and three free ones at least")
    last = mean_period(edges, ref[free - 2], ref[free - 1])
    before = mean_period(edges, ref[free - 3], ref[free - 2])
    return n * (period - last), n * (last - before)


# runs

@dataclasses.dataclass
class Die:
    """One die's setting, its null, the turns of its reads and its residual, or why it gave none."""

    band: int
    code: int
    null: float
    null_side: int
    offset: float
    settling: float
    turns: dict
    residual: float
    side: int
    kinds: list
    drifts: np.ndarray
    early: np.ndarray
    cpu: float
    reason: str = ""
    free: int = FREE


def unread(setting, reason, cpu, null=float("nan"), null_side=0):
    """A die that gave no residual, with the reason, and its null when the sweep read one."""
    band, code = (setting.band, setting.code) if setting else (-1, -1)
    nothing = (float("nan"), UNREAD)
    return Die(band, code, null, null_side, float("nan"), float("nan"), {"steady": nothing, "skip": nothing},
               float("nan"), UNREAD, [], np.zeros(0), np.zeros(0), cpu, reason, float("nan"))


def die_run(run, ports, name, setting):
    """A die's residual at its own null, with the free section lengthened once if the first one was short."""
    start = cpu_spent()
    null, _, null_side = null_by_sweep(run, setting, name=f"{name}_sweep", ports=ports)
    # a die whose held runs give nothing keeps its null for the population's figures
    try:
        try:
            die = held_run(run, ports, name, setting, null, null_side, FREE)
        except Unsettled:
            die = held_run(run, ports, f"{name}_long", setting, null, null_side, FREE_LONG)
    except (BenchError, measure.MeasureError) as error:
        die = unread(setting, str(error), 0.0, null, null_side)
    return dataclasses.replace(die, cpu=cpu_spent() - start)


def held_run(run, ports, name, setting, null, null_side, free):
    """One run at the null: free edges, acquiring pulses, then the blocks of set drifts."""
    skew = int(np.clip(round(null), 0, SKEW_TOP))
    kinds, injected, drifts = plan(DRIFTS, free=free)
    result = injected_run(run, ports, name, setting, list(drifts[1:]), injected, skew, respond=False)
    found, waves = result.found, result.waves
    check_locked(result.counts, result.on, setting.n)

    offset, settling = free_drift(found.edges, found.ref, free, setting.n, setting.period)
    if abs(settling) > SETTLED_LIMIT:
        raise Unsettled(f"the free period still moved by {settling * 1e12:.3g} ps a reference period after "
                        f"{free} free periods")

    # Turns are taken in set drift and moved onto the settled free period afterwards, which shifts both
    # turns and the residual by the offset.
    difference = waves[LATCH[0]] - waves[LATCH[1]]
    found_turns = turns(kinds, drifts, found.early, waves["time"], difference, found.lclk, SPLIT_LEVEL * run.vdd)
    turns_settled = {kind: (value + offset, side) for kind, (value, side) in found_turns.items()}
    value, side = residual(turns_settled["steady"], turns_settled["skip"])
    return Die(setting.band, setting.code, null, null_side, offset, settling, turns_settled, value, side, kinds, drifts,
               found.early, 0.0, free=free)


def seed_part(run, ports, seed):
    """A mismatch seed on its own band, code and null.

    A seed whose runs fail or give nothing to read comes back unread with the reason, so that the other
    seeds and the loop's own figures are still printed; static phase then has no figure.
    """
    start = cpu_spent()
    setting = None
    try:
        die, setting = seed_setting(run, ports, seed)
        return dataclasses.replace(die_run(die, ports, f"residual_seed{seed}", setting), cpu=cpu_spent() - start)
    except (BenchError, measure.MeasureError) as error:
        return unread(setting, str(error), cpu_spent() - start)


def die_figures(prefix, die, name):
    figures = {f"{prefix}_band": die.band, f"{prefix}_code": die.code, f"{prefix}_null_code": die.null,
               f"{prefix}_null_outside": die.null_side, f"{prefix}_free_offset_ps": die.offset * 1e12,
               f"{prefix}_free_periods": die.free, f"{prefix}_free_settling_ps": die.settling * 1e12}
    for kind, label in (("steady", "d_p"), ("skip", "d_s")):
        value, side = die.turns[kind]
        figures[f"{prefix}_{label}_ps"] = value * 1e12
        figures[f"{prefix}_{label}_bound"] = side
    figures[f"{name}_ps"] = die.residual * 1e12
    figures[f"{name}_bound"] = die.side
    if die.null_side and die.side != UNREAD:
        value, side = counted(die)
        figures[f"{prefix}_rail_drift_ps"] = value * 1e12
        figures[f"{prefix}_rail_drift_bound"] = side
    # an unread die has no turns to print
    return {key: value for key, value in figures.items() if np.isfinite(value)}


def detector_figures(run, ports, setting, skew, nominal_null):
    """Residual of every mismatch seed, each at its own null, as figures in ps, the population's null
    figures at N = 16 against nominal_null (the nominal die's null there), and a note for each seed that
    gave no residual or whose null lies beyond the bank.

    Every die finds its own band, code and null, so the nominal setting, the loop's preset SKEW code
    (skew) and ports are not used. The CPU time counts the runs of these parts only, also while other
    runs share the process.
    """
    nominal_null = float(numbers("nominal_null", [nominal_null])[0])
    return dies_figures(Pool(run, WORKERS).map(seed_parts()), nominal_null)


def seed_parts(numbers_of_seeds=SEEDS):
    """A pool part for each mismatch seed, in the order given."""
    return [functools.partial(seed_part, seed=seed) for seed in numbers_of_seeds]


def dies_figures(seeds, nominal_null, numbers_of_seeds=SEEDS):
    """The figures and notes of detector_figures from the dies of seed_parts, in the order of its seeds."""
    nominal_null = float(numbers("nominal_null", [nominal_null])[0])
    if len(seeds) != len(numbers_of_seeds):
        raise measure.MeasureError(f"{len(seeds)} dies for {len(numbers_of_seeds)} seeds")
    figures, notes = population_figures(seeds, nominal_null)
    for seed, die in zip(numbers_of_seeds, seeds):
        figures.update(die_figures(f"seed{seed}", die, f"seed{seed}_residual"))
        if die.reason:
            notes.append(f"residual of seed {seed} not read: {die.reason}")
        elif die.null_side:
            rail = 0 if die.null_side < 0 else SKEW_TOP
            value, side = counted(die)
            held = (f"the die holds {value * 1e12:.4g} ps there, which static phase counts as a bound" if side == RAILED
                    else "its steady reads there do not bound the drift it holds")
            notes.append(f"seed {seed}: null beyond code {rail}, so its skew servo rails, and {held}")
    figures["cpu_seconds_residual"] = sum(die.cpu for die in seeds)
    return figures, notes


def population_figures(seeds, nominal_null):
    """Static phase residual and null figures over the dies, with a note when a die has no null."""
    entries = [counted(die) for die in seeds]
    sides = [side for _, side in entries]
    mean, spread = summary([value for value, _ in entries], sides)
    railed = [abs(value) for value, side in entries if side == RAILED]
    figures = {"static_phase_residual_mean_ps": mean * 1e12, "static_phase_residual_3sigma_ps": spread * 1e12,
               "static_phase_residual_bound": int(bool(railed) and np.isfinite(mean)),
               "residual_bounded_seeds": sum(side in (-1, 1, COARSE) for side in sides),
               "residual_unread_seeds": sum(side == UNREAD for side in sides),
               "residual_railed_seeds": len(railed)}
    if railed:
        figures["static_phase_rail_drift_ps"] = max(railed) * 1e12

    # A null beyond the bank is taken half a code past its end, so the mean and spread are bounds then.
    nulls = np.array([die.null for die in seeds], dtype=float)
    notes = []
    if np.all(np.isfinite(nulls)) and nulls.size >= 2:
        figures.update({"population_null_mean_code": float(nulls.mean()),
                        "population_null_sigma_codes": float(np.std(nulls, ddof=1)),
                        "population_null_shift_codes": float(nulls.mean() - nominal_null)})
    else:
        notes.append(f"population null figures left out: {int(np.sum(~np.isfinite(nulls)))} of {nulls.size} dies "
                     "gave no null")
    figures["population_null_outside"] = sum(bool(die.null_side) for die in seeds)
    return figures, notes
