"""Buffer bench: duty cycle at the ADC load over mismatch seeds, ring free-running at both VTOP extremes."""

import argparse
import concurrent.futures
import dataclasses
import queue
import resource
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from msc import measure, mismatch
from msc.blocks import LATCH_START
from msc.sim import (DAC_BITS, DAC_TOP, BenchError, StartError, common, levels, reference, setup, simulate,
                     simulate_once)

# CI reads the specification's short fixed-seed run of eight dies, and make duty-population the twenty
SEEDS = range(1, 9)
POPULATION = range(1, 21)
WORKERS = 2

# VTOP rises by about 20 mV from DAC code 0 to 511 and falls by 1 to 4 mV from band 0 to band 15 in
# every ring table so far, so its extremes lie at the corners of the band and code ranges.
CANDIDATES = [(0, 0), (0, DAC_TOP), (15, 0), (15, DAC_TOP)]

# Every setting is run twice. A first short run gives the running means of P1 and VTOP, and the second
# starts the ring there, because the buffer's self-bias settles with a time constant of 1.2 ns at tt
# and 2 ns at ss_hot, and the mismatch of the bias moves VTOP and with it the mean of P1 on every die.
PRE_FROM = 0.3e-9
PRE_STOP = 1.3e-9
# Bias mismatch slowed some dies at band 15 below 2 GHz at tt, so their start runs are made longer
# and their windows hold at least WINDOW_CYCLES cycles.
SLOW_STRETCH = 4
WINDOW_CYCLES = 5

# The nominal runs go on for a second window to show how far the buffer's bias has settled. At ss_hot
# the first window still read 0.54% below the second, so a run fails only beyond SETTLED_PCT. A seed's run
# fails when its P1 mean ends more than START_LIMIT from where it started, because 6 mV on P1 puts
# about 4 mV on the buffer's input, near 0.7% of duty at the start at tt.
DUTY_FROM = 0.3e-9
DUTY_LENGTH = 1.25e-9
NOMINAL_WINDOWS = 2
SETTLED_PCT = 1.0
START_LIMIT = 0.006

PROBES = ["v(clk_adc)", "v(xmsc.P1)", "v(xmsc.VTOP)"]
DIVIDER_START = ".ic v(xmsc.xtspc.Y1)={vdd}"


class FewCycles(measure.MeasureError):
    """A window holds less than one whole cycle."""


class SlowRing(BenchError):
    """A run's window held less than one whole ring cycle."""


class Free(NamedTuple):
    """One free-running run at one band and code, nominal or with one seed's mismatch."""

    band: int
    code: int
    seed: int | None
    vtop: float
    p1_mean: float
    frequency_ghz: float
    duty: tuple


# measurements

def swing_middle(t, v):
    """Middle between the top and bottom of the swing, taken on an even time grid."""
    t, v = measure._waveform(t, v)
    even = np.interp(np.linspace(t[0], t[-1], 4 * t.size), t, v)

    # Percentiles rather than extremes, so that one sample off the swing does not move the middle.
    # The median of each level's samples was tried first and fell 8 mV low at 12 GHz, where the
    # levels hold for only a few ps.
    top, bottom = np.percentile(even, [99.5, 0.5])
    if not top > bottom:
        raise measure.MeasureError("the waveform does not swing")
    return (top + bottom) / 2


def window(t, v, start, stop):
    t, v = measure._waveform(t, v)
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"window [{start:.4g}, {stop:.4g}] s is not inside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t >= start) & (t <= stop)
    return t[inside], v[inside]


def duty_at_middle(t, v, start, stop):
    """Duty cycle in % over the whole cycles in [start, stop], at the middle of the swing there."""
    t, v = window(t, v, start, stop)
    return measure.duty_pct(t, v, swing_middle(t, v))


def cycle_mean(t, v, reference_wave, start, stop):
    """Time average of v over the whole cycles of reference_wave inside [start, stop]."""
    t_window, reference_window = window(t, reference_wave, start, stop)
    rises = measure.crossings(t_window, reference_window, swing_middle(t_window, reference_window), "rise")
    if rises.size < 2:
        raise FewCycles(f"{rises.size} rising edges in [{start:.4g}, {stop:.4g}] s, a whole cycle needs 2")
    grid = np.linspace(rises[0], rises[-1], 20 * t_window.size)
    return float(np.mean(np.interp(grid, *measure._waveform(t, v))))


def extremes(values):
    """Keys of the least and the greatest value of a dict."""
    if not values:
        raise measure.MeasureError("no values to pick from")
    numbers = {key: measure._scalar(f"value of {key}", value) for key, value in values.items()}
    return min(numbers, key=numbers.get), max(numbers, key=numbers.get)


# runs

def deck(band, code, p1, vtop, stop):
    """Ring free-running with the output buffer into the ADC load, started with P1 and VTOP at the given levels."""
    lines = common(band, injection=False, pump=False)
    ring_starts = [index for index, line in enumerate(lines) if line.lower().startswith(".ic ") and "v(xmsc.p1)" in line.lower()]
    if len(ring_starts) != 1:
        raise BenchError(f"msc.sim.common gives {len(ring_starts)} .ic lines on the ring, the buffer bench expects 1")

    # P1 starts near its running mean, falling, so that the buffer's coupling capacitor starts charged to
    # its running level. From P1 at 0 the self-bias took 8 ns at tt to settle within 0.1% of duty.
    lines[ring_starts[0]] = f".ic v(xmsc.P1)={p1:.4f} v(xmsc.P2)=0 v(xmsc.P3)={vtop:.4f} v(xmsc.VTOP)={vtop:.4f}"

    # The divider's precharge node Y1 starts high, as msc_tspc now holds it through reset. With the ring
    # held still, the buffer's mismatch decides TAP's level, and before the divider held Y1, TAP high left
    # Y1 with no DC path, so at ff_cold the dies with TAP high lost their operating point.
    lines.append(DIVIDER_START)

    # REF_IN is held low through its source resistance. With the pulse generator's replicas fed from VTOP,
    # a running reference pulled VTOP down by 7 mV at each rising edge, which took up to 1% off one ring
    # cycle's duty and under 0.1% off the mean over a reference period (tt, nominal), and it disturbed
    # the short runs that give the start.
    return lines + [LATCH_START] + levels("D", code, DAC_BITS) + reference([])


def measured_waves(run, name, lines, stop):
    """Waveforms of a measured run, which must start as written, with or without the divider's start.

    The other starts of msc.sim leave the buffer's coupling capacitor at its operating point instead
    of its running level. A measured run at ff_cold that took one read 55.5% of duty against 48.5 to
    50.3% for every other die.
    """
    try:
        return simulate_once(run, name, lines, stop, PROBES)
    except StartError:
        pass
    # At ff_cold, before the divider held Y1 in reset, a die with TAP low lost its operating point with
    # Y1 started and found it without.
    return simulate_once(run, name + "_plain", [line for line in lines if line != DIVIDER_START], stop, PROBES)


def free_run(run, name, band, code, start, stop, means, duties=(), seed=None):
    """One run from start (P1 and VTOP), with its means over the window means and its duty over each window of duties."""
    lines = deck(band, code, *start, stop)
    # start runs only give levels, so they may take any start
    waves = measured_waves(run, name, lines, stop) if duties else simulate(run, name, lines, stop, PROBES)
    t, adc, p1 = waves["time"], waves["v(clk_adc)"], waves["v(xmsc.p1)"]
    try:
        vtop = cycle_mean(t, waves["v(xmsc.vtop)"], p1, *means)
        p1_mean = cycle_mean(t, p1, p1, *means)
        t_window, adc_window = window(t, adc, *means)
        rises = measure.crossings(t_window, adc_window, swing_middle(t_window, adc_window), "rise")
        if rises.size < 2:
            raise FewCycles(f"CLK_ADC made {rises.size} rising edges in [{means[0]:.4g}, {means[1]:.4g}] s")
        frequency = (rises.size - 1) / (rises[-1] - rises[0]) / 1e9
        duty = tuple(duty_at_middle(t, adc, *one) for one in duties)
    except FewCycles as error:
        raise SlowRing(f"{name}: {error}") from None
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    return Free(band, code, seed, vtop, p1_mean, frequency, duty)


def run_name(band, code, seed):
    return f"buffer_b{band}_c{code}" + ("" if seed is None else f"_seed{seed}")


def start_run(run, band, code, seed=None):
    """Short run from a plain start, for the running means of P1 and VTOP, longer for a slow die."""
    name, start = run_name(band, code, seed) + "_start", (0.3 * run.vdd, 0.6 * run.vdd)
    try:
        return free_run(run, name, band, code, start, PRE_STOP, (PRE_FROM, PRE_STOP), seed=seed)
    except SlowRing:
        stop = PRE_FROM + SLOW_STRETCH * (PRE_STOP - PRE_FROM)
        return free_run(run, name + "_long", band, code, start, stop, (PRE_FROM, stop), seed=seed)


def settled_run(run, band, code, seed=None, first=None, count=1):
    """The measured run, started from the means of a start run. Returns both runs.

    The duties are those of count windows one after the other, then of the two halves of the first.
    """
    first = first or start_run(run, band, code, seed)
    length = max(DUTY_LENGTH, WINDOW_CYCLES / (first.frequency_ghz * 1e9))
    windows = [(DUTY_FROM + k * length, DUTY_FROM + (k + 1) * length) for k in range(count)]
    middle = DUTY_FROM + length / 2
    halves = [(DUTY_FROM, middle), (middle, DUTY_FROM + length)]
    found = free_run(run, run_name(band, code, seed), band, code, (first.p1_mean, first.vtop), windows[-1][1],
                     windows[0], windows + halves, seed)
    return first, found


def pooled(run, jobs):
    """Results of jobs (functions of a run) on WORKERS workers, each in its own folder."""
    folders = queue.Queue()
    for index in range(WORKERS):
        folder = run.folder / f"worker{index}"
        folder.mkdir(exist_ok=True)
        if (run.folder / ".spiceinit").is_file():
            shutil.copy(run.folder / ".spiceinit", folder / ".spiceinit")
        folders.put(folder)

    def one(job):
        folder = folders.get()
        try:
            return job(dataclasses.replace(run, folder=folder))
        finally:
            folders.put(folder)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(one, job) for job in jobs]
    results, failures = [], []
    for future in futures:
        try:
            results.append(future.result())
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError(f"{len(failures)} of {len(jobs)} runs failed: " + "; ".join(failures))
    return results


def seeded(run, seed):
    path = run.folder / f"cells_seed{seed}.spice"
    path.write_text(mismatch.apply(run.netlist.read_text(), seed))
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def buffer_bench(run, plot=None, seeds=SEEDS):
    start = cpu_seconds()
    run = dataclasses.replace(run, header=run.header.resolve(), netlist=run.netlist.resolve(), folder=run.folder.resolve())

    # settings of lowest and highest VTOP, from the short runs
    candidates = pooled(run, [lambda worker, band=band, code=code: start_run(worker, band, code)
                              for band, code in CANDIDATES])
    for found in candidates:
        print(f"band {found.band:2d} code {found.code:3d}: VTOP {found.vtop:.4f} V, {found.frequency_ghz:.4f} GHz")
    lowest, highest = extremes({index: found.vtop for index, found in enumerate(candidates)})
    settings = {"low": candidates[lowest], "high": candidates[highest]}
    print(f"cpu_seconds_candidates = {cpu_seconds() - start:.4g}")
    mark = cpu_seconds()

    # nominal runs
    nominal = dict(zip(settings, pooled(run, [lambda worker, first=first:
                                              settled_run(worker, first.band, first.code, first=first, count=NOMINAL_WINDOWS)[1]
                                              for first in settings.values()])))
    settling = 0.0
    for key, found in nominal.items():
        print(f"vtop_{key}_v = {found.vtop:.4g}")
        print(f"band_vtop_{key} = {found.band}")
        print(f"dac_vtop_{key} = {found.code}")
        print(f"frequency_vtop_{key}_ghz = {found.frequency_ghz:.4g}")
        print(f"duty_nominal_vtop_{key}_pct = {found.duty[0]:.4g}")
        print(f"duty_nominal_vtop_{key}_next_window_pct = {found.duty[1]:.4g}")
        settling = max(settling, abs(found.duty[1] - found.duty[0]))
    print(f"duty_settling_pct = {settling:.3g}")
    print(f"cpu_seconds_nominal = {cpu_seconds() - mark:.4g}")
    mark = cpu_seconds()
    if settling > SETTLED_PCT:
        raise BenchError(f"the nominal duty moved by {settling:.3g}% from one window to the next")

    # mismatch seeds, each die at both settings
    netlists = {seed: seeded(run, seed) for seed in seeds}
    jobs = [lambda worker, key=key, seed=seed:
            settled_run(dataclasses.replace(worker, netlist=netlists[seed]), nominal[key].band, nominal[key].code, seed)
            for key in nominal for seed in seeds]
    results = pooled(run, jobs)
    duties, start_error, drift = {}, 0.0, 0.0
    for key, (first, found) in zip([key for key in nominal for _ in seeds], results):
        duties[key, found.seed] = found.duty[0]
        start_error = max(start_error, abs(found.p1_mean - first.p1_mean))
        drift = max(drift, abs(found.duty[2] - found.duty[1]))
        print(f"seed {found.seed:2d} at band {found.band:2d} code {found.code:3d}: duty {found.duty[0]:.3f}%, "
              f"VTOP {found.vtop:.4f} V, {found.frequency_ghz:.4f} GHz")
    print(f"dies = {len(seeds)}")
    print(f"cpu_seconds_seeds = {cpu_seconds() - mark:.4g}")
    print(f"start_error_max_mv = {start_error * 1e3:.3g}")
    # With the self-bias settling at 1.2 to 2 ns, what is left of the start in a figure is two to three
    # times the change between the halves of its window.
    print(f"duty_drift_max_pct = {drift:.3g}")
    if start_error > START_LIMIT:
        raise BenchError(f"a seed's P1 mean moved by {start_error * 1e3:.3g} mV from the level its run started at")
    least, greatest = extremes(duties)
    print(f"duty_min_pct = {duties[least]:.4g}")
    print(f"duty_max_pct = {duties[greatest]:.4g}")
    for name, (key, seed) in (("min", least), ("max", greatest)):
        print(f"duty_{name}_seed = {seed}")
        print(f"duty_{name}_band = {nominal[key].band}")
        print(f"duty_{name}_dac = {nominal[key].code}")
    for key in nominal:
        print(f"duty_sigma_vtop_{key}_pct = {np.std([duties[key, seed] for seed in seeds], ddof=1):.3g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    if plot:
        plot_duty(plot, run, nominal, duties)
    return 0


def plot_duty(path, run, nominal, duties):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for offset, (key, found) in zip((-0.15, 0.15), nominal.items()):
        seeds = [seed for (setting, seed) in duties if setting == key]
        axis.plot(np.array(seeds) + offset, [duties[key, seed] for seed in seeds], "o", markersize=4,
                  label=f"band {found.band}, DAC {found.code} (VTOP {found.vtop:.3f} V)")
        axis.axhline(found.duty[0], color=axis.lines[-1].get_color(), linewidth=0.8, linestyle=":")
    axis.axhspan(45, 55, color="0.92", zorder=0)
    axis.set_xlabel("mismatch seed (dotted: no mismatch)")
    axis.set_ylabel("duty at CLK_ADC (%)")
    axis.legend(fontsize=7)
    axis.set_title(f"Duty at the ADC load (schematic), {run.corner}, generated by msc.bench buffer --plot", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle over the twenty-die mismatch population, outside CI")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    run = setup(f"buffer_dies{len(POPULATION)}", args.corner)
    try:
        return buffer_bench(run, args.plot, POPULATION)
    except (BenchError, measure.MeasureError) as error:
        print(f"buffer population failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
