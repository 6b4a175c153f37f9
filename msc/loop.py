"""Loop bench: the closed loop on transistors with the accumulator and skew servo in Icarus through d_cosim."""

import argparse
import concurrent.futures
import dataclasses
import multiprocessing
import resource
import sys

import numpy as np

from model import step
from model.trim import TrimPath
from msc import injected, lock_rule, measure, residual
from msc.blocks import ring_frequency, trim_figures, trim_run
from msc.sim import (DAC_BITS, DAC_TOP, F_REF, F_TARGET, FIRST_EDGE, N, ROOT, SKEW_BITS, T_REF, BenchError, common,
                     cpu_spent, levels, reference, setup, simulate)

# loop run, in reference cycles
LOOP_CYCLES = 102
PROBE_CYCLES = 10
RESET_CYCLES = 1
LOAD_CYCLE = 1
INJECT_CYCLE = 3
SERVO_START = 12
LOCK_WINDOW = (60, 92)
STEP_CYCLE = 93
STEP_SIZE = 20e-12
FREQUENCY_STEP = 0.005

# presets, off the settled codes on purpose
PRESET_OFFSET = 2
SKEW_OFFSET = 5

# Accumulator gears of the tracking logic (0 to 3 step 1, 1/4, 1/32 and 1/256 LSB) from the cycle
# given. The skew servo runs from SERVO_START until the lock gear, and SKEW is held after it. A fast
# gear of 72 cycles was tried and taken back (doc/failures/loop.rst).
GEARS = ((INJECT_CYCLE + 1, 0), (44, 1), (56, 3))
LOCK_GAIN_CYCLE = GEARS[-1][0]
# DitherGear of the accumulator in the co-simulation: from this gear on the DAC pins toggle
DITHER_GEAR = 2
FRACTION_BITS = 8
# The decision at the first pulse reads the free ring's start phase, which the bench sets a quarter
# period early on purpose, so the first decisions are judged from the next one on.
FIRST_JUDGED = INJECT_CYCLE + 1

# SKEW step: each code held for this many pulses, the last SKEW_SETTLED of each taken
SKEW_START = 8
SKEW_HOLD = 6
SKEW_SETTLED = 2
RESET_CODE = 96
SKEW_TOP = 2 ** SKEW_BITS - 1

# The nominal die's nulls at every ratio, for the SKEW bank's span margin; N = 16 is the preset's sweep.
RATIOS = [14, 15, 16, 17, 18]
# The population and the other ratios run beside the main chain from its first deck on, and end near it.
BESIDE_WORKERS = 3
# latch margin on the decisions at least this far from the flip
MARGIN_FROM_FLIP = 1e-12


@dataclasses.dataclass
class Timeline:
    """Reference edges and the controls that the sequencer would drive, in seconds from the run's start."""

    first: float
    cycles: int
    step_cycle: int = None

    def edge(self, k):
        return self.first + k * T_REF + (STEP_SIZE if self.step_cycle is not None and k >= self.step_cycle else 0.0)

    @property
    def edges(self):
        return [self.edge(k) for k in range(self.cycles + 1)]

    @property
    def stop(self):
        return self.edge(self.cycles) + 0.4 * T_REF

    def between(self, k):
        return self.edge(k) - 0.5 * T_REF

    def ahead(self, k):
        """A quarter period before the falling CLK_REF edge that launches INJ_EN for edge k."""
        return self.edge(k) - 0.75 * T_REF


def switched(name, node, on, off=None, start_high=False):
    """A control level of the sequencer's outputs, changing at time on (and back at off), with 20 ps edges."""
    low, high = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    points = [f"0 {low}", f"{on:.6e} {low}", f"{on + 20e-12:.6e} {high}"]
    if off is not None:
        points += [f"{off:.6e} {high}", f"{off + 20e-12:.6e} {low}"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def loop_body(band, dac_preset, skew_preset, timeline, closed=True):
    """The loop deck: every analog block on transistors, accumulator and skew servo in Icarus.

    With closed False the deck is the open-loop probe: injection on from INJECT_CYCLE, tracking and servo off.
    """
    lines = common(band, injection=False, pump=False)
    lines = [line for line in lines if not line.startswith(("vinj ", "vcp ", "vskew"))]
    lines += reference(timeline.edges)
    lines += [switched("vtrk_reset", "TRK_RESET", timeline.between(RESET_CYCLES), start_high=True),
              switched("vtrk_load", "TRK_LOAD", timeline.between(LOAD_CYCLE), timeline.between(LOAD_CYCLE + 1)),
              switched("vtrk_inject", "TRK_INJECT", timeline.ahead(INJECT_CYCLE))]
    lines += levels("DAC_PRESET", dac_preset, DAC_BITS) + levels("SKEW_PRESET", skew_preset, SKEW_BITS)
    if closed:
        lines += [switched("vcp", "CP_EN", timeline.between(INJECT_CYCLE + 1)),
                  switched("vtrk_enable", "TRK_ENABLE", timeline.between(INJECT_CYCLE + 1)),
                  switched("vservo", "SERVO_ENABLE", timeline.between(SERVO_START), timeline.between(LOCK_GAIN_CYCLE))]
        for bit in range(2):
            points = ["0 0"]
            for cycle, gear in GEARS:
                level = "{vdd}" if gear >> bit & 1 else "0"
                points += [f"{timeline.between(cycle):.6e} {points[-1].split()[1]}", f"{timeline.between(cycle) + 20e-12:.6e} {level}"]
            lines += [f"vgear{bit} TRK_GEAR{bit} 0 pwl(" + " ".join(points) + ")"]
    else:
        lines += ["vcp CP_EN 0 0", "vtrk_enable TRK_ENABLE 0 0", "vservo SERVO_ENABLE 0 0",
                  "vgear0 TRK_GEAR0 0 0", "vgear1 TRK_GEAR1 0 0"]
    lines += [".include msc_tracking_cosim.sp",
              "Nload_rail_p RAIL_LOAD TRK_AT_RAIL VDD VDD pmos_lvt l=20n nfin=2", "Nload_rail_n RAIL_LOAD TRK_AT_RAIL 0 0 nmos_lvt l=20n nfin=2",
              "Cw_rail_load RAIL_LOAD 0 {0.15f*cap_scale*wire_scale}"]
    return lines


LOOP_PROBES = (["v(CLK_REF)", "v(CLK_ADC)", "v(EARLY)", "v(LCLK)", "v(INJ_EN)", "v(xmsc.VTOP)", "v(xmsc.INJ_P)", "v(xmsc.P1)",
                "v(xmsc.P3)", "i(vsupply)"] + [f"v(D{bit})" for bit in range(DAC_BITS)]
               + [f"v(SKEW{bit})" for bit in range(SKEW_BITS)]
               + [f"v(TRK_FRAC{bit})" for bit in range(FRACTION_BITS)])


def link_cosim(run):
    vvp = ROOT / "build" / "rtl" / "msc_tracking.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl")
    for name, source in (("msc_tracking.vvp", vvp), ("msc_tracking_cosim.sp", ROOT / "bench" / "cosim" / "msc_tracking_cosim.sp")):
        place = run.folder / name
        place.unlink(missing_ok=True)
        place.symlink_to(source)


def run_loop(run, name, band, dac_preset, skew_preset, timeline, closed=True):
    waves = simulate(run, name, loop_body(band, dac_preset, skew_preset, timeline, closed), timeline.stop, LOOP_PROBES)
    half = run.vdd / 2
    time = waves["time"]
    waves["ref_edges"] = measure.crossings(time, waves["v(clk_ref)"], half, "rise")
    waves["adc_edges"] = measure.crossings(time, waves["v(clk_adc)"], half, "rise")
    return waves


def at(waves, name, moments):
    return np.interp(moments, waves["time"], waves[name])


def codes(waves, moments, vdd, pin="d", bits=DAC_BITS):
    return measure.code_at(waves["time"], [waves[f"v({pin}{bit})"] for bit in range(bits)], moments, vdd / 2)


def lock_delay(waves, periods):
    """Mean time from a CLK_REF edge to the next CLK_ADC edge over the given periods."""
    ref = waves["ref_edges"][list(periods)]
    return float(np.mean(measure.delays_after(ref, waves["adc_edges"])))


def free_offset(waves, timeline):
    """Where the free-running ring's edges fall after the reference edge of the first pulse, modulo its period."""
    edge = timeline.edge(INJECT_CYCLE)
    return measure.free_phase(waves["adc_edges"], timeline.edge(LOAD_CYCLE) + 0.3 * T_REF, edge, edge)


def skew_step(run, ports, setting, low, high):
    """LCLK's delay per SKEW code from the null's code to the preset, ring at zero drift.

    Each code holds for SKEW_HOLD pulses and gives the mean delay of its last SKEW_SETTLED against the
    pulse, as the inject bench's SKEW table reads it. SKEW goes back to the null's code afterwards, so
    that a slow drift of the replica's rail falls out of the step.
    """
    if high == low:
        raise BenchError(f"the SKEW preset {high} sits on the null's code, so no step can be read")
    holds = [SKEW_START, SKEW_HOLD, SKEW_HOLD]
    plan = [low] * holds[0] + [high] * holds[1] + [low] * holds[2]
    result = injected.injected_run(run, ports, "skew_step", setting, [0.0] * (len(plan) - 1), [True] * len(plan), plan,
                                   respond=False)
    t = result.waves["time"]
    middle = measure.first_after(t, result.waves["v(xinj.inj_p)"], run.vdd / 2, "rise", result.found.ref, 0.5e-9)
    return lock_rule.code_step(result.found.lclk - middle, holds, SKEW_SETTLED, low, high)




def verify(run, ports, setting, null):
    """Latch margin before the pulse and a clean skipped pulse, at the null's code and set drifts about it."""
    code = int(min(max(round(null), 0), SKEW_TOP))
    offsets = [-3e-12, 0.0, 3e-12]
    drifts = [0.0] + offsets + [0.0] * 3
    pulsed = [True] * (len(offsets) + 3) + [False, True]
    result = injected.injected_run(run, ports, "verify_n18", setting, drifts, pulsed, code)
    used = np.arange(2, len(offsets) + 2)
    edges = result.on[used]
    # At ff_cold the swept null code left every decision of the check on one side (the sweep's bias, see
    # doc/failures/inject_bench.rst). The turn then lies beyond the last offset on that side, which is
    # taken as the turn (a bound), so that the decision there is left out of the margin.
    bound, side = measure.turn_or_bank_edge(offsets, result.found.early[edges], beyond=0.0)
    turn, turned = (bound, 0) if side else (injected.flip(result, used, run)[0], 1)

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


def nominal_part(fit, gain, n, checked):
    """The nominal die's setting and null at one ratio, on msc_top, with the latch margin check at it if
    checked."""
    def part(worker, _reduced):
        start = cpu_spent()
        ports = injected.prepare(worker, full=True)
        setting = injected.chosen_setting(worker, ports, fit, gain, n, f"search_codes_n{n}")
        null, early, side = injected.null_by_sweep(worker, setting, name=f"null_n{n}", ports=ports)
        figures = verify(worker, ports, setting, null) if checked else {}
        return setting, null, int(early.sum()), side, figures, cpu_spent() - start
    return part


OTHERS = [n for n in RATIOS if n != N]


def beside(run, fit, gain):
    """What needs only the band fit, on run folders of its own: the population of dies, and the nominal
    die's settings and nulls at the other ratios with the latch margin at N = 18."""
    parts = residual.seed_parts() + [nominal_part(fit, gain, n, n == 18) for n in OTHERS]
    found = injected.Pool(run, BESIDE_WORKERS).map(parts)
    return found[:len(residual.SEEDS)], dict(zip(OTHERS, found[len(residual.SEEDS):]))


def preset(run, ports, fit, gain):
    """The nominal die's setting for N from the search, the same moved onto zero drift with its free
    period read there, and the null swept at the latter."""
    setting = injected.chosen_setting(run, ports, fit, gain, N, f"search_codes_n{N}")
    settled = setting.code + (N * setting.period - T_REF) / T_REF / gain
    code = int(round(min(max(settled, 0), DAC_TOP)))
    period = injected.free_periods(run, ports, f"preset_b{setting.band}_c{code}", [(setting.band, code)],
                                   referenced=True, wait=injected.SETTLE_PERIODS)[0]
    chosen = injected.Setting(N, setting.band, code, period)
    null, sweep, side = injected.null_by_sweep(run, chosen, name="null_n16", ports=ports)
    return setting, chosen, null, sweep, side


def loop_bench(run, plot=None):
    start_bench = resource.getrusage(resource.RUSAGE_CHILDREN)
    # presets from the inject bench's own searches at this corner: the band and code for N times the
    # reference with the reference running, the code moved onto zero drift, and the null by a SKEW sweep
    ports = injected.prepare(run, full=True)
    fit, gain = injected.band_fit(run, ports)
    link_cosim(run)
    # The population of dies and the other ratios' settings and nulls need only the band fit, so they run
    # beside the main chain. A process of their own keeps their simulators' CPU time out of the main run's
    # figure; it is forked before any thread of this process starts.
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
        pending = pool.submit(beside, run, fit, gain)
        setting, preset_setting, null, sweep, side = preset(run, ports, fit, gain)
        band, free_code, on_code = preset_setting.band, preset_setting.code, preset_setting.period
        frequency = 1 / on_code / 1e9
        slope = gain * frequency
        dac_preset = free_code + PRESET_OFFSET
        skew_preset = int(min(max(round(null) + SKEW_OFFSET, 0), SKEW_TOP))
        f_reset = ring_frequency(run, band, RESET_CODE, f"search_b{band}_c{RESET_CODE}")[0] * 1e9
        print(f"preset_band = {band}")
        print(f"free_code = {free_code}")
        print(f"free_frequency_ghz = {frequency:.6g}")
        print(f"dac_lsb_mhz = {slope * 1e3:.6g}")
        print(f"null_code_preset = {null:.4g}")
        print(f"null_sweep_early = {int(sweep.sum())}")
        # a null beyond the bank puts the preset on the rail nearest it
        print(f"null_outside_bank = {side}")
        print(f"dac_preset = {dac_preset}")
        print(f"skew_preset = {skew_preset}")

        # LCLK's delay per SKEW code, for the combined preset error of the lock rule
        before = cpu_spent()
        step_delay = skew_step(run, ports, preset_setting, int(min(max(round(null), 0), SKEW_TOP)), skew_preset)
        step_cpu = cpu_spent() - before

        # open-loop probe at the presets: where the free ring sits, and where the pulses put it
        probe = Timeline(FIRST_EDGE, PROBE_CYCLES)
        waves = run_loop(run, "loop_probe", band, dac_preset, skew_preset, probe, closed=False)
        lock = lock_delay(waves, range(PROBE_CYCLES - 4, PROBE_CYCLES))
        offset, period = free_offset(waves, probe)

        # The main run differs from the probe only after the first pulse, so delaying its timeline, while the
        # ring still runs at the reset code, moves the ring's phase at the first pulse to a quarter period early.
        target = (lock - period / 4) % period
        cycles = ((offset - target) / period) % 1
        main = Timeline(FIRST_EDGE + cycles / f_reset, LOOP_CYCLES, STEP_CYCLE)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        waves = run_loop(run, "loop", band, dac_preset, skew_preset, main)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        dies, nominal = pending.result()
    # A residual that fails leaves the loop's own figures to be printed, and the bench fails after them.
    # A seed that gives no residual is no failure of the bench: static phase then has no figure.
    try:
        (detector, detector_notes), detector_error = residual.dies_figures(dies, null), None
    except (BenchError, measure.MeasureError) as failure:
        (detector, detector_notes), detector_error = ({}, []), failure
    start_offset, _ = free_offset(waves, main)
    start_phase = measure.wrap(start_offset - lock, period)

    # per reference period: decisions, DAC code, SKEW code and the accumulator's fraction
    ref, adc = waves["ref_edges"], waves["adc_edges"]
    if len(ref) < LOOP_CYCLES + 1:
        raise BenchError(f"CLK_REF shows {len(ref)} edges of {LOOP_CYCLES + 1}")
    ref = ref[:LOOP_CYCLES + 1]
    counts = measure.count_per_period(ref, adc)
    first, last = LOCK_WINDOW
    window = ref[first:last + 1]
    early = (at(waves, "v(early)", ref[:LOOP_CYCLES] + 0.6 * T_REF) > run.vdd / 2).astype(int)
    moments = ref[:LOOP_CYCLES] + 0.9 * T_REF
    dac = codes(waves, moments, run.vdd)
    skew = codes(waves, moments, run.vdd, "skew", SKEW_BITS)
    fraction = codes(waves, moments, run.vdd, "trk_frac", FRACTION_BITS)
    dither_start = next(cycle for cycle, gear in GEARS if gear >= DITHER_GEAR)
    whole = np.concatenate([lock_rule.whole_values(dac[:dither_start], fraction[:dither_start], False),
                            lock_rule.whole_values(dac[dither_start:], fraction[dither_start:], True)])

    # skip reads: the decision of the edge after each edge that INJ_EN left out
    enabled = at(waves, "v(inj_en)", ref[INJECT_CYCLE:LOCK_GAIN_CYCLE + 2]) > run.vdd / 2
    skipped = np.nonzero(~enabled)[0] + INJECT_CYCLE
    reads = early[skipped + 1]
    read_turn = lock_rule.first_turn(reads) if reads.size else None

    # N ring cycles and a steady correction through the window
    exact = lock_rule.exact_cycles(counts[first:last], N)
    correction = measure.corrections(window, adc, N) if exact else np.array([np.nan])
    correction_change = measure.settling_ps(correction) if exact else float("inf")

    # tracking settled in the window: decisions balanced, whole value still
    share = lock_rule.early_share(early[first:last])
    move = lock_rule.value_move_lsb(whole[first:last + 1])
    settled_value = float(np.mean(whole[first:last]))
    window_settled = lock_rule.settled(share, move)

    # The first gear turns with the DAC on the side of its preset that the combined preset error gives,
    # judged once the acquisition pulse's after-effect has decayed: the first decisions read EARLY at
    # either sign of start.
    dac_drift = N * on_code - T_REF - PRESET_OFFSET * gain * T_REF
    skew_offset = skew_preset - null
    error = lock_rule.preset_error(dac_drift, skew_offset, step_delay)
    first_gear = slice(FIRST_JUDGED, GEARS[1][0])
    loaded = whole[FIRST_JUDGED - 1]
    turn = lock_rule.settled_turn(early[first_gear])
    turn_cycle = FIRST_JUDGED + turn if turn is not None else None
    on_side = lock_rule.turned_on_preset_side(early[first_gear], whole[first_gear], loaded, error)
    turn_target = lock_rule.turn_code(dac_preset, error, gain * T_REF)

    servo_dithered = lock_rule.skip_reads_dithered(reads, skipped + 1, LOCK_GAIN_CYCLE)
    pieces = {"exact_cycles": exact, "correction_steady": correction_change < lock_rule.CORRECTION_CHANGE_PS,
              "window_settled": window_settled, "turned_on_preset_side": on_side,
              "skip_reads_dithered": servo_dithered}
    locked = all(pieces.values())
    print(f"start_phase_ps = {start_phase * 1e12:.4g}")
    print(f"cycles_min = {int(counts[first:last].min())}")
    print(f"cycles_max = {int(counts[first:last].max())}")
    print(f"correction_change_ps = {correction_change:.4g}")
    print(f"skew_step_ps = {step_delay * 1e12:.4g}")
    print(f"dac_drift_per_code_ps = {gain * T_REF * 1e12:.4g}")
    print(f"preset_dac_drift_ps = {dac_drift * 1e12:.4g}")
    print(f"preset_skew_offset_codes = {skew_offset:.4g}")
    print(f"preset_error_ps = {error * 1e12:.4g}")
    print(f"first_decision_early = {int(early[FIRST_JUDGED])}")
    print(f"after_effect_decisions = {lock_rule.AFTER_EFFECT_DECISIONS}")
    print(f"settled_sign_change = {turn_cycle if turn_cycle is not None else -1}")
    print(f"dac_turn_code_expected = {turn_target:.4g}")
    print(f"dac_value_loaded = {loaded:.5g}")
    print(f"dac_value_at_settled_turn = {whole[turn_cycle] if turn_cycle is not None else float('nan'):.5g}")
    print(f"window_early_share = {share:.3g}")
    print(f"window_value_move_lsb = {move:.4g}")
    print(f"window_mean_value = {settled_value:.5g}")
    print(f"skips = {skipped.size}")
    print(f"skip_reads_early = {reads.mean() if reads.size else float('nan'):.3g}")
    print(f"skip_first_sign_change = {int(skipped[read_turn] + 1) if read_turn is not None else -1}")
    print(f"skew_code_held = {int(skew[first])}")
    print(f"skew_code_moved = {int(skew[first]) - skew_preset}")
    print(f"dac_code_final = {int(dac[last - 1])}")
    for name, value in pieces.items():
        print(f"{name} = {int(value)}")
    print(f"locked = {int(locked)}")

    # the nominal die's nulls over N, the latch margin at N = 18, and the SKEW bank's span margin over
    # them and three sigma of the population's nulls
    nulls, outside = {16: null}, [side]
    for n in sorted(nominal):
        n_setting, nulls[n], early_count, n_side, figures, part_cpu = nominal[n]
        outside.append(n_side)
        print(f"band_n{n} = {n_setting.band}")
        print(f"code_n{n} = {n_setting.code}")
        print(f"null_code_n{n} = {nulls[n]:.4g}")
        print(f"null_sweep_early_n{n} = {early_count}")
        print(f"null_outside_bank_n{n} = {n_side}")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    print(f"cpu_seconds_nominal = {sum(part[-1] for part in nominal.values()):.4g}")
    print(f"cpu_seconds_skew_step = {step_cpu:.4g}")
    print(f"null_code_min = {min(nulls.values()):.4g}")
    print(f"null_code_max = {max(nulls.values()):.4g}")
    sigma = detector.get("population_null_sigma_codes", float("nan"))
    if np.isfinite(sigma):
        low, high = min(nulls.values()) - 3 * sigma, max(nulls.values()) + 3 * sigma
        print(f"skew_span_margin_pct = {measure.span_margin_pct(low, high):.4g}")
        # with a null beyond the bank the margin is an upper bound: the null lies further out than taken
        print(f"skew_span_margin_bound = {int(any(outside) or detector.get('population_null_outside', 0) > 0)}")

    # detector residual over mismatch seeds
    print_population(detector, detector_notes)
    if detector and not np.isfinite(detector["static_phase_residual_3sigma_ps"]):
        print("static phase: no figure, since a seed's residual is a bound, coarse or unread")
    if exact:
        # The held drift is the free-running drift per period at the window's mean whole value, so the
        # dithered half code counts. The free period comes with the reference running and the pulses off,
        # because the replica stages' load on VTOP moves the ring. The code step's frequency is the DAC
        # gain of the search, since two runs one code apart differ by less than their resolution.
        floor = int(np.floor(settled_value))
        periods = injected.free_periods(run, ports, f"free_b{band}_c{floor}", [(band, floor)], referenced=True,
                                        wait=injected.SETTLE_PERIODS)
        held = measure.held_phase(1 / periods[0], settled_value, slope * 1e9, N, T_REF)
        print(f"correction_ps = {np.mean(correction) * 1e12:.4g}")
        print(f"held_detuning_mhz = {(N / (T_REF - held) - F_TARGET) / 1e6:.4g}")
        print(f"held_drift_ps = {held * 1e12:.4g}")
        lock_edges = adc[(adc >= window[0]) & (adc < window[-1])]
        if detector_error is None:
            for name, value in lock_rule.locked_figures(locked, held * 1e12, detector, lock_edges, F_REF).items():
                print(f"{name} = {value:.4g}")
            if locked and detector.get("static_phase_residual_bound"):
                # a die whose skew servo rails enters with the drift it holds there
                print("static_phase_bound = 1")
                print("static phase: a lower bound, since a die's null lies beyond the SKEW bank and its skew servo rails")
    inside = (waves["time"] >= window[0]) & (waves["time"] <= window[-1])
    print(f"duty_pct = {measure.duty_pct(waves['time'][inside], waves['v(clk_adc)'][inside], run.vdd / 2):.4g}")
    print(f"power_mw = {measure.power_mw(waves['time'], waves['i(vsupply)'], run.vdd, window[0], window[-1]):.4g}")
    print(f"cpu_seconds_loop_run = {cpu:.4g}")
    print(f"cpu_seconds_per_cycle = {cpu / LOOP_CYCLES:.4g}")

    # response to the reference step, for the model comparison
    transistors = measure.step_phases(ref[STEP_CYCLE - 4:STEP_CYCLE + 8], adc, on_code) * 1e12
    for index, value in enumerate(transistors, start=1):
        print(f"step_phase_{index}_ps = {value:.4g}")
    agreement(run, ports, setting, band, free_code, 1 / on_code, slope * 1e9, transistors)
    if plot:
        plot_lock(plot, run, counts, dac, skew, early[INJECT_CYCLE:], waves, ref)
    # every run of the bench, the SKEW step and the residual's process included
    end_bench = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {end_bench.ru_utime + end_bench.ru_stime - start_bench.ru_utime - start_bench.ru_stime:.4g}")
    if detector_error is not None:
        raise BenchError(f"detector residual: {detector_error}")
    return 0


def agreement(run, ports, setting, band, code, frequency, lsb, transistors):
    """The model on the same reference step, from this bench's own block runs at the corner.

    The injection map is the inject circuit's correction against phase error at N = 16, and the trim
    path's gain and pole come from two runs with the pump held each way at the loop's code.
    """
    _, _, _, table = injected.lock_run(run, ports, setting, "agreement_correction")
    gain, _, pole = trim_figures(trim_run(run, band, code, True), trim_run(run, band, code, False))
    injection = step.measured_injection(table, frequency)
    trim = TrimPath(gain, pole)
    response = step.phase_step(injection, frequency, lsb, STEP_SIZE, trim)
    for index, value in enumerate(response, start=1):
        print(f"model_step_phase_{index}_ps = {value:.4g}")
    print(f"agreement_pct = {step.agreement_pct(response, transistors, STEP_SIZE * 1e12):.4g}")

    # the transistor run holds no frequency step, so the model's response to one stands alone
    drifts = step.frequency_step(injection, frequency, lsb, FREQUENCY_STEP, trim)
    for index, value in enumerate(drifts, start=1):
        print(f"model_frequency_step_drift_{index}_ps = {value:.4g}")


def plot_lock(path, run, counts, dac, skew, early, waves, ref):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(counts))
    delays = measure.delays_after(ref[:-1], waves["adc_edges"]) * 1e12
    figure, axes = plt.subplots(5, 1, figsize=(6, 7.5), sharex=True)
    axes[0].step(cycles, counts, where="post")
    axes[0].set_ylabel("ring cycles")
    axes[1].plot(cycles, delays, ".-")
    axes[1].set_ylabel("REF to ADC edge (ps)")
    loaded = slice(LOAD_CYCLE + 1, None)
    axes[2].step(cycles[loaded], dac[loaded], where="post")
    axes[2].set_ylabel("DAC code")
    axes[3].step(cycles[loaded], skew[loaded], where="post")
    axes[3].set_ylabel("SKEW code")
    axes[4].step(np.arange(INJECT_CYCLE, INJECT_CYCLE + len(early)), early, where="post")
    axes[4].set_ylabel("EARLY")
    axes[4].set_xlabel("reference cycle")
    for axis in axes:
        axis.axvspan(*LOCK_WINDOW, color="0.9")
    figure.suptitle(f"Closed loop on transistors (schematic), {run.corner}, generated by msc.bench loop --plot", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)



def print_population(figures, notes):
    """The population's finite figures, then its notes."""
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.4g}")
    for note in notes:
        print(note)


def population(argv=None):
    """The population of dies alone at one corner, twenty seeds unless told, outside CI."""
    parser = argparse.ArgumentParser(description="the loop bench's population of mismatch dies at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dies", type=int, default=20)
    args = parser.parse_args(argv)
    if args.dies < 2:
        parser.error("a population needs two dies")
    seeds = list(range(1, args.dies + 1))
    run = setup(f"loop_dies{args.dies}", args.corner)
    try:
        ports = injected.prepare(run, full=True)
        fit, gain = injected.band_fit(run, ports)
        _, _, null, _, side = preset(run, ports, fit, gain)
        print(f"null_code_preset = {null:.4g}")
        print(f"null_outside_bank = {side}")
        dies = injected.Pool(run, BESIDE_WORKERS).map(residual.seed_parts(seeds))
        figures, notes = residual.dies_figures(dies, null, seeds)
    except (BenchError, measure.MeasureError) as error:
        print(f"population failed: {error}", file=sys.stderr)
        return 1
    print(f"dies = {len(seeds)}")
    print_population(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(population())
