"""Inject bench: lock range, correction against phase, detector null, SKEW bank, latch margin and pulse skip."""

import dataclasses

import numpy as np

from msc import measure
from msc.injected import (SEEDS, SKEW_MID, SKEW_TOP, SWEEP_CODES, Pool, cpu_seconds, flip, injected_run, lock_run,
                          null_by_sweep, prepare, search, seed_setting)
from msc.sim import BenchError, cpu_spent

# The SKEW table is taken at N = 12 on the N = 16 band and code, which saves a quarter of its cost. Only
# differences between codes are used, and they do not depend on the reference period. Below about
# N = 12 the reference's low time (the high time is fixed at 1.25 ns) gets short for the pulse generator.
SKEW_N = 12
SKEW_CODES = [0, 1, 63, 64, 127, 128, 191, 192, 254, 255]
SKEW_REPEAT = 8
SKEW_SETTLED = 2
MARGIN_FROM_FLIP = 1e-12
# The bench's own sweeps, nominal and seeded, cover the whole bank in the shared sweep's steps, with the
# turn read between the bracketing decisions.
SEED_CODES = SWEEP_CODES
NOMINAL_CODES = SWEEP_CODES
# three run folders at a time for the sixteen parts of the pool
WORKERS = 3


def write_table(run, n, table):
    lines = ["phase_error_ps correction_ps"] + [f"{error:.4f} {correction:.4f}" for error, correction in table]
    (run.folder / f"prc_n{n}.txt").write_text("\n".join(lines) + "\n")


def skew_table(run, ports, setting):
    """LCLK's delay against the pulse at each checked SKEW code, ring at zero drift.

    Each code holds for SKEW_REPEAT pulses and its delay is the mean of the last SKEW_SETTLED. The LCLK
    replica's rail comes from a follower that recovers over four to five pulses after a jump of 64 or
    more codes: at tt three pulses a code read a step of 0.537 ps, and eight pulses, taking the last
    two, read 0.237 ps (doc/failures/inject_bench.rst). In the loop SKEW moves one code at a time.
    """
    codes = [SKEW_MID] + [code for code in SKEW_CODES for _ in range(SKEW_REPEAT)]
    setting = dataclasses.replace(setting, n=SKEW_N)
    result = injected_run(run, ports, "skew", setting, [0.0] * (len(codes) - 1), [True] * len(codes), codes)
    t = result.waves["time"]
    middle = measure.first_after(t, result.waves["v(xinj.inj_p)"], run.vdd / 2, "rise", result.found.ref, 0.5e-9)
    delays = (result.found.lclk - middle)[1:].reshape(len(SKEW_CODES), SKEW_REPEAT)
    return np.array(SKEW_CODES), delays[:, -SKEW_SETTLED:].mean(axis=1)


def lock_part(run, ports, setting):
    _, ranges, ended, table = lock_run(run, ports, setting)
    write_table(run, setting.n, table)
    return ranges, ended


def null_part(run, ports, setting):
    return null_by_sweep(run, setting, NOMINAL_CODES, f"null_n{setting.n}", ports)


def seed_part(run, ports, seed):
    """Null of one mismatch seed at N = 16, on the band and code that its own search gives."""
    die, setting = seed_setting(run, ports, seed)
    found, _, side = null_by_sweep(die, setting, SEED_CODES, f"seed{seed}_null", ports)
    return setting, found, side


# The skip's after-effect, at zero drift on the N = 16 band and code: two free edges, three pulses, then
# three blocks of a skipped edge and two pulses.
SKIP_PLAN = [False] * 2 + [True] * 3 + [False, True, True] * 3


def skip_part(run, ports, setting):
    """Drift of a period after a pulse less that of a period after a skipped edge, per reference period.

    Gives the residual, or the reason why the run gave none.
    """
    result = injected_run(run, ports, "skip_n16", setting, [0.0] * (len(SKIP_PLAN) - 1), SKIP_PLAN, respond=False)
    found = result.found
    counts = measure.count_per_period(found.ref, found.edges)
    wrong = [k for k in range(2, counts.size) if counts[k] != setting.n]
    if wrong:
        return None, f"the periods after edges {wrong} hold {counts[wrong].tolist()} ring cycles, not {setting.n}"
    delay = float(np.median(found.releases - found.ref[np.asarray(SKIP_PLAN)]))
    try:
        return measure.skip_residual(found.ref, found.edges, SKIP_PLAN, setting.n, delay), ""
    except measure.MeasureError as error:
        return None, str(error)


def metered(part, **keywords):
    """A pool part that also gives the CPU seconds of its own ngspice runs."""
    def call(run, ports):
        start = cpu_spent()
        value = part(run, ports, **keywords)
        return value, cpu_spent() - start
    return call


def inject_bench(run, plot=None):
    start = cpu_seconds()
    ports = prepare(run)
    settings, _ = search(run, ports, [14, 15, 16, 17, 18])
    for n, setting in settings.items():
        print(f"band_n{n} = {setting.band}")
        print(f"code_n{n} = {setting.code}")
        print(f"free_frequency_n{n}_ghz = {1e-9 / setting.period:.6g}")
    print(f"cpu_seconds_search = {cpu_seconds() - start:.4g}")
    pool = Pool(run, WORKERS)

    # Every part that needs no other runs at once, longest first: the SKEW table, the lock runs, the
    # nominal nulls and the mismatch seeds. Each seed's die is on the band and code of its own search and
    # swept at zero drift against its own period under the reference.
    parts = pool.map([metered(skew_table, setting=settings[16])]
                     + [metered(lock_part, setting=settings[n]) for n in (16, 18)]
                     + [metered(null_part, setting=settings[n]) for n in sorted(settings)]
                     + [metered(skip_part, setting=settings[16])]
                     + [metered(seed_part, seed=seed) for seed in SEEDS])
    (codes, delays), table_cpu = parts[0]
    locks, nominal = parts[1:3], parts[3:3 + len(settings)]
    (skip, skip_reason), skip_cpu = parts[3 + len(settings)]
    seeds = parts[4 + len(settings):]

    # the skip's after-effect, read at zero drift; a run that gives none prints no figure
    if skip is None:
        print(f"skip residual not read: {skip_reason}")
    else:
        print(f"skip_residual_signed_ps = {skip * 1e12:.4g}")
        print(f"skip_residual_ps = {abs(skip) * 1e12:.4g}")
    print(f"cpu_seconds_skip = {skip_cpu:.4g}")

    # lock range and correction against phase
    ranges = {}
    for n, ((ranges[n], ended), _) in zip((16, 18), locks):
        print(f"lock_range_{n}_fast_pct = {ranges[n][0]:.4g}")
        print(f"lock_range_{n}_slow_pct = {ranges[n][1]:.4g}")
        # a chirp that ends locked gives a lower bound
        print(f"lock_range_{n}_fast_bound = {int(ended[0])}")
        print(f"lock_range_{n}_slow_bound = {int(ended[1])}")
        print(f"lock_range_{n}_pct = {min(ranges[n]):.4g}")
    print(f"lock_range_pct = {min(min(ranges[16]), min(ranges[18])):.4g}")
    print(f"cpu_seconds_lock = {sum(cpu for _, cpu in locks):.4g}")

    # SKEW bank, and the null at every N on the nominal die, each from a SKEW sweep at zero drift
    step, span = measure.skew_figures(codes, delays)
    for code, delay in zip(codes, delays):
        print(f"lclk_delay_code{code}_ps = {delay * 1e12:.4g}")
    print(f"skew_step_ps = {step * 1e12:.4g}")
    print(f"skew_span_ps = {span * 1e12:.4g}")
    print(f"cpu_seconds_skew_table = {table_cpu:.4g}")
    nulls, outside = {}, []
    for n, ((nulls[n], early, side), _) in zip(sorted(settings), nominal):
        outside.append(side)
        print(f"null_code_n{n} = {nulls[n]:.4g}")
        print(f"null_sweep_early_n{n} = {int(early.sum())}")
        print(f"null_outside_bank_n{n} = {side}")
    print(f"cpu_seconds_nominal = {sum(cpu for _, cpu in nominal):.4g}")

    # null over mismatch seeds at N = 16
    seed_nulls = []
    for seed, ((setting, found, side), _) in zip(SEEDS, seeds):
        seed_nulls.append(found)
        outside.append(side)
        print(f"seed{seed}_band = {setting.band}")
        print(f"seed{seed}_code = {setting.code}")
        print(f"seed{seed}_free_frequency_ghz = {1e-9 / setting.period:.6g}")
        print(f"seed{seed}_null_code = {found:.4g}")
        print(f"seed{seed}_null_outside_bank = {side}")
    print(f"cpu_seconds_seeds = {sum(cpu for _, cpu in seeds):.4g}")
    sigma = float(np.std(seed_nulls, ddof=1))
    low, high = min(nulls.values()) - 3 * sigma, max(nulls.values()) + 3 * sigma
    print(f"null_code_min = {min(nulls.values()):.4g}")
    print(f"null_code_max = {max(nulls.values()):.4g}")
    print(f"null_code_n16 = {nulls[16]:.4g}")
    print(f"null_sigma_codes = {sigma:.4g}")
    print(f"skew_span_margin_pct = {measure.span_margin_pct(low, high):.4g}")
    # with a null beyond the bank the margin is an upper bound: the null lies further out than taken
    print(f"skew_span_margin_bound = {int(any(outside))}")

    # check at the computed code at N = 18, latch margin and a skipped pulse
    start_check = cpu_spent()
    checked = verify(run, ports, settings[18], nulls[18])
    for name, value in checked.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_seconds_check = {cpu_spent() - start_check:.4g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    return 0


def verify(run, ports, setting, null):
    code = int(min(max(round(null), 0), SKEW_TOP))
    offsets = [-3e-12, 0.0, 3e-12]
    drifts = [0.0] + offsets + [0.0] * 3
    injected = [True] * (len(offsets) + 3) + [False, True]
    result = injected_run(run, ports, "verify_n18", setting, drifts, injected, code)
    used = np.arange(2, len(offsets) + 2)
    edges = result.on[used]
    # At ff_cold the swept null code left every decision of the check on one side (the sweep's bias, see
    # doc/failures/inject_bench.rst). The turn then lies beyond the last offset on that side, which is
    # taken as the turn (a bound), so that the decision there is left out of the margin.
    bound, side = measure.turn_or_bank_edge(offsets, result.found.early[edges], beyond=0.0)
    turn, turned = (bound, 0) if side else (flip(result, used, run)[0], 1)

    # latch margin on the decisions at least a ps away from the flip
    margins = result.found.starts[used] - result.found.split[edges]
    away = np.abs(result.drifts[edges] - turn) >= MARGIN_FROM_FLIP
    if not np.any(away):
        raise BenchError("no decision of the check run lies a ps away from the flip")
    worst = int(np.argmin(np.where(away, margins, np.inf)))

    # pulse skip: edges 5 and 7 pulse, edge 6 is skipped
    t = result.waves["time"]
    ref = result.found.ref
    tops = measure.peaks(t, result.waves["v(xinj.inj_p)"], [(ref[k], ref[k] + 0.4e-9) for k in (5, 6, 7)])
    clean = tops[1] < 0.1 * run.vdd and tops[0] > 0.9 * run.vdd and tops[2] > 0.9 * run.vdd
    return {"null_check_code": code, "null_check_ps": turn * 1e12, "null_check_turned": turned,
            "latch_margin_ps": margins[worst] * 1e12,
            "latch_margin_drift_ps": result.drifts[edges][worst] * 1e12,
            "skip_runt_v": tops[1], "skip_neighbour_min_v": min(tops[0], tops[2]), "skip_clean": int(clean)}
