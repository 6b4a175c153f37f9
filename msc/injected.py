"""The ring, pulse generator, injector and latch under the reference: deck, frequency search, injected runs
and null sweeps, shared by the inject, loop and model benches."""

import concurrent.futures
import dataclasses
import queue
import re
import resource
import shutil

import numpy as np

from msc import measure, mismatch
from msc.sim import (DAC_BITS, DAC_TOP, OS_MID, ROOT, T_REF, BenchError, initial_conditions, levels, reference, running_mean,
                     simulate)

CELLS = ["msc_refbuf", "msc_pulsegen", "msc_inject", "msc_ring", "msc_fdac", "msc_bias", "msc_latch"]
LEFT_OUT = ("xchargepump", "xoutbuf", "xtspc")
TOP_NAME = "msc_inject_top"
# The loop bench runs its nominal die on the whole top, the circuit that it closes the loop on.
FULL_TOP = "msc_top"
SKEW_MID = 128
SKEW_TOP = 255
# Mismatch goes on the blocks that set the detector's null. The bias and DAC only move the ring's
# frequency, which the band and DAC search takes up on a real die, and with them the constant-gm
# current moved the ring by up to half its frequency.
MATCHED = ["msc_pulsegen", "msc_inject", "msc_ring", "msc_latch"]

# Next stages of the blocks that this bench leaves out: the output buffer's AC-coupled first stage on P1
# and its balance capacitor on P3, the charge pump's trim device at rest (its RC sits at VMID while
# CP_EN is low) with its VMID capacitor, its reference gates on VBN, and its switch gates on EARLY and
# LATE. Every load device drives a node of its own, because a device with drain, source and bulk
# tied together left a singular internal node and stopped the operating point at ff_cold.
LOADS = [
    "Cload_in P1 load_in {1f*cap_scale}", "Rload_fb load_in load_x {2000k*res_scale}",
    "Nload_in_p load_x load_in VDD VDD pmos_lvt l=20n nfin=2", "Nload_in_n load_x load_in VSS VSS nmos_lvt l=20n nfin=2",
    "Nload_x_p load_xb load_x VDD VDD pmos_lvt l=20n nfin=3", "Nload_x_n load_xb load_x VSS VSS nmos_lvt l=20n nfin=3",
    "Cload_bal P3 VSS {0.33f*cap_scale}",
    "Nload_trim VTOP VMID VDD VDD pmos_lvt l=40n nfin=2", "Cload_vmid VMID VSS {50f*cap_scale}",
    "Nload_vbn VDD VBN VSS VSS nmos_lvt l=40n nfin=4",
    "Nload_early_p load_early EARLY VDD VDD pmos_lvt l=20n nfin=1", "Nload_early_n load_early EARLY VSS VSS nmos_lvt l=20n nfin=1",
    "Nload_late_p load_late LATE VDD VDD pmos_lvt l=20n nfin=1", "Nload_late_n load_late LATE VSS VSS nmos_lvt l=20n nfin=1",
    "Cw_load_in load_in VSS {0.15f*cap_scale*wire_scale}", "Cw_load_x load_x VSS {0.15f*cap_scale*wire_scale}",
    "Cw_load_xb load_xb VSS {0.15f*cap_scale*wire_scale}", "Cw_load_early load_early VSS {0.15f*cap_scale*wire_scale}",
    "Cw_load_late load_late VSS {0.15f*cap_scale*wire_scale}",
]


def reduced_top():
    """msc_top without the charge pump, output buffer and divider, their input loads in their place."""
    text = (ROOT / "spice" / "msc_top.sp").read_text()
    statements = re.sub(r"\n\+", " ", text).split("\n")
    header = next((line for line in statements if line.lower().startswith(".subckt msc_top ")), None)
    if header is None:
        raise BenchError("spice/msc_top.sp holds no .subckt msc_top line")
    ports = header.split()[2:]
    body = [line for line in statements if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    missing = [name for name in LEFT_OUT if not any(line.split()[0].lower() == name for line in body)]
    if missing:
        raise BenchError(f"msc_top no longer holds {', '.join(missing)}")
    kept = [line for line in body if line.split()[0].lower() not in LEFT_OUT]
    strangers = sorted({line.split()[-1] for line in kept if line[:1] in "xX"} - set(CELLS))
    if strangers:
        raise BenchError(f"msc_top holds {', '.join(strangers)}, which the inject bench does not list")
    devices = [line for line in kept if not line.startswith("Cw_")] + LOADS

    # keep the wire loads and ports of nets that still reach a device
    used = {node for line in devices for node in line.split()[1:]}
    wires = [line for line in kept if line.startswith("Cw_") and line.split()[1] in used]
    ports = [port for port in ports if port in used]
    lines = [f"* {TOP_NAME}: msc_top with the charge pump, output buffer and divider left out",
             f".subckt {TOP_NAME} " + " ".join(ports), *devices, *wires, f".ends {TOP_NAME}", ""]
    return ports, "\n".join(lines)


@dataclasses.dataclass
class Plan:
    """Reference edges of one run, and per edge whether it gets a pulse and the SKEW code around it."""

    edges: list
    injected: list
    skew: list
    band: int
    code: int
    tail: float = 0.4e-9

    @property
    def stop(self):
        return self.edges[-1] + self.tail


def control(name, node, values, edges, resistance="1k", start_low=False):
    """A logic level per reference edge, switched at the falling reference edge before it, through a resistor.

    With start_low the level is low for the operating point and rises well before the first edge.
    """
    points = [f"0 {{{'vdd' if values[0] else 0}}}"]
    if start_low and values[0]:
        # rises halfway to the first edge: FIRST is 0.5 ns, where a rise 0.5 ns ahead gave two points at 0
        points = ["0 0", f"{edges[0] / 2:.6e} 0", f"{edges[0] / 2 + 50e-12:.6e} {{vdd}}"]
    for k in range(1, len(edges)):
        if values[k] != values[k - 1]:
            when = edges[k - 1] + T_REF / 2 + 30e-12
            points += [f"{when:.6e} {{{'vdd' if values[k - 1] else 0}}}", f"{when + 50e-12:.6e} {{{'vdd' if values[k] else 0}}}"]
    return [f"v{name} {name}_SOURCE 0 pwl(" + " ".join(points) + ")", f"r{name} {name}_SOURCE {node} {resistance}",
            f"Cw_{name} {node} 0 {{0.15f*cap_scale*wire_scale}}"]


class Ports(list):
    """Ports of the top that a deck instantiates, with the top's name."""

    def __init__(self, ports, name=TOP_NAME):
        super().__init__(ports)
        self.name = name


def top_include(run, ports):
    """The include line of the reduced top; msc_top itself comes with every deck."""
    name = getattr(ports, "name", TOP_NAME)
    return [] if name == FULL_TOP else [f".include {run.folder / (name + '.sp')}"]


def body(ports, plan):
    name = getattr(ports, "name", TOP_NAME)
    lines = ["vsupply VDD 0 {vdd}", "xinj " + " ".join("0" if port == "VSS" else port for port in ports) + f" {name}"]
    skew_bits = sorted(int(port[4:]) for port in ports if re.fullmatch(r"SKEW\d", port))
    for port in ports:
        if port in ("VDD", "VSS", "REF_IN", "CLK_REF", "LCLK", "EARLY", "LATE") or port.startswith(("BAND", "D", "OS", "SKEW")):
            continue
        if port == "EN":
            lines.append("ven EN 0 {vdd}")
        elif port == "CAL":
            lines.append("vcal CAL 0 0")
        elif port == "CP_EN":
            # tracking open: the trim device rests at VMID
            lines.append("vcp CP_EN 0 0")
        elif port == "RST":
            lines.append("vrst RST 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)")
        elif port == "CLK_ADC":
            lines += ["Cadc CLK_ADC 0 {20f*cap_scale}", "Cw_clk_adc CLK_ADC 0 {5f*cap_scale*wire_scale}"]
        elif port == "CLK_DIV":
            lines += ["Nload_div_p DIV_LOAD CLK_DIV VDD VDD pmos_lvt l=20n nfin=2",
                      "Nload_div_n DIV_LOAD CLK_DIV 0 0 nmos_lvt l=20n nfin=2",
                      "Cw_div_load DIV_LOAD 0 {0.15f*cap_scale*wire_scale}"]
        elif port == "INJ_EN":
            # INJ_EN high in the operating point stopped it at ff_cold
            lines += control("inj", "INJ_EN", plan.injected, plan.edges, start_low=True)
        else:
            raise BenchError(f"{name} has a port {port} that the injected decks do not drive")
    lines += levels("BAND", plan.band, 4) + levels("D", plan.code, DAC_BITS)
    lines += levels("OS", OS_MID, sum(1 for port in ports if re.fullmatch(r"OS\d", port)))
    for bit in skew_bits:
        lines += control(f"skew{bit}", f"SKEW{bit}", [code >> bit & 1 for code in plan.skew], plan.edges)
    lines += reference(plan.edges)

    # the logic's inputs on CLK_REF and EARLY
    for net in ("CLK_REF", "EARLY"):
        lines += [f"Nlogic_{net.lower()}_p LOGIC_{net} {net} VDD VDD pmos_lvt l=20n nfin=2",
                  f"Nlogic_{net.lower()}_n LOGIC_{net} {net} 0 0 nmos_lvt l=20n nfin=2",
                  f"Cw_logic_{net.lower()} LOGIC_{net} 0 {{0.15f*cap_scale*wire_scale}}"]
    lines += [".ic v(xinj.P1)=0 v(xinj.P2)={vdd/2} v(xinj.P3)={vdd/2}"]
    return lines


PROBES = ["v(CLK_REF)", "v(LCLK)", "v(EARLY)", "v(LATE)", "v(xinj.P1)", "v(xinj.P2)", "v(xinj.P3)", "v(xinj.VTOP)",
          "v(xinj.INJ_P)", "v(INJ_EN)", "v(xinj.xlatch.outp)", "v(xinj.xlatch.outm)"]


def full_top():
    """Ports of msc_top, for decks of the whole top."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "msc_top.sp").read_text())
    header = next((line for line in text.split("\n") if line.lower().startswith(f".subckt {FULL_TOP} ")), None)
    if header is None:
        raise BenchError(f"spice/msc_top.sp holds no .subckt {FULL_TOP} line")
    return Ports(header.split()[2:], FULL_TOP)


def prepare(run, full=False):
    """Ports of the reduced top, written into the run folder, or with full those of msc_top."""
    if full:
        return full_top()
    ports, text = reduced_top()
    (run.folder / f"{TOP_NAME}.sp").write_text(text)
    return Ports(ports)


def subcircuits(text, names):
    """The .subckt blocks of the named cells, in the order given, each as written."""
    blocks, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    missing = [name for name in names if name not in blocks]
    if missing:
        raise BenchError(f"the netlist holds no subcircuit {', '.join(missing)}")
    return "\n".join(line for name in names for line in blocks[name]) + "\n"


def seeded(run, seed):
    """A copy of the run whose netlist carries the threshold offsets of one seed on the matching cells.

    The netlist holds only the cells of the reduced top, in a fixed order. The matched cells keep their
    order, so the draws are those of the bench's whole netlist.
    """
    path = run.folder / f"cells_seed{seed}.spice"
    path.write_text(mismatch.apply(subcircuits(run.netlist.read_text(), CELLS), seed, cells=MATCHED))
    return dataclasses.replace(run, netlist=path)


# slow nodes' start
# VBP (1 pF on the bias diode) and the pulse generator's fg (0.5 pF on 16 kohm) settle over 4 to 15 ns.
# The deck's own start put VTOP 2 to 9 mV off its running level, and the step kicked VBP by about 0.1 mV
# through the main source's gate-drain capacitance, which moved the free period by 3.5 ps over 20 ns at
# ff_cold. Every deck therefore starts VTOP at its mean over the whole ring cycles of a short free run of
# its own body, so that its operating point, with VTOP held there, gives VBP and fg as an .op with VTOP
# held does. Nothing in a deck happens before 0.5 ns, and the short run ends at 1 ns, where the first
# band change of a search can come. A deck whose operating point fails falls back to sim.other_starts,
# which drop this VTOP start with the others, and its run folder then holds it under a _start name.
START_WINDOW = (0.3e-9, 1.0e-9)


def settled_start(run, name, lines, quiet=None):
    """The deck's lines and an .ic line that starts VTOP at its running mean; quiet, when given, is the
    deck with its pulses off, for the short run."""
    level, _ = running_mean(run, f"{name}_start", quiet or lines, "xinj.VTOP", START_WINDOW,
                            cycle=("xinj.P1", "xinj.P3"))
    return [*lines, initial_conditions({"xinj.VTOP": level})]


def simulate_plan(run, ports, name, plan, probes=PROBES):
    include = top_include(run, ports)
    quiet = dataclasses.replace(plan, injected=[False] * len(plan.injected))
    lines = settled_start(run, name, [*include, *body(ports, plan)], [*include, *body(ports, quiet)])
    return simulate(run, name, lines, plan.stop, probes)


def switched_levels(name, values, times, resistance="1k"):
    """A logic level that takes values[j] from times[j] on, with 50 ps edges, through a resistor."""
    points = [f"0 {{{'vdd' if values[0] else 0}}}"]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            points += [f"{times[j]:.6e} {{{'vdd' if values[j - 1] else 0}}}", f"{times[j] + 50e-12:.6e} {{{'vdd' if values[j] else 0}}}"]
    return [f"v{name} {name}_SOURCE 0 pwl(" + " ".join(points) + ")", f"r{name} {name}_SOURCE {name.upper()} {resistance}"]


# ring edges and what each pulse did

@dataclasses.dataclass
class Pulses:
    """One run's reference edges with the ring's response and the latch's decision at each."""

    ref: np.ndarray
    lclk: np.ndarray
    starts: np.ndarray
    releases: np.ndarray
    edges: np.ndarray
    early: np.ndarray
    split: np.ndarray


# A ring edge is a fall of P1 - P3 from above this share of VDD to below its negative.
RING_BAND = 0.1


def ring_edges(waves, vdd):
    """Falling edges of P1 - P3 of the injected top, read with the RING_BAND hysteresis."""
    return measure.falls_with_hysteresis(waves["time"], waves["v(xinj.p1)"] - waves["v(xinj.p3)"], RING_BAND * vdd)


def pulses(waves, vdd, injected):
    """Edges of one run. Pulse times are taken on the injected edges only, decisions on every edge."""
    t = waves["time"]
    ref = measure.crossings(t, waves["v(clk_ref)"], vdd / 2, "rise")
    if ref.size != len(injected):
        raise BenchError(f"CLK_REF shows {ref.size} rising edges, the reference has {len(injected)}")
    lclk = measure.first_after(t, waves["v(lclk)"], vdd / 2, "rise", ref, 0.5e-9)
    on = ref[np.asarray(injected, dtype=bool)]
    starts = measure.first_after(t, waves["v(xinj.inj_p)"], 0.1 * vdd, "rise", on, 0.5e-9)
    releases = measure.first_after(t, waves["v(xinj.inj_p)"], 0.5 * vdd, "fall", starts, 0.3e-9)
    edges = ring_edges(waves, vdd)
    early = np.interp(ref + 0.3e-9, t, waves["v(early)"]) > vdd / 2
    late = np.interp(ref + 0.3e-9, t, waves["v(late)"]) > vdd / 2
    if np.any(early == late):
        raise BenchError(f"EARLY and LATE agree after edges {np.nonzero(early == late)[0].tolist()}")
    split = measure.split_times(t, waves["v(xinj.xlatch.outp)"], waves["v(xinj.xlatch.outm)"], lclk, 0.3e-9,
                                0.9 * vdd, 0.1 * vdd)
    return Pulses(ref, lclk, starts, releases, edges, early.astype(int), split)


# frequency search

SEARCH_START = 1.0e-9
SEARCH_WINDOW = 0.8e-9
SEARCH_SETTLE = 0.3e-9
REFERENCE_WINDOW = 3.0e-9
REFERENCE_SETTLE = 0.4e-9
# The replica stages slow the ring a little while the reference runs. The search aims the ring this
# much fast, and then measures it under the reference. With the replicas fed from VTOP it was 0.0095;
# with their followers the search at 0.0095 landed 0.68 to 0.97% fast at tt.
REF_LOAD = 0.001
# Reference periods that a lone setting runs free before its period is read. With the ring's plates
# tied, three dies' searches at ss_hot read their third period within 45 ppm of their fifth.
SETTLE_PERIODS = 2


def free_periods(run, ports, name, settings, referenced=False, wait=0):
    """Free-running period of the ring at each (band, code), one window each in one run.

    Without a reference each window gives the mean period of its last edges. With one, each window
    holds one rising and one falling reference edge with INJ_EN low, and gives the mean period over
    exactly one reference period from the rising edge, which is the period that sets the drift. A lone
    setting under the reference may wait that many reference periods before its window.
    """
    if referenced and wait:
        if len(settings) != 1:
            raise BenchError("only a lone setting waits before its window")
        edges = [SEARCH_START + k * T_REF for k in range(wait + 1)]
        times = [0.0]
        windows = [(edges[-1], edges[-1] + T_REF)]
    elif referenced:
        edges = [SEARCH_START + j * REFERENCE_WINDOW for j in range(len(settings))]
        times = [0.0] + [edge - REFERENCE_SETTLE for edge in edges[1:]]
        windows = [(edge, edge + T_REF) for edge in edges]
    else:
        edges = []
        times = [0.0] + [SEARCH_START + j * SEARCH_WINDOW for j in range(len(settings) - 1)]
        windows = [(time + SEARCH_SETTLE, time + SEARCH_WINDOW) for time in times]
        windows[0] = (SEARCH_START - SEARCH_WINDOW + SEARCH_SETTLE, SEARCH_START)
    plan = Plan(edges=edges, injected=[False] * max(len(edges), 1), skew=[SKEW_MID] * max(len(edges), 1), band=0, code=0)
    lines = [line for line in body(ports, plan) if not line.startswith(("vband", "vd"))]
    for bit in range(4):
        lines += switched_levels(f"band{bit}", [band >> bit & 1 for band, _ in settings], times)
    for bit in range(DAC_BITS):
        lines += switched_levels(f"d{bit}", [code >> bit & 1 for _, code in settings], times)
    stop = windows[-1][1] + 0.05e-9
    lines = settled_start(run, name, [*top_include(run, ports), *lines])
    waves = simulate(run, name, lines, stop, ["v(xinj.P1)", "v(xinj.P3)"])
    found = ring_edges(waves, run.vdd)
    periods = []
    for start, end in windows:
        inside = found[(found >= start) & (found < end)]
        if inside.size < 2:
            raise BenchError(f"{name}: {inside.size} ring edges between {start * 1e9:.3g} and {end * 1e9:.3g} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


@dataclasses.dataclass
class Setting:
    n: int
    band: int
    code: int
    period: float


def band_fit(run, ports, name="search"):
    """The band rule of the search: a quadratic of the mid-code period in the band through three measured
    bands, and the DAC's gain as a share of the frequency per code from both ends of one band."""
    probe = [(1, 256), (6, 256), (11, 256), (6, 0), (6, DAC_TOP)]
    periods = free_periods(run, ports, f"{name}_bands", probe)
    fit = np.polyfit([1, 6, 11], periods[:3], 2)
    gain = (1 / periods[4] - 1 / periods[3]) * periods[1] / DAC_TOP
    if not gain > 0:
        raise BenchError("the DAC does not raise the ring's frequency")
    return fit, gain


def chosen_setting(run, ports, fit, gain, n, name):
    """Band and DAC code for N times the reference by the band rule, and its period under the reference.

    The band is the one whose mid-code frequency is nearest the target. Each setting is measured in a deck
    of its own, in the deck's first window. Read one after another in one deck, each window carried the
    bank nodes' charge from the bands before it, and at tt the null of N = 16 swept against that period
    lay 30 codes from the one swept against its lone period.
    """
    target = T_REF / n / (1 + REF_LOAD)
    band = int(np.argmin(np.abs(np.polyval(fit, np.arange(16)) - target)))
    code = 256 + (np.polyval(fit, band) / target - 1) / gain
    if not 0 <= code <= DAC_TOP:
        raise BenchError(f"N = {n}: band {band} needs DAC code {code:.0f}")
    code = int(round(code))
    period = free_periods(run, ports, name, [(band, code)], referenced=True, wait=SETTLE_PERIODS)[0]
    return Setting(n, band, code, period)


def search(run, ports, ratios, name="search"):
    """Band and DAC code for N times the reference at each N, by the rule of the ring bench's preset.

    A second run measures each chosen setting under the reference, and that period is the one every
    drift is taken against. The DAC's gain (share of the frequency per code) comes back with the settings.
    """
    fit, gain = band_fit(run, ports, name)
    return {n: chosen_setting(run, ports, fit, gain, n, f"{name}_codes" if len(ratios) == 1 else f"{name}_codes_n{n}")
            for n in ratios}, gain


# injected runs

FIRST = 0.5e-9
COARSE = [step * 6e-12 for step in range(-3, 4)]
CHIRP = [0.2, 0.37, 0.55, 0.72, 0.86, 1.0]
SPLIT_LEVEL = 0.1
SETTLED_SHARE = 0.25
SETTLED_FLOOR = 3e-12
SEEDS = list(range(1, 9))


@dataclasses.dataclass
class Result:
    """What one injected run gave: its plan, waveforms, edges, and per injected pulse its response."""

    plan: Plan
    waves: dict
    found: Pulses
    on: np.ndarray
    drifts: np.ndarray
    phase: np.ndarray
    correction: np.ndarray
    ring_period: float
    counts: np.ndarray


def injected_run(run, ports, name, setting, drifts, injected, skew=SKEW_MID, respond=True):
    """A run whose reference periods are N free periods plus the given drifts, pulses where injected is set.

    drifts[k] is the period that ends at edge k + 1, and the first edge comes at FIRST. With respond
    False the pulses' phase and correction are not taken (NaN): a run that only reads decisions does not
    need the four free ring edges before the first pulse, which a mismatch seed at ff_cold lacked.
    """
    periods = setting.n * setting.period + np.asarray(drifts)
    edges = list(FIRST + np.concatenate([[0.0], np.cumsum(periods)]))
    skews = skew if isinstance(skew, list) else [skew] * len(edges)
    plan = Plan(edges=edges, injected=list(injected), skew=skews, band=setting.band, code=setting.code)
    waves = simulate_plan(run, ports, name, plan)
    found = pulses(waves, run.vdd, plan.injected)
    on = np.nonzero(plan.injected)[0]
    counts = measure.count_per_period(found.releases, found.edges)
    if not respond:
        unknown = np.full(on.size, np.nan)
        return Result(plan, waves, found, on, np.concatenate([[np.nan], drifts]), unknown, unknown, np.nan, counts)
    response = measure.pulse_response(found.edges, found.starts, found.releases)
    return Result(plan, waves, found, on, np.concatenate([[np.nan], drifts]), response.phase, response.correction,
                  float(np.median(response.period)), counts)


def flip(result, pulses_used, run):
    """Drift per period at which the latch turns, and how far the ring's phase at the pulse moves per unit
    of drift, over the given injected pulses (indices into result.on)."""
    pulses_used = np.asarray(pulses_used)
    edge = result.on[pulses_used]
    waves = result.waves
    difference = waves["v(xinj.xlatch.outp)"] - waves["v(xinj.xlatch.outm)"]
    drifts, early = result.drifts[edge], result.found.early[edge]
    turn = measure.latch_flip(drifts, early, waves["time"], difference, result.found.lclk[edge], SPLIT_LEVEL * run.vdd)

    # The gain is a line through every pulse of the sweep, phases unwrapped in the order of the drift.
    order = np.argsort(drifts)
    phase = np.unwrap(result.phase[pulses_used][order], period=result.ring_period)
    return turn, measure.phase_gain(drifts[order], phase)


def lock_run(run, ports, setting, name=None):
    """Coarse sweep of the drift near zero, then a chirp of each sign until lock is lost.

    Gives the drift at which the latch turns (SKEW at mid code) with the ring's phase per drift, or None
    when every decision of the coarse sweep agrees, the
    lock range of each sign in % of the ring frequency, whether each chirp ended still locked, and the
    table of correction against phase error in ps.
    """
    n = setting.n
    limit = 1 / (2 * n)
    base = n * setting.period
    drifts = COARSE + [base * fraction * limit for fraction in CHIRP] + [0.0]
    drifts += [-base * fraction * limit for fraction in CHIRP]
    result = injected_run(run, ports, name or f"lock_n{n}", setting, drifts, [True] * (len(drifts) + 1))

    # pulse 0 acquires, and the pulse before the negative chirp acquires again
    coarse = np.arange(1, 1 + len(COARSE))
    positive = np.arange(coarse[-1] + 1, coarse[-1] + 1 + len(CHIRP))
    negative = np.arange(positive[-1] + 2, positive[-1] + 2 + len(CHIRP))
    # At ff_cold with the 2 fF lead every decision of the coarse sweep read LATE at SKEW's middle code
    # (CI run of 445b8dc), so the turn lies beyond it; no figure of the bench uses the turn.
    early = result.found.early[result.on[coarse]]
    turn = flip(result, coarse, run) if 0 < early.sum() < early.size else None
    null = measure.response_null(np.unwrap(result.phase[coarse], period=result.ring_period), result.correction[coarse])
    wrapped = measure.phase_error(result.phase, null, result.ring_period)

    # Along each chirp the phase error is followed past half a period, where the wrapped value would jump
    # sides, and each correction is taken in the ring cycle nearest the period's drift.
    period = result.ring_period
    drift = result.drifts[result.on]
    error = wrapped.copy()
    for side in (np.concatenate([coarse[-1:], positive]), np.concatenate([positive[-1:] + 1, negative])):
        error[side] = np.unwrap(wrapped[side], period=period)
    correction = result.correction + period * np.round((np.nan_to_num(drift) - result.correction) / period)

    # Locked needs N ring cycles in the period before the pulse, and a correction that keeps up with the
    # drift of that period, short of it by at most a quarter and 3 ps once the correction left at zero
    # drift is taken off. A pulse that falls behind the chirp leaves the rest to the next period, whose
    # phase error then grows until the ring slips.
    locked = np.zeros(result.on.size, dtype=int)
    rest = float(np.interp(0.0, drift[coarse], correction[coarse]))
    settled = measure.settled_on_drift(correction[1:], drift[1:], SETTLED_SHARE, SETTLED_FLOOR, rest)
    locked[1:] = (result.counts == n) & (settled == 1)
    detuning = result.drifts[result.on] / base * 100
    ranges = [measure.lock_limit(detuning[side], locked[side]) for side in (positive, negative)]
    ended = [bool(np.all(locked[side])) for side in (positive, negative)]
    table = np.column_stack([error, correction])[np.concatenate([coarse, positive, negative])] * 1e12
    return turn, ranges, ended, table[np.argsort(table[:, 0])]



def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Two runs at a time, each in a run folder of its own with one ngspice thread
WORKERS = 2


class Pool:
    """Independent parts of the bench on run folders of their own (WORKERS unless given), one part a folder at a time.

    Each part is called as part(worker_run, ports). Results come back in the order given.
    """

    def __init__(self, run, workers=WORKERS, full=False):
        self.free = queue.Queue()
        for index in range(workers):
            folder = run.folder / f"worker{index}"
            folder.mkdir(exist_ok=True)
            if (run.folder / ".spiceinit").is_file():
                shutil.copy(run.folder / ".spiceinit", folder / ".spiceinit")
            worker = dataclasses.replace(run, folder=folder)
            self.free.put((worker, prepare(worker, full)))
        self.executor = concurrent.futures.ThreadPoolExecutor(workers)

    def _on_worker(self, part):
        worker, ports = self.free.get()
        try:
            return part(worker, ports)
        finally:
            self.free.put((worker, ports))

    def map(self, parts):
        futures = [self.executor.submit(self._on_worker, part) for part in parts]
        try:
            return [future.result() for future in futures]
        except BaseException:
            # the parts still queued are dropped, the running ones end on their own
            for future in futures:
                future.cancel()
            raise


def seed_setting(run, ports, seed, n=16):
    """A mismatch seed's die with its own band and code for N times the reference, as the chip's search
    would set them, and its period under the reference."""
    die = seeded(run, seed)
    return die, search(die, ports, [n], f"seed{seed}_search")[0][n]



# Every null sweep, nominal and seeded, covers the whole bank: in the clean-clone CI run at tt the null
# of mismatch seed 1 lay more than 32 codes from the nominal null, outside a sweep about it. The sweep
# steps SKEW by 32 codes, one pulse a code, and the turn is placed between the two decisions that
# bracket it by the latch's own regeneration (measure.latch_flip). At tt, N = 16, pairs 32 codes apart
# read the turn within a code of pairs 8 apart (doc/failures/inject_bench.rst).
SWEEP_STEP = 32
SWEEP_CODES = list(range(0, SKEW_TOP + 1, SWEEP_STEP)) + [SKEW_TOP]
# Pulses at the first code before the first read. The ring's lead at the latch came within 0.23 ps of
# its settled value by the sixth pulse at ff_cold and by the fifth at tt, and within 0.05 ps by the tenth.
SWEEP_SETTLE = 6
# A step that switches bit 6 or 7 moves every bit of both banks, and at ss_hot LCLK then overshot its
# new delay by 1.3 to 2.5 ps and came back by two thirds a pulse, so such a code is held one pulse more
# and read on its last pulse.
CARRY_BITS = 0b11000000
CARRY_HOLD = 2


def sweep_plan(codes, settle=SWEEP_SETTLE):
    """SKEW code at every pulse of a null sweep, and the pulse read for each code."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= SKEW_TOP for code in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise BenchError(f"sweep codes must rise strictly inside 0 to {SKEW_TOP}: {codes}")
    plan, reads = [codes[0]] * settle, []
    for k, code in enumerate(codes):
        hold = CARRY_HOLD if k and (code ^ codes[k - 1]) & CARRY_BITS else 1
        plan += [code] * hold
        reads.append(len(plan) - 1)
    return plan, reads


def bracketed_turn(codes, early, t, difference, clocks, level):
    """Turn code of a sweep that turned, between the two decisions about the fewest-disagreement turn.

    The pair is read through the latch's regeneration; a pair that does not read LATE below and EARLY
    above (a stray decision beside the turn) gives the code midway.
    """
    codes = np.asarray(codes, dtype=float)
    early = np.asarray(early, dtype=int)
    middle = measure.turn_code(codes, early)
    above = int(np.searchsorted(codes, middle))
    pair = [above - 1, above]
    if early[pair[0]] != 0 or early[pair[1]] != 1:
        return middle
    return measure.latch_flip(codes[pair], early[pair], t, difference, np.asarray(clocks)[pair], level)


def null_by_sweep(run, setting, codes=SWEEP_CODES, name=None, ports=None):
    """SKEW code at the null from one run at zero drift, with SKEW stepped up through codes.

    Gives the code, the decisions (one a code), and the side (+1 above, -1 below) on which the null lies
    outside the swept codes, when every decision agrees; the code is then half a code beyond them, a bound.

    At zero drift the pulses hold the ring on its null whatever its realignment, and the twin bank keeps
    VTOP's load the same at every code, so each decision only reads where LCLK sits against the null.
    """
    ports = ports or prepare(run)
    plan, reads = sweep_plan(codes, SWEEP_SETTLE)
    result = injected_run(run, ports, name or f"sweep_b{setting.band}_c{setting.code}", setting,
                          [0.0] * (len(plan) - 1), [True] * len(plan), plan, respond=False)
    early = result.found.early[reads]
    null, side = measure.turn_or_bank_edge(codes, early)
    if side == 0:
        waves = result.waves
        null = bracketed_turn(codes, early, waves["time"], waves["v(xinj.xlatch.outp)"] - waves["v(xinj.xlatch.outm)"],
                              result.found.lclk[reads], SPLIT_LEVEL * run.vdd)
    return null, early, side
