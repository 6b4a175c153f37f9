"""Inject bench: lock range, correction against phase, SKEW bank and the skip's after-effect."""

import dataclasses

import numpy as np

from msc import measure
from msc.injected import SKEW_MID, Pool, cpu_seconds, injected_run, lock_run, prepare, search
from msc.sim import cpu_spent

# The SKEW table is taken at N = 12 on the N = 16 band and code, which saves a quarter of its cost. Only
# differences between codes are used, and they do not depend on the reference period. Below about
# N = 12 the reference's low time (the high time is fixed at 1.25 ns) gets short for the pulse generator.
SKEW_N = 12
SKEW_CODES = [0, 1, 63, 64, 127, 128, 191, 192, 254, 255]
SKEW_REPEAT = 8
SKEW_SETTLED = 2
# three run folders for the four parts, the SKEW table alone on one of them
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
    settings, _ = search(run, ports, [16, 18])
    for n, setting in settings.items():
        print(f"band_n{n} = {setting.band}")
        print(f"code_n{n} = {setting.code}")
        print(f"free_frequency_n{n}_ghz = {1e-9 / setting.period:.6g}")
    print(f"cpu_seconds_search = {cpu_seconds() - start:.4g}")

    # The nominal die's nulls, the latch margin and the population of dies belong to the loop bench,
    # which runs them on the top it closes the loop on.
    parts = Pool(run, WORKERS).map([metered(skew_table, setting=settings[16])]
                                   + [metered(lock_part, setting=settings[n]) for n in (16, 18)]
                                   + [metered(skip_part, setting=settings[16])])
    (codes, delays), table_cpu = parts[0]
    locks = parts[1:3]
    (skip, skip_reason), skip_cpu = parts[3]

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

    # SKEW bank
    step, span = measure.skew_figures(codes, delays)
    for code, delay in zip(codes, delays):
        print(f"lclk_delay_code{code}_ps = {delay * 1e12:.4g}")
    print(f"skew_step_ps = {step * 1e12:.4g}")
    print(f"skew_span_ps = {span * 1e12:.4g}")
    print(f"cpu_seconds_skew_table = {table_cpu:.4g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    return 0
