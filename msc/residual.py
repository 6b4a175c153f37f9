"""Detector residual after the null calibration, over mismatch seeds, for the loop bench's static phase."""

import dataclasses
import functools

import numpy as np

from msc import measure
from msc.injected import SEEDS, Pool, cpu_seconds, injected_run, seed_setting

# Each die runs free under the reference until its start-up has settled, and its free period is read in
# the last of those periods. At tt the free period read 1 ns after the start, as free_periods takes it,
# was short of the settled one by 0.5 ps a reference period on the nominal die and by 1.5 ps on seed 1,
# which settled with a time constant near 4 ns. A few pulses follow, then blocks of one skip and three
# pulses, the skip rate of the servo's second gear.
FREE = 9
SETTLE = 4
BLOCK = 4
BLOCKS = 2
# The nominal die also runs a section at each sign of this drift, for the residual's gain per drift
GAIN_DRIFT = 1e-12
GAIN_SETTLE = 3
GAIN_BLOCKS = 1
# the retuned period comes from the second of these windows, 4 ns into its run
RETUNE_WINDOWS = 2
# the latch's inputs, P2 against P1
PLUS = "v(xinj.p2)"
MINUS = "v(xinj.p1)"
# A latch offset of this size either way moves the level at which the latch sees the crossing. It
# covers the systematic offset at the ring's crossing level and three sigma of the random one.
OFFSET_LEVEL = 0.1
SLOPE_SPAN = 2e-12
SIGMAS = 3


def leads(t, plus, minus, clocks, cycles, level=0.0):
    """How long before each clock edge plus - minus rose through level (positive: the ring crossed first),
    and that rise's slope in V/s.

    The rise taken is the one nearest each clock, and successive clocks must lie exactly cycles rises
    apart, so a ring that slipped or a clock without a rise within half a ring period raises.
    """
    try:
        t = np.asarray(t, dtype=float)
        difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
        clocks = np.asarray(clocks, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"waveforms are not numeric: {error}") from None
    if clocks.ndim != 1 or clocks.size < 2 or not np.all(np.isfinite(clocks)) or np.any(np.diff(clocks) <= 0):
        raise measure.MeasureError("clocks must hold at least two increasing finite times")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise measure.MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    found = measure.crossings(t, difference, level, "rise")
    if found.size < 2:
        raise measure.MeasureError(f"plus - minus rises through {level} V {found.size} times")

    index = np.clip(np.searchsorted(found, clocks), 1, found.size - 1)
    index -= (clocks - found[index - 1]) < (found[index] - clocks)
    period = np.median(np.diff(found))
    lead = clocks - found[index]
    far = np.nonzero(np.abs(lead) > period / 2)[0]
    if far.size:
        raise measure.MeasureError(f"clock {far[0]} has no rise within half a ring period")
    steps = np.diff(index)
    if np.any(steps != cycles):
        wrong = int(np.nonzero(steps != cycles)[0][0])
        raise measure.MeasureError(f"{steps[wrong]} ring cycles between clocks {wrong} and {wrong + 1}, not {cycles}")

    # Slopes are taken across SLOPE_SPAN about each rise, because the sample pair around it lies unevenly
    # where the difference bends near the bottom of the swing.
    rises = found[index]
    slope = (np.interp(rises + SLOPE_SPAN / 2, t, difference) - np.interp(rises - SLOPE_SPAN / 2, t, difference)) / SLOPE_SPAN
    return lead, slope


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


def reads(injected):
    """Edge indices of each skip read and of the ordinary reads two edges before and after it.

    For a skip at edge k the skip read is edge k + 1, after two periods of free drift, and the ordinary
    reads are edges k - 1 and k + 3, each one period after a pulse that follows a pulse. Their mean
    takes out a lead that still moves linearly, and an alternation from edge to edge, with the skip read.
    """
    injected = np.asarray(injected)
    if injected.ndim != 1 or not np.all((injected == 0) | (injected == 1)):
        raise measure.MeasureError("injected must be a list of flags")
    injected = injected.astype(bool)
    skips = np.nonzero(~injected)[0]
    if not skips.size:
        raise measure.MeasureError("no edge is skipped")
    for k in skips:
        if k < 2 or k + 3 >= injected.size:
            raise measure.MeasureError(f"the skip at edge {k} lacks its reads two edges either side")
        if not np.all(injected[[k - 2, k - 1, k + 1, k + 2]]):
            raise measure.MeasureError(f"the skip at edge {k} has another skip within two edges")
    return skips + 1, skips - 1, skips + 3


def skip_residuals(lead, injected):
    """Lead of each skip read less the mean lead of its two ordinary reads (see reads)."""
    lead = np.asarray(lead, dtype=float)
    skip, before, after = reads(injected)
    if lead.shape != np.shape(injected):
        raise measure.MeasureError(f"lead holds {lead.size} edges, injected {np.size(injected)}")
    used = np.concatenate([skip, before, after])
    if not np.all(np.isfinite(lead[used])):
        raise measure.MeasureError("a read's lead is NaN or infinite")
    return lead[skip] - (lead[before] + lead[after]) / 2


def held_drift(drifts, residuals):
    """Drift per period at which skip reads and ordinary reads agree, and the residual's gain per drift.

    Both from a line through the residual at each drift. The skip read collects one period of drift more
    than an ordinary read, so the gain is near 1 and must be positive.
    """
    drifts = np.asarray(drifts, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if drifts.ndim != 1 or drifts.shape != residuals.shape:
        raise measure.MeasureError(f"{drifts.size} drifts against {residuals.size} residuals")
    if not np.all(np.isfinite(drifts)) or not np.all(np.isfinite(residuals)):
        raise measure.MeasureError("a drift or residual is NaN or infinite")
    if np.unique(drifts).size < 2:
        raise measure.MeasureError("the gain needs residuals at two drifts at least")
    gain, offset = np.polyfit(drifts, residuals, 1)
    if not gain > 0:
        raise measure.MeasureError(f"the skip read does not gain on the ordinary read with drift (gain {gain:.3g})")
    return float(-offset / gain), float(gain)


def spread(residuals, gain, sigmas=SIGMAS):
    """sigmas standard deviations (ddof=1) of the seeds' residuals, as drift per period."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.ndim != 1 or residuals.size < 2 or not np.all(np.isfinite(residuals)):
        raise measure.MeasureError("the spread needs two finite residuals at least")
    if not gain > 0:
        raise measure.MeasureError(f"gain must be positive, not {gain}")
    return float(sigmas * np.std(residuals, ddof=1) / gain)


# runs

def plan(sections, free=FREE):
    """Pulse flags per reference edge and the drift of every period, from free unpulsed edges and then
    (drift, settle, blocks) sections, with the section of every edge (-1 for the free edges)."""
    injected, drifts, section = [False] * free, [sections[0][0]] * free, [-1] * free
    for number, (drift, settle, blocks) in enumerate(sections):
        flags = [True] * settle + ([False] + [True] * (BLOCK - 1)) * blocks
        injected += flags
        drifts += [drift] * len(flags)
        section += [number] * len(flags)
    return injected, drifts[1:], np.array(section)


@dataclasses.dataclass
class Die:
    """What one die's run gave: its DAC code, the drift of its reference against its settled free period
    at zero set drift, the residual and set drift of every skip (s), and the worst slope mismatch and
    offset shift of read_residuals."""

    code: int
    offset: float
    residual: np.ndarray
    drift: np.ndarray
    slope_mismatch: float
    offset_shift: float


def read_residuals(t, plus, minus, clocks, cycles, injected, level=OFFSET_LEVEL):
    """Residual of every skip, the largest change of one when the crossing level moves by level either way
    (as a latch offset would move it), and the largest relative difference between the slope at a skip
    read and the mean slope at its ordinary reads."""
    lead, slope = leads(t, plus, minus, clocks, cycles)
    residual = skip_residuals(lead, injected)
    skip, before, after = reads(injected)
    ratio = slope[skip] / ((slope[before] + slope[after]) / 2)
    shifted = [skip_residuals(leads(t, plus, minus, clocks, cycles, side * level)[0], injected) for side in (1, -1)]
    return residual, float(np.max(np.abs(np.array(shifted) - residual))), float(np.max(np.abs(ratio - 1)))


def die_run(run, ports, name, setting, skew, sections):
    injected, drifts, section = plan(sections)
    result = injected_run(run, ports, name, setting, drifts, injected, skew, respond=False)
    waves, ref = result.waves, result.found.ref
    rises = measure.crossings(waves["time"], waves[PLUS] - waves[MINUS], 0.0, "rise")
    free = mean_period(rises, ref[FREE - 1], ref[FREE])
    offset = setting.n * (setting.period - free)

    # from the edge after the first pulse, because the free ring's phase wanders against the reference
    first = FREE + 1
    pulsed = injected[first:]
    residual, shift, slope = read_residuals(waves["time"], waves[PLUS], waves[MINUS], result.found.lclk[first:],
                                            setting.n, pulsed)
    drift = np.array([sections[number][0] for number in section[first:][reads(pulsed)[0]]])
    return Die(setting.code, offset, residual, drift, slope, shift)


def nominal_part(run, ports, setting, skew):
    sections = [(0.0, SETTLE, BLOCKS), (GAIN_DRIFT, GAIN_SETTLE, GAIN_BLOCKS), (-GAIN_DRIFT, GAIN_SETTLE, GAIN_BLOCKS)]
    return die_run(run, ports, "residual_nominal", setting, skew, sections)


def seed_part(run, ports, seed, skew):
    """One mismatch seed on the band and code of its own search, as the inject bench takes its seeds."""
    die, setting = seed_setting(run, ports, seed)
    return die_run(die, ports, f"residual_seed{seed}", setting, skew, [(0.0, SETTLE, BLOCKS)])


def detector_figures(run, ports, setting, skew):
    """Residual of the nominal die and of every mismatch seed at the given SKEW code, as figures in ps.

    setting is the nominal die's N, band, code and period under the reference.
    """
    start = cpu_seconds()
    pool = Pool(run)
    parts = pool.map([functools.partial(nominal_part, setting=setting, skew=skew)]
                     + [functools.partial(seed_part, seed=seed, skew=skew)
                        for seed in SEEDS])
    nominal, seeds = parts[0], parts[1:]

    # Drifts are taken against each die's settled free period, and every seed's residual is brought back
    # to zero drift along the nominal die's line.
    drifts = sorted(set(nominal.drift))
    means = [nominal.residual[nominal.drift == drift].mean() for drift in drifts]
    held, slope = held_drift(np.array(drifts) + nominal.offset, means)
    zero = nominal.residual[nominal.drift == 0.0] - slope * nominal.offset
    residuals = np.array([die.residual.mean() - slope * die.offset for die in seeds])
    figures = {"residual_nominal_ps": zero.mean() * 1e12,
               "residual_nominal_repeat_ps": np.ptp(zero) * 1e12,
               "residual_nominal_free_offset_ps": nominal.offset * 1e12,
               "residual_gain": slope,
               "residual_nominal_held_ps": held * 1e12}
    for seed, die, value in zip(SEEDS, seeds, residuals):
        figures[f"seed{seed}_residual_code"] = die.code
        figures[f"seed{seed}_residual_free_offset_ps"] = die.offset * 1e12
        figures[f"seed{seed}_residual_ps"] = value * 1e12
    figures["residual_seed_mean_ps"] = residuals.mean() * 1e12
    figures["residual_seed_repeat_ps"] = max(np.ptp(die.residual) for die in seeds) * 1e12
    figures["residual_slope_mismatch_pct"] = max(die.slope_mismatch for die in [nominal, *seeds]) * 100
    figures["residual_offset_shift_ps"] = max(die.offset_shift for die in [nominal, *seeds]) * 1e12
    figures["static_phase_residual_3sigma_ps"] = spread(residuals, slope) * 1e12
    figures["cpu_seconds_residual"] = cpu_seconds() - start
    return figures
