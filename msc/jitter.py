"""Random jitter at one corner from .noise at frozen bias points of the ring, the reference path and the output buffer."""

import argparse
import concurrent.futures
import dataclasses
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import phase_noise
from model.injection import injection_table, load_injection
from model.noise import LatchNoise
from model.ring import presets_at
from msc import injected, measure
from msc import ppv as ppv_bench
from msc.blocks import LATCH_START
from msc.sim import (DAC_BITS, FIRST_EDGE, OPTIONS, ROOT, T_REF, BenchError, common, levels, reference, setup,
                     simulate)

N = 16
RING_POINTS = 8
# noise runs side by side, each ngspice on one thread
WORKERS = 3
SWEEP = (8, 1e4, 5e9)
TRACKING_BANDWIDTH = 1e6
CHAIN_WINDOW = 0.3e-9
# drift of each reference period of the realignment run; the first pulse acquires and is left out
REALIGNMENT_DRIFTS = (0.0, -6e-12, 6e-12, -3e-12, 3e-12)
# Every noise run also gives the PSD of each pair's sum, so the cross spectra of the ring nodes are
# known and the ISF can weight them afterwards. A PMOS's channel noise reaches both VTOP and its
# output node, so the pairs are correlated.
RING = {"P1": "xmsc.p1", "P2": "xmsc.p2", "P3": "xmsc.p3", "VTOP": "xmsc.vtop"}
RAILS = {"vrep": "xmsc.xpulsegen.vrep", "vclk": "xmsc.xpulsegen.vclk"}


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    node: str
    edge: str
    block: str


# the rising reference edge as far as the end of the pulse, which releases the ring
REFERENCE_PATH = [
    Stage("REF_IN", "ref_in", "rise", "source"),
    Stage("refbuf.ref_b", "xmsc.xrefbuf.ref_b", "fall", "refbuf"),
    Stage("refbuf.ref_c", "xmsc.xrefbuf.ref_c", "rise", "refbuf"),
    Stage("refbuf.ref_d", "xmsc.xrefbuf.ref_d", "fall", "refbuf"),
    Stage("CLK_REF", "clk_ref", "rise", "refbuf"),
    Stage("pulsegen.ref_n", "xmsc.xpulsegen.ref_n", "fall", "pulsegen"),
    Stage("pulsegen.ref_b", "xmsc.xpulsegen.ref_b", "rise", "pulsegen"),
    Stage("pulsegen.rp", "xmsc.xpulsegen.rp", "fall", "pulsegen"),
    Stage("pulsegen.r0", "xmsc.xpulsegen.r0", "rise", "pulsegen"),
    Stage("pulsegen.r1", "xmsc.xpulsegen.r1", "fall", "pulsegen"),
    Stage("pulsegen.r2", "xmsc.xpulsegen.r2", "rise", "pulsegen"),
    Stage("pulsegen.r3", "xmsc.xpulsegen.r3", "fall", "pulsegen"),
    Stage("pulsegen.r4", "xmsc.xpulsegen.r4", "rise", "pulsegen"),
    Stage("pulsegen.s2", "xmsc.xpulsegen.s2", "fall", "pulsegen"),
    Stage("pulsegen.b", "xmsc.xpulsegen.b", "rise", "pulsegen"),
    Stage("INJ_P", "xmsc.inj_p", "fall", "pulsegen"),
]

# P1's fall to the rise of CLK_ADC; the input is AC-coupled, so its node is left free
BUFFER_PATH = [
    Stage("P1", "xmsc.p1", "fall", "ring"),
    Stage("outbuf.in", "xmsc.xoutbuf.in", "fall", "coupled"),
    Stage("outbuf.x1", "xmsc.xoutbuf.x1", "rise", "outbuf"),
    Stage("outbuf.x1b", "xmsc.xoutbuf.x1b", "fall", "outbuf"),
    Stage("outbuf.x2", "xmsc.xoutbuf.x2", "rise", "outbuf"),
    Stage("outbuf.x3", "xmsc.xoutbuf.x3", "fall", "outbuf"),
    Stage("CLK_ADC", "clk_adc", "rise", "outbuf"),
]


class JitterError(BenchError):
    """A noise run failed or gave a garbled spectrum or bias point."""


class FrozenStartError(JitterError):
    """A frozen deck found no operating point."""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def held_nodes():
    nodes = dict(RING)
    nodes.update(RAILS)
    nodes.update({stage.name: stage.node for stage in REFERENCE_PATH + BUFFER_PATH})
    return nodes


# reading ngspice output

def read_spectrum(path):
    """Frequency and one-sided PSD from a wrdata file of onoise_spectrum (a density, so squared here)."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no noise spectrum written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise JitterError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(values) != 2:
            raise JitterError(f"{path}: line {number} holds {len(values)} columns, a spectrum has 2")
        rows.append(values)
    if len(rows) < 4:
        raise JitterError(f"{path}: {len(rows)} rows, too few for a spectrum")
    frequency, density = np.array(rows).T
    try:
        frequency, psd = phase_noise.spectrum(frequency, density ** 2 * np.sign(density), str(path))
    except phase_noise.PhaseNoiseError as error:
        raise JitterError(str(error)) from None
    return frequency, psd


def read_currents(log, names):
    """DC currents of the hold sources from the log's print lines, i(vhold_k) = value."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        key, equals, value = line.partition("=")
        key = key.strip().lower()
        if equals and key.startswith("i(vhold_"):
            try:
                found[key[2:-1]] = float(value)
            except ValueError:
                raise JitterError(f"{log}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"{log}: no operating point current of {', '.join(missing)}")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{log}: operating point currents are not finite")
    return dict(zip(names, values))


# bias points from one locked transient

def snapshot_transient(run, band, code, period):
    """The circuit locked at zero drift, every node written."""
    edges = [FIRST_EDGE + k * N * period for k in range(2)]
    body = common(band, injection=True, pump=False) + [LATCH_START] + levels("D", code, DAC_BITS) + reference(edges)
    stop = edges[-1] + 10 * period
    waves = simulate(run, "jitter_bias", body, stop, [])
    missing = [node for node in held_nodes().values() if f"v({node})" not in waves]
    if missing:
        raise JitterError(f"the bias transient holds no {', '.join(missing)}")
    return waves, edges


def wave(waves, node):
    return waves[f"v({node})"]


def ring_points(waves, edges, period, points=RING_POINTS):
    """Times of uniform phases over one ring cycle well after the last pulse, phase 0 at the rise of P1 - P3."""
    t = waves["time"]
    rises = measure.crossings(t, wave(waves, RING["P1"]) - wave(waves, RING["P3"]), 0.0, "rise")
    after = rises[rises > edges[-1] + 5 * period]
    if after.size < 2:
        raise JitterError("the transient ends before a whole ring cycle after the last pulse")
    start, length = after[0], after[1] - after[0]
    if abs(length - period) > 0.05 * period:
        raise JitterError(f"ring cycle of {length * 1e12:.2f} ps against a period of {period * 1e12:.2f} ps")
    phases = np.arange(points) / points
    return phases, start + phases * length, start


def chain_crossings(waves, path, start):
    """Mid-swing crossing of every stage in order, each the first on its edge after the stage before."""
    t = waves["time"]
    times, slews = [], []
    previous = start
    for stage in path:
        values = wave(waves, stage.node)
        inside = (t >= start - 0.1e-9) & (t <= start + 1.0e-9)
        level = (values[inside].min() + values[inside].max()) / 2
        try:
            moment = measure.first_after(t, values, level, stage.edge, [previous], CHAIN_WINDOW)[0]
        except measure.MeasureError as error:
            raise JitterError(f"{stage.name}: {error}") from None
        slope = np.interp(moment, t, np.gradient(values, t))
        if (slope > 0) != (stage.edge == "rise"):
            raise JitterError(f"{stage.name} crosses with slope {slope:.3g} V/s on a {stage.edge}")
        times.append(moment)
        slews.append(abs(slope))
        previous = moment
    return np.array(times), np.array(slews)


# noise decks

def hold_lines(waves, moment, vdd, free=()):
    """Sources holding the paths' nodes at their values at the moment, and every other node's start there.

    Held values are clipped to the rails, since a node that a neighbour's edge kicks a few mV beyond
    them is not held there by any device. Every free node starts from its value, to help the solver.
    """
    nodes = {name: node for name, node in held_nodes().items() if name not in free}
    lines, names = [], {}
    for k, (name, node) in enumerate(nodes.items()):
        value = min(max(float(np.interp(moment, waves["time"], wave(waves, node))), 0.0), vdd)
        lines.append(f"vhold_{k} {node} 0 {value:.6f}")
        names[name] = f"vhold_{k}"
    held = {f"v({node})" for node in nodes.values()}
    starts = [f"{key}={np.interp(moment, waves['time'], values):.6f}" for key, values in waves.items()
              if key.startswith("v(") and "#" not in key and key not in held]
    lines += [".nodeset " + " ".join(starts[k:k + 16]) for k in range(0, len(starts), 16)]
    return lines, names


def sense_lines(label, sources):
    """A node whose voltage is the sum of the currents through the given sources (1 V per A)."""
    lines, below = [], "0"
    for j, source in enumerate(sources):
        above = f"SENSE_{label}" if j == len(sources) - 1 else f"SENSE_{label}_{j}"
        lines.append(f"hsense_{label}_{j} {above} {below} {source} 1")
        below = above
    return lines


def frozen_body(band, code):
    """The circuit's static part, every clock and ring node to be held from outside."""
    body = common(band, injection=True, pump=False) + levels("D", code, DAC_BITS)
    body = [line for line in body if not line.startswith((".ic ", "vrst "))]
    return body + ["vrst RST 0 0", "Cw_ref_in REF_IN 0 {5f*cap_scale*wire_scale}",
                   "vnoise_in NOISE_IN 0 dc 0 ac 1", "rnoise_in NOISE_IN 0 1k"]


def frozen_run(run, name, lines, control):
    """One frozen deck run in batch mode with the sparse solver; gives its log."""
    deck = run.folder / f"{name}.sp"
    deck.write_text("\n".join([f"* managed-sampling-clock {name} at {run.corner}", f".include {run.header}",
                               f".include {run.netlist}", f".include {ROOT / 'spice' / 'msc_top.sp'}", OPTIONS,
                               # KLU breaks .noise
                               ".options sparse", *lines, ".control", *control, "quit", ".endc", ".end", ""]))
    log = run.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise JitterError(f"ngspice exited {done.returncode} on {deck}")
    if "operating point could not be simulated" in text:
        raise FrozenStartError(f"{deck}: no operating point")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(("error", "fatal")) or "aborted" in lower or "no convergence" in lower:
            raise JitterError(f"ngspice reported '{line.strip()[:120]}' on {deck}")
    return text


def node_voltages(text, where):
    """Node voltages of an operating point from the lines of `print all`, branch currents left out."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([^\s=()]+)\s*=\s*(\S+)\s*", line)
        if not match or "#" in match.group(1):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise JitterError(f"{where}: cannot read '{line.strip()[:80]}'") from None
        if not np.isfinite(value):
            raise JitterError(f"{where}: {match.group(1)} is not finite at the operating point")
        found[match.group(1).lower()] = value
    if not found:
        raise JitterError(f"{where}: no node voltage printed")
    return found


def started_at(lines, voltages):
    """The deck's lines with every free node started at the given voltages in place of its own starts."""
    held = {line.split()[1].lower() for line in lines if line.startswith("vhold_")}
    starts = [f"v({node})={value:.10g}" for node, value in voltages.items() if node not in held]
    return [line for line in lines if not line.startswith(".nodeset ")] + \
        [".nodeset " + " ".join(starts[k:k + 16]) for k in range(0, len(starts), 16)]


def run_noise(run, name, lines, outputs, currents):
    """One frozen deck: its operating point, the hold currents asked for, and a noise sweep per output.

    outputs maps a label to the node whose voltage is the output. Gives the currents and the spectra.

    Each noise command solves the operating point again from the devices' first guesses. At the
    reference path's stages that took source stepping each time (about 10 CPU s a solve at tt), and a
    ring deck solved it eleven times. So the point is solved once in a deck of its own from the deck's
    starts, and the noise deck starts every node there, which gives the same spectra (within 3e-7 at tt).
    """
    solved = frozen_run(run, f"{name}_op", lines, ["op", "print all"])
    points, low, high = SWEEP
    control = ["op", "print " + " ".join(f"i({source})" for source in currents)]
    for j, (label, node) in enumerate(outputs.items()):
        control += [f"noise v({node}) vnoise_in dec {points} {low:g} {high:g}", f"setplot noise{2 * j + 1}",
                    f"wrdata {name}_{label}.txt onoise_spectrum"]
    for label in outputs:
        (run.folder / f"{name}_{label}.txt").unlink(missing_ok=True)
    frozen_run(run, name, started_at(lines, node_voltages(solved, run.folder / f"{name}_op.log")), control)
    spectra = {label: read_spectrum(run.folder / f"{name}_{label}.txt") for label in outputs}
    return read_currents(run.folder / f"{name}.log", list(currents)), spectra


NUDGES = (0.0, -0.5e-12, 0.5e-12, -1e-12, 1e-12)


def frozen(run, name, waves, moment, build, free=()):
    """run_noise on the deck that build(holds, names) gives, and the moment that was frozen.

    At tt the deck frozen at the crossing of refbuf's ref_d found no operating point, from the
    transient's starts or without them. A deck that fails is frozen again up to 1 ps away along the
    same edge, which moves its bias by a few percent of the swing.
    """
    for attempt, nudge in enumerate(NUDGES):
        holds, names = hold_lines(waves, moment + nudge, run.vdd, free)
        try:
            return moment + nudge, names, run_noise(run, name if attempt == 0 else f"{name}_nudge{attempt}",
                                                    *build(holds, names))
        except FrozenStartError as error:
            failure = error
    raise failure


def ring_noise(run, waves, band, code, moment, name):
    """Cross spectra of the short-circuit noise currents into the ring nodes at one bias point."""
    names = {name: f"vhold_{k}" for k, name in enumerate(held_nodes())}
    nodes = list(RING)
    outputs, senses = {}, []
    for a, first in enumerate(nodes):
        for second in nodes[a:]:
            label = first if first == second else f"{first}_{second}"
            senses += sense_lines(label, [names[first]] if first == second else [names[first], names[second]])
            outputs[label] = f"SENSE_{label}"
    _, _, (currents, spectra) = frozen(run, name, waves, moment, lambda holds, _: (
        frozen_body(band, code) + holds + senses, outputs, {names[node]: node for node in nodes}))
    frequency = spectra[nodes[0]][0]
    matrix = np.zeros((frequency.size, len(nodes), len(nodes)))
    for a, first in enumerate(nodes):
        matrix[:, a, a] = spectra[first][1]
    for a, first in enumerate(nodes):
        for b in range(a + 1, len(nodes)):
            both = spectra[f"{first}_{nodes[b]}"][1]
            matrix[:, a, b] = matrix[:, b, a] = (both - matrix[:, a, a] - matrix[:, b, b]) / 2
    return frequency, matrix, {node: currents[names[node]] for node in nodes}


def weighted(frequency, matrix, weights):
    """PSD of sum_n w_n i_n from the cross spectra; rounding may leave it slightly below zero, nothing more."""
    psd = np.einsum("a,fab,b->f", weights, matrix, weights)
    scale = np.einsum("a,fab,b->f", np.abs(weights), np.abs(matrix), np.abs(weights))
    if np.any(psd < -1e-6 * scale):
        raise JitterError("the weighted cross spectra give a negative PSD, so the pairs do not fit together")
    return np.maximum(psd, 0.0)


def chain_noise(run, waves, band, code, path, times, name, pool):
    """Per stage, a future of: white and flicker of its node's noise current at its own crossing, and its
    drive current.

    The coupled input is left free and gives its voltage noise instead.
    """
    def one(stage, moment):
        free = (stage.name,) if stage.block == "coupled" else ()
        label = stage.name.replace(".", "_")

        def build(holds, names):
            if free:
                return frozen_body(band, code) + holds, {label: stage.node}, {names[path[0].name]: path[0].name}
            return (frozen_body(band, code) + holds + sense_lines(label, [names[stage.name]]),
                    {label: f"SENSE_{label}"}, {names[stage.name]: stage.name})

        frozen_at, _, (drive, spectra) = frozen(run, f"{name}_{label}", waves, moment, build, free)
        return stage, *spectra[label], next(iter(drive.values())), frozen_at - moment

    return [pool.submit(one, stage, moment) for stage, moment in zip(path[1:], times[1:])]


# figures

@dataclasses.dataclass(frozen=True)
class Edge:
    stage: Stage
    window: float
    slew: float
    white: float
    flicker: float
    current: float
    frequency: np.ndarray
    psd: np.ndarray
    nudge: float = 0.0


def chain_edges(found, times, slews):
    edges = []
    for k, (stage, frequency, psd, current, nudge) in enumerate(found, start=1):
        white, flicker = phase_noise.white_and_flicker(frequency, psd)
        window = times[k] - times[k - 1]
        if stage.block != "coupled" and (current > 0) != (stage.edge == "rise"):
            raise JitterError(f"{stage.name}: drive current {current:.3g} A does not charge its {stage.edge}")
        edges.append(Edge(stage, window, slews[k], white, flicker, abs(current), frequency, psd, nudge))
    return edges


def edge_sums(edges, blocks):
    white = sum(phase_noise.edge_white(edge.white, edge.window, edge.current) for edge in edges if edge.stage.block in blocks)
    flicker = sum(phase_noise.edge_flicker(edge.flicker, edge.window, edge.current) for edge in edges if edge.stage.block in blocks)
    return white, flicker


def ring_sources(frequency, matrices, ppv, phases, nodes=tuple(RING)):
    """W and K of each bias point's noise into the given ring nodes, weighted by their PPV."""
    missing = [node for node in nodes if node not in ppv.nodes]
    if missing:
        raise JitterError(f"the PPV holds no {', '.join(missing)}, so their noise cannot be weighted")
    index = [list(RING).index(node) for node in nodes]
    white, flicker = [], []
    for phase, matrix in zip(phases, matrices):
        weights = np.array([ppv.at(node, phase) for node in nodes])
        psd = weighted(frequency, matrix[:, index][:, :, index], weights)
        one = phase_noise.white_and_flicker(frequency, psd)
        white.append(one[0])
        flicker.append(one[1])
    return np.array(white), np.array(flicker)


def realignment_run(run, ports, setting, drifts=REALIGNMENT_DRIFTS):
    """Realignment factor at the lock point from a short injected run at small drifts about zero."""
    result = injected.injected_run(run, ports, "jitter_realignment", setting, list(drifts), [True] * (len(drifts) + 1))
    try:
        return phase_noise.fitted_realignment(result.phase[1:], result.correction[1:], result.ring_period)
    except phase_noise.PhaseNoiseError as error:
        raise JitterError(f"realignment run: {error}") from None


def jitter_figures(run, model=None, plot=None, tracking=None, preset=None, injection_path=None):
    """Jitter (ps, estimate from .noise and the ISF) with the skew servo off and on, and per source.

    model is an msc.ppv.Model at N = 16 measured on this run whose PPV holds every node of RING, of
    which the PPV and the setting are used; without one the PPV is measured here, VTOP included, at the
    band and code of the ring table's preset. The realignment factor is measured by a short injected
    run, and the slope of the corner's injection table (model/data) is printed beside it. tracking is a
    model.tracking.Tracking; without one the loop is taken as first order at 1 MHz with the latch's
    0.2 ps of noise. A bench with its own measurements gives its preset (band, code) and its injection
    table instead of the committed ones.
    """
    costs = {}
    ports = injected.prepare(run)
    start = cpu_seconds()
    if model is None:
        band, code = preset or (lambda found: (found.band, found.code))(presets_at(run.corner, N))
        ppv, _ = ppv_bench.measure_ppv(run, band, code, ports=ports, costs=costs, name="jitter_ppv", nodes=tuple(RING))
        setting = injected.Setting(N, band, code, ppv.period)
        model = ppv_bench.Model(setting, ppv, None, None, None, 0.0, None)
    costs["ppv"] = cpu_seconds() - start
    ppv, setting = model.ppv, model.setting

    # The Gen-Adler curve of the PPV misses the large-signal pulse (doc/genadler.rst), so the slope at
    # the lock point comes from the pulses of a transient.
    # The realignment run and the noise runs share nothing, and the noise runs at their bias points
    # share only the snapshot, so they run side by side. Their CPU is counted together.
    start = cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        realigned = pool.submit(realignment_run, run, ports, setting)
        waves, edges = snapshot_transient(run, setting.band, setting.code, ppv.period)
        phases, moments, cycle = ring_points(waves, edges, ppv.period)
        rings = [pool.submit(ring_noise, run, waves, setting.band, setting.code, moment, f"jitter_ring_{k}")
                 for k, moment in enumerate(moments)]
        reference_times, reference_slews = chain_crossings(waves, REFERENCE_PATH, edges[-1] - 0.1e-9)
        buffer_times, buffer_slews = chain_crossings(waves, BUFFER_PATH, cycle)
        reference_found = chain_noise(run, waves, setting.band, setting.code, REFERENCE_PATH, reference_times,
                                      "jitter_ref", pool)
        buffer_found = chain_noise(run, waves, setting.band, setting.code, BUFFER_PATH, buffer_times, "jitter_buf", pool)
        rho = realigned.result()
        frequency, matrices, drives = None, [], []
        for ring in rings:
            frequency, matrix, currents = ring.result()
            matrices.append(matrix)
            drives.append(currents)
        reference_edges = chain_edges([found.result() for found in reference_found], reference_times, reference_slews)
        buffer_edges = chain_edges([found.result() for found in buffer_found], buffer_times, buffer_slews)
    costs["realignment_and_noise"] = cpu_seconds() - start
    injection = load_injection(injection_path or injection_table(run.corner))
    stand_in = phase_noise.realignment(injection.phase, injection.correction)

    white, flicker = ring_sources(frequency, matrices, ppv, phases)
    ring_white, ring_flicker = phase_noise.cyclostationary(white, flicker)
    vtop_white, vtop_flicker = phase_noise.cyclostationary(*ring_sources(frequency, matrices, ppv, phases, ("VTOP",)))
    coupled = [edge for edge in buffer_edges if edge.stage.block == "coupled"]
    sources = {}
    for blocks in (("refbuf",), ("pulsegen",), ("refbuf", "pulsegen")):
        reference_white, reference_flicker = edge_sums(reference_edges, blocks)
        buffer_white, buffer_flicker = edge_sums(buffer_edges, ("outbuf",))
        sources[blocks] = phase_noise.Sources(
            ring_white, ring_flicker, reference_white, reference_flicker, buffer_white, buffer_flicker,
            LatchNoise().rms, tuple((edge.frequency, edge.psd / edge.slew ** 2) for edge in coupled)[0] if coupled else ())
    loop = phase_noise.Loop(carrier=N / T_REF, t_ref=T_REF, n=N, rho=rho, tracking_bandwidth=TRACKING_BANDWIDTH,
                            tracking=tracking)
    every = phase_noise.jitter(sources[("refbuf", "pulsegen")], loop)
    blocks = {name: phase_noise.jitter(sources[(name,)], loop)["reference"] for name in ("refbuf", "pulsegen")}
    vtop = phase_noise.jitter(dataclasses.replace(sources[("refbuf", "pulsegen")], ring_white=vtop_white,
                                                  ring_flicker=vtop_flicker), loop)["ring"]

    figures = {"jitter_ps": every["total"] * 1e12, "jitter_servo_on_ps": every["total_servo_on"] * 1e12,
               "jitter_ring_ps": every["ring"] * 1e12, "jitter_reference_ps": every["reference"] * 1e12,
               "jitter_refbuf_ps": blocks["refbuf"] * 1e12, "jitter_pulsegen_ps": blocks["pulsegen"] * 1e12,
               "jitter_buffer_ps": every["buffer"] * 1e12, "jitter_tracking_ps": every["tracking"] * 1e12,
               "jitter_skip_ps": every["skip"] * 1e12, "jitter_vtop_alone_ps": vtop * 1e12,
               "jitter_realignment": rho, "jitter_realignment_stand_in": stand_in,
               "jitter_ring_white_per_hz": ring_white, "jitter_ring_flicker": ring_flicker,
               "jitter_vtop_noise_pa_per_rthz": float(np.sqrt(np.mean([matrix[-1, 3, 3] for matrix in matrices])) * 1e12),
               "jitter_ppv_vtop_mean_ps_per_fc": float(np.mean(ppv.isf("VTOP"))) * 1e-3,
               "cpu_seconds_jitter_ppv": costs["ppv"],
               "cpu_seconds_jitter_realignment_and_noise": costs["realignment_and_noise"]}
    table = ["stage block window_ps slew_v_per_ps current_ua white_a2_per_hz flicker_a2 jitter_white_fs frozen_shift_ps"]
    for edge in reference_edges + buffer_edges:
        variance = (phase_noise.edge_white(edge.white, edge.window, edge.current) if edge.stage.block != "coupled" else np.nan)
        table.append(f"{edge.stage.name} {edge.stage.block} {edge.window * 1e12:.3f} {edge.slew * 1e-12:.5f} "
                     f"{edge.current * 1e6:.3f} {edge.white:.4e} {edge.flicker:.4e} {np.sqrt(variance) * 1e15:.3f} "
                     f"{edge.nudge * 1e12:.1f}")
    (run.folder / "jitter_edges.txt").write_text("\n".join(table) + "\n")
    ring_table = ["phase_ui white_per_hz flicker " + " ".join(f"i_{node.lower()}_ua" for node in RING)]
    ring_table += [f"{phase:.4f} {w:.4e} {k:.4e} " + " ".join(f"{currents[node] * 1e6:.2f}" for node in RING)
                   for phase, w, k, currents in zip(phases, white, flicker, drives)]
    (run.folder / "jitter_ring.txt").write_text("\n".join(ring_table) + "\n")
    if plot:
        plot_phase_noise(plot, run, sources[("refbuf", "pulsegen")], loop, figures)
    return figures


def plot_phase_noise(path, run, sources, loop, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = phase_noise.grid()
    parts = phase_noise.timing_psd(frequency, sources, loop, skew_servo=True)
    figure, axis = plt.subplots(figsize=(6.4, 4))
    labels = {"ring": "ring", "reference": "reference path (refbuf, pulsegen)", "buffer": "output buffer",
              "tracking": "tracking loop (latch)", "skip": "background skip (servo on)"}
    for name, part in parts.items():
        axis.semilogx(frequency, phase_noise.dbc(part, loop.carrier), label=f"{labels[name]}, {figures[f'jitter_{name}_ps']:.3f} ps")
    off = sum(part for name, part in parts.items() if name != "skip")
    axis.semilogx(frequency, phase_noise.dbc(off, loop.carrier), "k", lw=2, label=f"total, servo off, {figures['jitter_ps']:.3f} ps")
    axis.semilogx(frequency, phase_noise.dbc(off + parts["skip"], loop.carrier), "k--",
                  label=f"total, servo on, {figures['jitter_servo_on_ps']:.3f} ps")
    axis.set_xlabel("offset from 6.4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6)
    axis.set_title(f"Phase noise by source at {run.corner}, schematic, estimate from .noise and the ISF\n"
                   f"build/venv/bin/python -m msc.jitter --corner {run.corner} --plot {path}", fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter from .noise and the ISF, outside the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    run = setup("jitter", args.corner)
    try:
        figures = jitter_figures(run, plot=args.plot)
    except (BenchError, measure.MeasureError, phase_noise.PhaseNoiseError) as error:
        print(f"jitter failed: {error}", file=sys.stderr)
        return 1
    print("random jitter: estimate from simulated sensitivities (ISF) and device noise (.noise) on the schematic")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
