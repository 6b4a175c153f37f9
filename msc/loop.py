"""Loop bench: the closed loop on transistors with the accumulator in Icarus through d_cosim."""

import dataclasses
import resource

import numpy as np

from msc import measure
from msc.ring import preset_codes, ring_frequency
from msc.sim import (DAC_BITS, F_REF, F_TARGET, FIRST_EDGE, N, ROOT, SKEW_MID, T_REF, BenchError, common,
                     reference, simulate)

# loop run, in reference cycles
PRE_CYCLES = 24
LOOP_CYCLES = 102
HIGH_GAIN_CYCLES = 48
LOCK_WINDOW = (60, 92)
STEP_CYCLE = 93
STEP_SIZE = 20e-12
PRESET_OFFSET = 2


@dataclasses.dataclass
class Timeline:
    """Reference edges and the bench's stand-in for the sequencer, in seconds from the run's start."""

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


RESET_CYCLES = 1
LOAD_CYCLE = 1
INJECT_CYCLE = 3


def switched(name, node, on, off=None):
    """A control level of the sequencer stand-in, high from time on (to off), with 20 ps edges."""
    points = ["0 0", f"{on:.6e} 0", f"{on + 20e-12:.6e} {{vdd}}"]
    if off is not None:
        points += [f"{off:.6e} {{vdd}}", f"{off + 20e-12:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def loop_body(band, preset, timeline, skew=SKEW_MID):
    lines = common(band, injection=False, pump=False, skew=skew)
    lines = [line for line in lines if not line.startswith(("vinj ", "vcp "))]
    lines += reference(timeline.edges)
    lines += [switched("vinj", "INJ_EN", timeline.between(INJECT_CYCLE)),
              switched("vcp", "CP_EN", timeline.between(INJECT_CYCLE + 1)),
              "vacc_reset ACC_RESET 0 pwl(0 {vdd} " + f"{timeline.between(RESET_CYCLES):.6e} {{vdd}} {timeline.between(RESET_CYCLES) + 20e-12:.6e} 0)",
              switched("vacc_load", "ACC_LOAD", timeline.between(LOAD_CYCLE), timeline.between(LOAD_CYCLE + 1)),
              switched("vacc_enable", "ACC_ENABLE", timeline.between(INJECT_CYCLE + 1)),
              "vacc_gain ACC_HIGH_GAIN 0 pwl(0 {vdd} " + f"{timeline.between(INJECT_CYCLE + 1 + HIGH_GAIN_CYCLES):.6e} {{vdd}} "
              f"{timeline.between(INJECT_CYCLE + 1 + HIGH_GAIN_CYCLES) + 20e-12:.6e} 0)"]
    lines += [f"vacc_preset{bit} ACC_PRESET{bit} 0 {{{'vdd' if preset >> bit & 1 else 0}}}" for bit in range(DAC_BITS)]
    lines += [".include msc_accumulator_cosim.sp",
              "Nload_rail_p RAIL_LOAD ACC_AT_RAIL VDD VDD pmos_lvt l=20n nfin=2", "Nload_rail_n RAIL_LOAD ACC_AT_RAIL 0 0 nmos_lvt l=20n nfin=2",
              "Cw_rail_load RAIL_LOAD 0 {0.15f*cap_scale*wire_scale}"]
    return lines


LOOP_PROBES = ["v(CLK_REF)", "v(CLK_ADC)", "v(EARLY)", "v(LCLK)", "v(xmsc.VTOP)", "v(xmsc.INJ_P)", "v(xmsc.P1)", "v(xmsc.P3)", "i(vsupply)"] + [f"v(D{bit})" for bit in range(DAC_BITS)]


def link_cosim(run):
    vvp = ROOT / "build" / "rtl" / "msc_accumulator.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl")
    for name, source in (("msc_accumulator.vvp", vvp), ("msc_accumulator_cosim.sp", ROOT / "bench" / "cosim" / "msc_accumulator_cosim.sp")):
        place = run.folder / name
        place.unlink(missing_ok=True)
        place.symlink_to(source)


def run_loop(run, name, band, preset, timeline):
    waves = simulate(run, name, loop_body(band, preset, timeline), timeline.stop, LOOP_PROBES)
    half = run.vdd / 2
    time = waves["time"]
    waves["ref_edges"] = measure.crossings(time, waves["v(clk_ref)"], half, "rise")
    waves["adc_edges"] = measure.crossings(time, waves["v(clk_adc)"], half, "rise")
    return waves


def at(waves, name, moments):
    return np.interp(moments, waves["time"], waves[name])


def codes(waves, moments, vdd):
    return measure.code_at(waves["time"], [waves[f"v(d{bit})"] for bit in range(DAC_BITS)], moments, vdd / 2)


def lock_delay(waves, periods):
    """Mean time from a CLK_REF edge to the next CLK_ADC edge over the given periods."""
    ref = waves["ref_edges"][list(periods)]
    return float(np.mean(measure.delays_after(ref, waves["adc_edges"])))


def free_offset(waves, timeline):
    """Where the free-running ring's edges fall after the reference edge of the first pulse, modulo its period."""
    edge = timeline.edge(INJECT_CYCLE)
    return measure.free_phase(waves["adc_edges"], timeline.edge(LOAD_CYCLE) + 0.3 * T_REF, edge, edge)


def loop_bench(run, plot=None):
    band, free_code, frequency, slope = preset_codes(run)
    f_zero = ring_frequency(run, band, 0, f"search_b{band}_c0")[0] * 1e9
    print(f"preset_band = {band}")
    print(f"free_code = {free_code}")
    print(f"free_frequency_ghz = {frequency:.6g}")
    print(f"dac_lsb_mhz = {slope * 1e3:.6g}")
    link_cosim(run)

    # settling run from the free-running code, which gives the settled code and where the ring sits in lock
    pre = Timeline(FIRST_EDGE, PRE_CYCLES)
    waves = run_loop(run, "loop_pre", band, free_code, pre)
    settled = int(round(np.mean(codes(waves, waves["ref_edges"][PRE_CYCLES - 8:PRE_CYCLES] + 0.9 * T_REF, run.vdd))))
    lock = lock_delay(waves, range(PRE_CYCLES - 4, PRE_CYCLES))
    offset, period = free_offset(waves, pre)
    print(f"settled_code = {settled}")

    # main run: DAC off by PRESET_OFFSET, ring a quarter period early at the first pulse
    preset = settled + PRESET_OFFSET
    f_pre = 1 / period
    f_main = f_pre + (preset - free_code) * slope * 1e9
    target = (lock - period / 4) % period
    gap = (INJECT_CYCLE - LOAD_CYCLE) * T_REF
    cycles = (f_pre * offset - (f_main - f_pre) * gap - f_main * target) % 1
    main = Timeline(FIRST_EDGE + cycles / f_zero, LOOP_CYCLES, STEP_CYCLE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = run_loop(run, "loop", band, preset, main)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    start_offset, _ = free_offset(waves, main)
    start_phase = measure.wrap(start_offset - lock, period)

    # per reference period
    ref, adc = waves["ref_edges"], waves["adc_edges"]
    if len(ref) < LOOP_CYCLES + 1:
        raise BenchError(f"CLK_REF shows {len(ref)} edges of {LOOP_CYCLES + 1}")
    ref = ref[:LOOP_CYCLES + 1]
    counts = measure.count_per_period(ref, adc)
    first, last = LOCK_WINDOW
    window = ref[first:last + 1]
    decisions_at = ref[INJECT_CYCLE:LOOP_CYCLES] + 0.6 * T_REF
    early = (at(waves, "v(early)", decisions_at) > run.vdd / 2).astype(int)
    opposing, first_miss = measure.decision_figures(early, +1)
    dac = codes(waves, ref[:LOOP_CYCLES] + 0.9 * T_REF, run.vdd)

    exact = bool(np.all(counts[first:last] == N))
    correction = measure.corrections(window, adc, N) if exact else np.array([np.nan])
    settling = measure.settling_ps(correction) if exact else float("inf")
    changed = first_miss is not None and first_miss + INJECT_CYCLE < first
    # in the lock window tracking must dither about the latch threshold, not still be walking
    in_window = early[first - INJECT_CYCLE:last - INJECT_CYCLE]
    both = len(set(in_window)) == 2
    locked = exact and settling < 0.5 and opposing >= 0.75 and changed and both
    print(f"start_phase_ps = {start_phase * 1e12:.4g}")
    print(f"cycles_min = {int(counts[first:last].min())}")
    print(f"cycles_max = {int(counts[first:last].max())}")
    print(f"settling_ps = {settling:.4g}")
    print(f"decisions_opposing = {opposing:.3g}")
    print(f"first_sign_change = {first_miss + INJECT_CYCLE if first_miss is not None else -1}")
    print(f"window_decisions_early = {in_window.mean():.3g}")
    print(f"dac_code_final = {int(dac[last - 1])}")
    print(f"locked = {int(locked)}")
    if exact:
        # The pulse disturbs VTOP for some cycles, so the ring's period between pulses is not its free
        # period. We take the free-running frequency at the loop's mean code instead.
        mean_code = float(np.mean(dac[first:last]))
        floor = int(np.floor(mean_code))
        f_floor = ring_frequency(run, band, floor, f"free_b{band}_c{floor}")[0] * 1e9
        held = measure.held_phase(f_floor, mean_code, slope * 1e9, N, T_REF)
        print(f"correction_ps = {np.mean(correction) * 1e12:.4g}")
        print(f"mean_code = {mean_code:.4g}")
        print(f"held_detuning_mhz = {(N / (T_REF - held) - F_TARGET) / 1e6:.4g}")
        print(f"static_phase_ps = {abs(held) * 1e12:.4g}")
        lock_edges = adc[(adc >= window[0]) & (adc < window[-1])]
        print(f"spur_dbc = {measure.spur_dbc(lock_edges, F_REF):.4g}")
    inside = (waves["time"] >= window[0]) & (waves["time"] <= window[-1])
    print(f"duty_pct = {measure.duty_pct(waves['time'][inside], waves['v(clk_adc)'][inside], run.vdd / 2):.4g}")
    print(f"power_mw = {measure.power_mw(waves['time'], waves['i(vsupply)'], run.vdd, window[0], window[-1]):.4g}")
    print(f"cpu_seconds = {cpu:.4g}")
    print(f"cpu_seconds_per_cycle = {cpu / LOOP_CYCLES:.4g}")

    # response to the reference step, for the model comparison
    delays = measure.delays_after(ref[STEP_CYCLE - 4:STEP_CYCLE + 8], adc)
    settled = np.mean(delays[:4])
    for index, value in enumerate(delays[4:], start=1):
        print(f"step_phase_{index}_ps = {(value - settled) * 1e12:.4g}")
    if plot:
        plot_lock(plot, run, counts, dac, early, waves, ref)
    return 0


def plot_lock(path, run, counts, dac, early, waves, ref):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(counts))
    delays = measure.delays_after(ref[:-1], waves["adc_edges"]) * 1e12
    figure, axes = plt.subplots(4, 1, figsize=(6, 6.5), sharex=True)
    axes[0].step(cycles, counts, where="post")
    axes[0].set_ylabel("ring cycles")
    axes[1].plot(cycles, delays, ".-")
    axes[1].set_ylabel("REF to ADC edge (ps)")
    loaded = slice(LOAD_CYCLE + 1, None)
    axes[2].step(cycles[loaded], dac[loaded], where="post")
    axes[2].set_ylabel("DAC code")
    axes[3].step(np.arange(INJECT_CYCLE, INJECT_CYCLE + len(early)), early, where="post")
    axes[3].set_ylabel("EARLY")
    axes[3].set_xlabel("reference cycle")
    for axis in axes:
        axis.axvspan(*LOCK_WINDOW, color="0.9")
    figure.suptitle(f"Closed loop on transistors (schematic), {run.corner}, generated by msc.bench loop --plot", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)

