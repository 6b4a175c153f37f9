"""Model bench: the loop model and the logic's RTL, with parameters from this bench's own schematic runs."""

import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
import resource
import subprocess
import sys
import warnings

import numpy as np

from model.injection import INJECTION_COLUMNS, load_injection
from model.ring import BANDS, DAC_TOP, RING_COLUMNS, T_REF, load_ring, presets
from model.tables import TableError
from model.tracking import Tracking
from msc import jitter, measure
from msc.cocotb_runs import TESTS, run_shards, sources
from msc.blocks import LATCH_START, trim_figures, trim_run
from msc.injected import switched_levels
from msc.sim import DAC_BITS, OS_MID, ROOT, BenchError, common, levels, reference, simulate

# A fault reruns this bench at every corner after every other check, so its wall time is the tail of
# CI; three ring runs at a time, each ngspice on one thread.
WORKERS = 3
N_TRACKING = 16
INTEGRAL_STEP = 1 / 256

# latch runs
APERTURE_STOP = 300e-12
CLOCK_AT = 100e-12
OUTPUT_START = 0.1
TAIL_ON = 0.25
# Noise below the tracking loop's band moves the null more slowly than the loop follows it, so it is
# an offset and not a dither of the decisions; we integrate from here.
NOISE_FROM = 1e6
NOISE_TO = 1e12

# tracking check
FIT_CYCLES = 1024
BANDWIDTH_TOLERANCE = 0.25
JITTER_CORNER = "tt"
SHARDS = 2


@dataclasses.dataclass
class Blocks:
    ring_table: str
    injection_table: str
    band: int
    code: int
    lsb: float
    trim_gain: float
    trim_per_volt: float
    trim_pole: float
    slope: float
    crossing: float
    aperture: float
    noise_volts: float
    noise_seconds: float


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# ring tuning table

def source_line(run, what):
    return f"# {what} at {run.corner}, written by build/venv/bin/python -m msc.bench model --corner {run.corner}"


# One deck for each end of the DAC steps the BAND pins through every band, one window a band. The DAC
# stays put within a deck, because switching it from 0 to 511 kicked VBP down by 1.1 mV at tt, which had
# not recovered 8 ns later, and the ring ran 1.2% fast meanwhile.
RING_START = 1.0e-9
BAND_SETTLE = 0.1e-9
OPENED_SETTLE = 0.4e-9
# Windows are sized from a planned period a little longer than band 0 and band 15 at code 0 at ss_hot
# (141 and 306 ps), the slowest corner, and a read of 1.3 planned periods holds a whole period of at
# least one of the six crossings of the three stage pairs.
PLANNED_PERIOD = (150e-12, 315e-12)
READ_PERIODS = 1.3
RING_PAIRS = (("xmsc.p1", "xmsc.p3"), ("xmsc.p2", "xmsc.p1"), ("xmsc.p3", "xmsc.p2"))


def band_order(first=0):
    """Every band once, each step switching one band bit (a Gray code from the first band)."""
    return [first ^ index ^ (index >> 1) for index in range(BANDS)]


def band_windows(order):
    """Switching time of each band of the order and the window (start, stop) read on it.

    A bit that switches off leaves its bank plates floating with the charge they had, and the ring's
    period then drifts by up to 0.15% within a nanosecond (ss_hot), so a band entered that way waits
    longer before its window than one entered by switching a bit on, which settled within a period.
    """
    times, windows = [], []
    moment = 0.0
    for index, band in enumerate(order):
        planned = PLANNED_PERIOD[0] + (PLANNED_PERIOD[1] - PLANNED_PERIOD[0]) * band / (BANDS - 1)
        if index == 0:
            settle = RING_START
        else:
            opened = order[index - 1] & ~band
            settle = BAND_SETTLE + (OPENED_SETTLE if opened else 0.0)
        times.append(moment)
        windows.append((moment + settle, moment + settle + READ_PERIODS * planned))
        moment = windows[-1][1]
    return times, windows


def window_periods(time, pairs, windows):
    """Mean ring period in each window, over whole periods of every crossing kind of every stage pair.

    pairs holds (first, second) waveforms whose difference crosses zero once each way a ring period.
    """
    kinds = [measure.crossings(time, first - second, 0.0, edge) for first, second in pairs for edge in ("rise", "fall")]
    periods = []
    for start, stop in windows:
        span, count = 0.0, 0
        for found in kinds:
            inside = found[(found >= start) & (found < stop)]
            if inside.size >= 2:
                span += inside[-1] - inside[0]
                count += inside.size - 1
        if not count:
            raise BenchError(f"no whole ring period between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        periods.append(span / count)
    return np.array(periods)


def window_means(time, value, windows):
    """Time average of a waveform over each window."""
    means = []
    for start, stop in windows:
        grid = np.linspace(start, stop, 200)
        means.append(float(np.mean(np.interp(grid, time, value))))
    return np.array(means)


def ring_deck(run, code, first=0):
    """Free-running frequency (GHz) and mean VTOP of every band at one DAC code, from one deck."""
    order = band_order(first)
    times, windows = band_windows(order)
    body = [line for line in common(order[0], injection=False, pump=False) if not line.startswith("vband")]
    for bit in range(4):
        body += switched_levels(f"band{bit}", [band >> bit & 1 for band in order], times)
    body += [LATCH_START, *levels("D", code, DAC_BITS), *reference([])]
    probes = ["v(xmsc.P1)", "v(xmsc.P2)", "v(xmsc.P3)", "v(xmsc.VTOP)"]
    name = f"model_ring_c{code}"
    waves = simulate(run, name, body, windows[-1][1], probes)
    try:
        periods = window_periods(waves["time"], [(waves[f"v({one})"], waves[f"v({two})"]) for one, two in RING_PAIRS],
                                 windows)
        vtops = window_means(waves["time"], waves["v(xmsc.vtop)"], windows)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return {band: (1e-9 / period, vtop) for band, period, vtop in zip(order, periods, vtops)}


def ring_table(run, folder):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda code: ring_deck(run, code), (0, DAC_TOP))
    rows = [f"{band} {low[band][0]:.5f} {high[band][0]:.5f} {low[band][1]:.4f} {high[band][1]:.4f}" for band in range(BANDS)]
    path = folder / "bands.txt"
    path.write_text("\n".join([source_line(run, "ring tuning on the schematic"), " ".join(RING_COLUMNS), *rows]) + "\n")
    return path


def injection_stand_in(run, folder):
    """Full realignment over half a ring period, the state forcing's design intent, since the inject bench's
    correction table costs about an hour a corner."""
    path = folder / "injection.txt"
    path.write_text("\n".join([source_line(run, "stand-in of full realignment, not measured,"),
                               " ".join(INJECTION_COLUMNS), "-0.5 -0.5", "0.5 0.5"]) + "\n")
    return path


# trim path

# latch noise

LATCH_LOADS = ["Nload_early EARLY_LOAD EARLY VDD VDD pmos_lvt l=20n nfin=1", "Nload_early_n EARLY_LOAD EARLY 0 0 nmos_lvt l=20n nfin=2",
               "Nload_late LATE_LOAD LATE VDD VDD pmos_lvt l=20n nfin=1", "Nload_late_n LATE_LOAD LATE 0 0 nmos_lvt l=20n nfin=2"]


def latch_deck(run, name, lines, analysis, control):
    deck = run.folder / f"{name}.sp"
    deck.write_text("\n".join([f"* managed-sampling-clock {name} at {run.corner}", f".include {run.header}",
                               f".include {run.netlist}", *lines, analysis, ".control", *control, "quit", ".endc",
                               ".end", ""]))
    log = run.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or any(line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
                                   for line in text.splitlines()):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return text


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 4 or data.shape[1] != 2 * count:
        raise BenchError(f"{path}: {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def latch_bench_lines(clock, crossing):
    return ["vsupply VDD 0 {vdd}", *clock, f"vinp INP 0 {crossing:.5f}", f"vinm INM 0 {crossing:.5f}",
            *levels("OS", OS_MID, 5), "xlatch LCLK INP INM OS0 OS1 OS2 OS3 OS4 EARLY LATE VDD 0 msc_latch", *LATCH_LOADS]


def aperture(run, crossing):
    """Integration window of the strong-arm, from its tail node rising through a quarter of the supply
    until an output leaves reset, and the input pair's tail and drain at the middle of that window.

    The tail device conducts well before its gate has fallen through half supply, so the window starts
    on the tail node itself.
    """
    clock = [f"vclock LCLK_SOURCE 0 pwl(0 0 {CLOCK_AT - 10e-12:.4e} 0 {CLOCK_AT + 10e-12:.4e} {{vdd}})",
             "rclock LCLK_SOURCE LCLK 100"]
    name = "model_latch_aperture"
    latch_deck(run, name, latch_bench_lines(clock, crossing), f".tran 0.1p {APERTURE_STOP:.4e} 0 0.1p",
               [".options method=trap", "run",
                f"wrdata {name}.txt v(LCLK) v(xlatch.outp) v(xlatch.outm) v(xlatch.tail) v(xlatch.xp) v(xlatch.xm)"])
    time, (lclk, outp, outm, tail, xp, xm) = read_columns(run.folder / f"{name}.txt", 6)
    clocked = measure.crossings(time, tail, TAIL_ON * run.vdd, "rise")
    started = measure.crossings(time, np.maximum(outp, outm), OUTPUT_START * run.vdd, "rise")
    if len(clocked) != 1 or len(started) < 1 or started[0] <= clocked[0]:
        raise BenchError(f"{name}: the latch did not leave reset after its clock edge")
    window = float(started[0] - clocked[0])
    middle = clocked[0] + window / 2
    return window, float(np.interp(middle, time, tail)), float(np.interp(middle, time, (xp + xm) / 2))


def input_noise(run, crossing, tail, drain, window):
    """Input-referred noise in volts rms of the strong-arm's input pair at its integration bias.

    .noise runs on the pair's own device at the bias of the middle of the integration, with its drain
    current read through a current-controlled source, so the input-referred density is S_id / gm^2. The
    latch integrates over the window, which passes white noise up to 1 / (2 window), and both devices
    of the pair count.
    """
    name = "model_latch_noise"
    lines = ["vsupply VDD 0 {vdd}", f"vtail TAIL 0 {tail:.5f}", f"vgate GATE 0 dc {crossing:.5f} ac 1",
             f"vdrain DRAIN 0 {drain:.5f}", "Ninp DRAIN GATE TAIL VDD pmos_slvt l=20n nfin=8",
             "hsense SENSE 0 vdrain 1", ".options sparse"]
    latch_deck(run, name, lines, f".noise v(SENSE) vgate dec 20 {NOISE_FROM:.3e} {NOISE_TO:.3e}",
               ["run", "setplot noise1", f"wrdata {name}.txt inoise_spectrum"])
    frequency, (density,) = read_columns(run.folder / f"{name}.txt", 1)
    return integrated_noise(frequency, density, window)


def integrated_noise(frequency, density, window, devices=2):
    """rms volts of a density in V/sqrt(Hz) over NOISE_FROM to 1 / (2 window), for the given devices."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("the noise spectrum is garbled")
    top = 1 / (2 * window)
    if frequency[0] > NOISE_FROM * 1.0001 or frequency[-1] < top:
        raise BenchError(f"the noise spectrum does not cover {NOISE_FROM:.3g} to {top:.3g} Hz")
    inside = frequency <= top
    grid = np.append(frequency[inside], top)
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(devices * np.trapezoid(power, grid))


def noise_in_time(volts, slope):
    """Latch noise in seconds: the input-referred voltage over the slope of P2 - P1 at its crossing."""
    if not slope > 0 or not volts >= 0:
        raise BenchError(f"noise {volts} V against a slope of {slope} V/s")
    return volts / slope


def blocks(run):
    folder = run.folder / "model"
    folder.mkdir(exist_ok=True)
    start = cpu_seconds()
    ring_path = ring_table(run, folder)
    print(f"cpu_seconds_ring_table = {cpu_seconds() - start:.4g}")
    try:
        ring = load_ring(ring_path)
        preset = presets(ring, N_TRACKING)
    except (TableError, ValueError) as error:
        raise BenchError(f"the ring table of this run is unusable: {error}") from None
    injection_path = injection_stand_in(run, folder)
    load_injection(injection_path)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        early, late = pool.map(lambda held: trim_run(run, preset.band, preset.code, held), (True, False))
    gain, per_volt, pole = trim_figures(early, late)
    slope = (early.slope + late.slope) / 2
    crossing = (early.crossing + late.crossing) / 2
    window, tail, drain = aperture(run, crossing)
    volts = input_noise(run, crossing, tail, drain, window)
    return Blocks(str(ring_path), str(injection_path), preset.band, preset.code, float(ring.lsb(preset.band)), gain,
                  per_volt, pole, slope, crossing, window, volts, noise_in_time(volts, slope))


# RTL in the loop

def run_cases(run, settings):
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from model_cases import model_cases

    where = run.folder / "model"
    parameters = where / "parameters.json"
    parameters.write_text(json.dumps(settings, indent=1))
    try:
        names = [case.name for case in model_cases(settings)]
    except (TableError, ValueError) as error:
        raise BenchError(f"the model cases cannot be built: {error}") from None
    found, problems = run_shards(where, sources(), {"MSC_MODEL_PARAMS": str(parameters)}, exit_is_problem=False)
    by_name = {record["name"]: record for record in found}
    missing = [name for name in names if name not in by_name]
    if problems or missing:
        raise BenchError("; ".join(problems + ([f"cases left no record: {', '.join(missing)}"] if missing else [])))
    return [by_name[name] for name in names]


def metered_cases(run, settings):
    """run_cases and the CPU seconds of its simulators."""
    start = cpu_seconds()
    records = run_cases(run, settings)
    return records, cpu_seconds() - start


# figures

def passed(record, prefixes=None):
    checks = record["checks"]
    chosen = [check for check in checks if prefixes is None or check["name"].startswith(prefixes)]
    return bool(chosen) and all(check["passed"] for check in chosen)


def lock_time_us(records):
    """Worst lock time in us over the lock cases, infinite when a case never locked."""
    lock = [record for record in records if record["kind"] == "lock"]
    if not lock:
        raise BenchError("no lock case ran")
    times = [record["figures"].get("lock_cycles", math.inf) if passed(record, ("locked",)) else math.inf
             for record in lock]
    return max(times) * T_REF * 1e6


HOLD_CHECKS = ("locked", "LOCKED held through the step", "no loss", "16 ring cycles a period")


def held(record):
    """Every hold check is there and passed; a check met twice (before and after the step) counts both times."""
    return all(any(check["name"].startswith(prefix) for check in record["checks"]) for prefix in HOLD_CHECKS) \
        and passed(record, HOLD_CHECKS)


def step_held(records):
    """1 when every step case locked and held lock through its step."""
    steps = [record for record in records if record["kind"] == "step"]
    if not steps:
        raise BenchError("no step case ran")
    return int(all(held(record) for record in steps))


TRACKING_CHECKS = ("locked", "LOCKED held through the step", "16 ring cycles a period")


def step_response(records, step, cycles=FIT_CYCLES):
    """Mean share of a small frequency step left in the drift, over the tracking cases of both signs.

    Each case's drift is taken against its own mean before the step, and edges after a skipped pulse
    are left out.
    """
    rows = []
    for record in records:
        if record["kind"] != "tracking":
            continue
        if not passed(record, TRACKING_CHECKS):
            raise BenchError(f"tracking case {record['name']} lost lock")
        before = np.array([np.nan if value is None else value for value in record["figures"]["drift_before_ps"]])
        after = np.array([np.nan if value is None else value for value in record["figures"]["drift_after_ps"]])
        sign = 1 if record["name"].startswith("model_tracking_up") else -1
        rows.append(sign * (after[:cycles] - np.nanmean(before)) * 1e-12 / (T_REF * step))
    if not rows:
        raise BenchError("no tracking case ran")
    # an edge that every case skipped stays NaN
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        return np.nanmean(np.array(rows), axis=0)


def fitted_gain(tracking, left):
    """Factor on the detector gain whose linear step response is nearest the simulated one, over the
    edges that the response holds.

    The factor scales K_d itself, because a factor on the noise cannot raise K_d above 1 / a, the
    dither term's ceiling.
    """
    known = np.isfinite(left)
    if np.count_nonzero(known) < len(left) / 2:
        raise BenchError("the simulated step response is missing at most of its edges")

    def misfit(log_factor):
        fitted = dataclasses.replace(tracking, gain_factor=tracking.gain_factor * math.exp(log_factor))
        return float(np.sum((fitted.step(len(left))[known] - left[known]) ** 2))

    grid = np.linspace(math.log(0.01), math.log(100), 81)
    with np.errstate(over="ignore", invalid="ignore"):
        misfits = np.array([misfit(value) for value in grid])
        if not np.any(np.isfinite(misfits)):
            raise BenchError("no detector gain gives a finite step response")
        best = grid[int(np.nanargmin(np.where(np.isfinite(misfits), misfits, np.nan)))]
        low, high = best - (grid[1] - grid[0]), best + (grid[1] - grid[0])
        for _ in range(60):
            one, two = low + (high - low) / 3, high - (high - low) / 3
            if misfit(one) < misfit(two):
                high = two
            else:
                low = one
    return math.exp((low + high) / 2)


def loop_bandwidth(tracking, what):
    """The tracking loop's -3 dB frequency, or f_ref / 2 when it stays above -3 dB up to there.

    A sampled loop has no bandwidth beyond half its sampling rate, so a loop that is still above -3 dB
    there gets f_ref / 2, which fails the row, rather than stopping the bench.
    """
    try:
        return tracking.bandwidth()
    except ValueError as error:
        if abs(tracking.closed(tracking.f_ref / 2)) < 1 / math.sqrt(2):
            raise BenchError(f"{what}: {error}") from None
    print(f"{what}: the closed loop stays above -3 dB up to f_ref / 2")
    return tracking.f_ref / 2


def model_bench(run, plot=None):
    start = cpu_seconds()
    found = blocks(run)
    block_cpu = cpu_seconds() - start
    print(f"model, with parameters from this bench's schematic runs at {run.corner}")
    print(f"preset_band = {found.band}")
    print(f"preset_code = {found.code}")
    print(f"dac_lsb_mhz = {found.lsb / 1e6:.5g}")
    print(f"trim_gain_khz = {found.trim_gain / 1e3:.4g}")
    print(f"trim_per_volt_mhz = {found.trim_per_volt / 1e6:.4g}")
    print(f"trim_pole_mhz = {found.trim_pole / 1e6:.4g}")
    print(f"latch_slope_mv_per_ps = {found.slope * 1e-9:.4g}")
    print(f"latch_crossing_v = {found.crossing:.4g}")
    print(f"latch_aperture_ps = {found.aperture * 1e12:.4g}")
    print(f"latch_noise_mv = {found.noise_volts * 1e3:.4g}")
    print(f"latch_noise_ps = {found.noise_seconds * 1e12:.4g}")
    print(f"cpu_seconds_blocks = {block_cpu:.4g}")

    # linear loop at N = 16 and the small step that checks it
    tracking = Tracking(noise=found.noise_seconds, n=N_TRACKING, proportional=found.trim_gain, pole=found.trim_pole,
                        integral=found.lsb * INTEGRAL_STEP)
    tracking = dataclasses.replace(tracking, dither=found.lsb * tracking.drift_per_hz / 2)
    step = found.noise_seconds / T_REF
    settings = {"corner": run.corner, "ring_table": found.ring_table, "injection_table": found.injection_table,
                "latch_noise_s": found.noise_seconds, "trim_gain_hz": found.trim_gain, "trim_pole_hz": found.trim_pole,
                "tracking_step": step}
    # The jitter estimate at tt shares nothing with the model's cases, so the cases run beside it, in a
    # process of their own that keeps their CPU out of the estimate's figures. It is forked while no
    # thread runs.
    estimate = None
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as beside:
        pending = beside.submit(metered_cases, run, settings)
        if run.corner == JITTER_CORNER:
            estimate = jitter.jitter_figures(run, tracking=tracking, preset=(found.band, found.code),
                                             injection_path=found.injection_table)
        records, cases_cpu = pending.result()
    print(f"cpu_seconds_cases = {cases_cpu:.4g}")

    for record in records:
        missed = [check for check in record["checks"] if not check["passed"]]
        figures = record["figures"]
        parts = [f"case {record['name']}: {'MISS' if missed else 'pass'}"]
        if "lock_cycles" in figures:
            parts.append(f"lock {figures['lock_cycles']} cycles ({figures['lock_cycles'] * T_REF * 1e6:.3f} us)")
        parts += [f"{key} {figures[key]}" for key in ("band", "dac", "skew_null", "dac_after", "dac_target_after")
                  if key in figures]
        parts += [f"missed '{check['name']}' ({check['detail']})" for check in missed]
        if record["kind"] != "tracking" or missed:
            print(", ".join(parts).replace(" = ", " "))

    left = step_response(records, step)
    factor = fitted_gain(tracking, left)
    bandwidth = loop_bandwidth(tracking, "tracking transfer function")
    read = loop_bandwidth(dataclasses.replace(tracking, gain_factor=factor), "tracking loop fitted to the step")
    print(f"tracking_step_ppm = {step * 1e6:.4g}")
    print(f"tracking_detector_gain_fitted = {factor:.3g}")
    print(f"tracking_bw_step_mhz = {read / 1e6:.4g}")
    print(f"lock_time_us = {lock_time_us(records):.4g}")
    print(f"step_held = {step_held(records)}")
    print(f"tracking_bw_transfer_mhz = {bandwidth / 1e6:.4g}")
    # the row takes the wider of the two, so a transfer function that reads low cannot hide a fast loop
    print(f"tracking_bw_mhz = {max(bandwidth, read) / 1e6:.4g}")

    # random jitter at tt, an estimate from .noise and the ISF, with this bench's loop and preset
    if estimate is not None:
        print("jitter: estimate from simulated sensitivities (ISF) and device noise (.noise) on the schematic")
        for name, value in estimate.items():
            if isinstance(value, (int, float)):
                print(f"{name} = {value:.4g}")
    print(f"cpu_seconds = {cpu_seconds() - start:.4g}")
    # A miss of this check is listed on the open list (tracking_bw_step_check) and does not stop the bench.
    difference = read / bandwidth - 1
    verdict = "pass" if abs(difference) <= BANDWIDTH_TOLERANCE else "MISS"
    print(f"tracking_bw_step_check: {verdict}, the simulated step differs from the transfer function by "
          f"{100 * difference:+.1f}% (tolerance {100 * BANDWIDTH_TOLERANCE:g}%)")
    print(f"tracking_bw_step_diff_pct = {100 * difference:.4g}")
    return 0
