"""The ring's PPV by charge kicks, the injected current pulse and the Gen-Adler lock range, as block runs that
the inject and model benches both take (also a command of its own: python -m msc.ppv)."""

import argparse
import dataclasses
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from model.genadler import Ppv, Pulse, gen_adler, worst_side, write_ppv, write_pulse
from msc import injected, measure
from msc.sim import BenchError, cpu_spent, setup, simulate

NODES = ("P1", "P2", "P3")
KICK_CHARGE = 2e-15
# Each kick is a triangle of current with 4 ps edges, short against the 156 ps ring period but
# a few time steps long, so the solver follows it.
KICK_EDGE = 4e-12
KICK_START = 1.0e-9
SPACING = 4
SETTLE = 1.5
GRID = 128
PULSES = 6
PULSES_USED = 3
PULSE_LEAD = 10e-12
PULSE_TAIL = 0.25
PULSE_STEP = 0.25e-12
RATIOS = (16, 18)
# 16 kicks a node, 64 in the jitter's transient with VTOP. The Gen-Adler lock range takes 8 a node, 24 in
# its transient, which halves its two runs of about 170 CPU s each at every corner.
KICKS = 16
GENADLER_KICKS = 8


class PpvError(BenchError):
    """A kick or a pulse gave nothing to measure."""


def cpu_seconds():
    """CPU seconds of this thread's ngspice runs, which stay its own while a pool runs others beside it."""
    return cpu_spent()


def timed(costs, name, *args):
    start = cpu_seconds()
    waves = simulate(*args)
    costs[name] = cpu_seconds() - start
    return waves


# ring as the inject bench builds it, injection off

def ring_body(run, ports, band, code):
    plan = injected.Plan(edges=[], injected=[False], skew=[injected.SKEW_MID], band=band, code=code)
    return [f".include {run.folder / (injected.TOP_NAME + '.sp')}", *injected.body(ports, plan)]


def kick_source(node, times, charge):
    """Current into a ring node, a triangle of the given charge centred on each time."""
    peak = charge / KICK_EDGE
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_EDGE:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_EDGE:.6e} 0"]
    return f"ikick_{node.lower()} 0 xinj.{node} pwl(" + " ".join(points) + ")"


def ring_edges(waves):
    """Rising and falling zero crossings of v(P1) - v(P3)."""
    difference = waves["v(xinj.p1)"] - waves["v(xinj.p3)"]
    return (measure.crossings(waves["time"], difference, 0.0, "rise"),
            measure.crossings(waves["time"], difference, 0.0, "fall"))


@dataclasses.dataclass(frozen=True)
class Kicks:
    """Where each kick landed and what it did: node, time, ring phase (periods) and delay per coulomb."""

    nodes: list
    times: np.ndarray
    phases: np.ndarray
    sensitivity: np.ndarray
    period: float
    reference: tuple


def schedule(rises, kicks, nodes=NODES):
    """Kick times on the reference run's rising edges, kick j on node j mod len(nodes), phases spread over
    the period.

    Every node gets kicks at k / kicks plus its own offset of 1 / len(nodes) of that step.
    """
    count = len(nodes) * kicks
    first = int(np.searchsorted(rises, KICK_START)) + SPACING
    if first + count * SPACING + 2 > rises.size:
        raise PpvError(f"the reference run holds {rises.size} ring periods, the kicks need {first + count * SPACING + 2}")
    kicked, times = [], []
    for j in range(count):
        node, turn = j % len(nodes), j // len(nodes)
        fraction = (turn + node / len(nodes)) / kicks
        index = first + j * SPACING
        kicked.append(nodes[node])
        times.append(rises[index] + fraction * (rises[index + 1] - rises[index]))
    return kicked, np.array(times)


def kick_response(reference, kicked, nodes, times, charge):
    """Delay of the kicked ring against the reference after each kick, per coulomb, from both edges of
    v(P1) - v(P3) once the kick has settled, and the ring's phase at each kick."""
    period = float(np.median(np.diff(reference[0])))
    delays, moments = [], []
    for ref, own in zip(reference, kicked):
        # a ring that the kicks moved ahead can fit one more edge before the end of the run
        if abs(ref.size - own.size) > 1:
            raise PpvError(f"the kicked run has {own.size} ring edges of a kind, the reference {ref.size}")
        count = min(ref.size, own.size)
        delays.append(own[:count] - ref[:count])
        moments.append(ref[:count])
        # Edges pair by their count from the start, which both runs share up to the first kick, as long
        # as no kick moves the ring by a quarter period.
        jump = np.max(np.abs(np.diff(delays[-1])))
        if jump > period / 4:
            raise PpvError(f"the kicked ring moved {jump * 1e12:.3g} ps in one period, too far to pair its edges")
    delay, moment = np.concatenate(delays), np.concatenate(moments)
    early = np.abs(delay[moment < times[0] - KICK_EDGE])
    if early.size and early.max() > period / 4:
        raise PpvError(f"the kicked ring is {early.max() * 1e12:.3g} ps off the reference before the first kick")

    # The kicked ring keeps drifting slowly after each kick (near 10 fs a period at tt, with VTOP
    # settling), so each gap between kicks gets a line, and a kick's step is the difference of the
    # lines on either side of it at the kick.
    bounds = np.concatenate([[KICK_START], times, [moment.max() + 1e-15]])
    fits = []
    for start, stop, own in zip(bounds[:-1], bounds[1:], [None, *times]):
        begin = start + SETTLE * period if own is not None else start
        inside = (moment >= begin) & (moment < stop - KICK_EDGE)
        if inside.sum() < 3:
            raise PpvError(f"fewer than three settled ring edges between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        middle = moment[inside].mean()
        fits.append((np.polyfit(moment[inside] - middle, delay[inside], 1), middle))
    before = np.array([np.polyval(line, time - middle) for (line, middle), time in zip(fits[:-1], times)])
    after = np.array([np.polyval(line, time - middle) for (line, middle), time in zip(fits[1:], times)])

    # phase from the rise before each kick, less the delay that the ring had gathered by then
    rises = reference[0]
    last = rises[np.searchsorted(rises, times, side="right") - 1]
    phases = np.mod((times - last - before) / period, 1.0)
    return Kicks(list(nodes), times, phases, (after - before) / charge, period, reference)


def on_grid(kicks, points=GRID):
    """Periodic linear interpolation of each node's kicks onto the uniform grid."""
    grid = np.arange(points) / points
    nodes = {}
    for node in dict.fromkeys(kicks.nodes):
        mine = np.array([name == node for name in kicks.nodes])
        order = np.argsort(kicks.phases[mine])
        nodes[node] = np.interp(grid, kicks.phases[mine][order], kicks.sensitivity[mine][order], period=1.0)
    return grid, nodes


def measure_ppv(run, band, code, kicks=KICKS, charge=KICK_CHARGE, period=None, ports=None, costs=None, name=None,
                reference=None, nodes=NODES):
    """PPV of the free-running ring at one band and DAC code, from one reference and one kicked transient.

    period is a guess of the ring period that sizes the runs (measured by a short run if not given), and
    reference the edges of an earlier reference run of the same ring, length and nodes. nodes are the
    kicked nodes of msc_inject_top (VTOP too for the jitter). Gives the Ppv and the kicks themselves.
    """
    ports = ports or injected.prepare(run)
    costs = {} if costs is None else costs
    name = name or f"ppv_b{band}_c{code}"
    body = ring_body(run, ports, band, code)
    probes = ["v(xinj.P1)", "v(xinj.P3)"]
    if period is None:
        waves = timed(costs, f"{name}_probe", run, f"{name}_probe", body, KICK_START + 1e-9, probes)
        rises = ring_edges(waves)[0]
        period = float(np.median(np.diff(rises[rises > KICK_START / 2])))
    stop = KICK_START + (len(nodes) * kicks * SPACING + 4) * period * 1.05

    if reference is None:
        reference = ring_edges(timed(costs, f"{name}_reference", run, f"{name}_reference", body, stop, probes))
    kicked_nodes, times = schedule(reference[0], kicks, nodes)
    sources = [kick_source(node, times[[one == node for one in kicked_nodes]], charge) for node in nodes]
    label = f"{name}_kicked" if charge == KICK_CHARGE else f"{name}_kicked_{charge * 1e15:g}fc"
    kicked = ring_edges(timed(costs, label, run, label, body + sources, stop, probes))
    found = kick_response(reference, kicked, kicked_nodes, times, charge)
    grid, values = on_grid(found)
    source = f"PPV of the schematic at {run.corner}, band {band}, code {code}, {kicks} kicks of {charge * 1e15:g} fC a node"
    if tuple(nodes) != NODES:
        source += f" on {', '.join(nodes)}"
    return Ppv(grid, values, found.period, source), found


# injected current pulse

def sensed_netlist(run):
    """A copy of the run's netlist with a 0 V source in the drain of each device of msc_inject on a ring
    node, so ngspice gives the current that msc_inject draws from each ring node. OSDI devices offer
    only their channel current (ids), which leaves out the charge through the devices' capacitances."""
    text = run.netlist.read_text()
    match = re.search(r"^\.subckt msc_inject .*?^\.ends", text, flags=re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"{run.netlist} holds no msc_inject")
    lines, drains = [], []
    for line in match.group(0).split("\n"):
        fields = line.split()
        if line[:1] in "nN" and fields[1] in NODES:
            drains.append(fields[1])
            lines.append(f"vsense_{fields[1].lower()} {fields[1]} sense_{fields[1].lower()} 0")
            fields[1] = f"sense_{fields[1].lower()}"
            lines.append(" ".join(fields))
        else:
            lines.append(line)
    if sorted(drains) != sorted(NODES):
        raise BenchError(f"msc_inject has drains on {sorted(drains)}, the PPV bench needs one on each of {list(NODES)}")
    path = run.folder / "cells_sensed.spice"
    path.write_text(text[:match.start()] + "\n".join(lines) + text[match.end():])
    return dataclasses.replace(run, netlist=path)


def sense_probe(node):
    return f"i(v.xinj.xinject.vsense_{node.lower()})"


def measure_pulse(run, setting, ports=None, costs=None, pulses=PULSES, used=PULSES_USED):
    """Current that msc_inject puts into each ring node in a pulse, in lock at zero drift.

    The ring runs at N times the reference with every edge pulsed, and the last pulses are used. Each
    node's current is taken less its own current one ring period earlier, which is the load that the
    forcing device puts on the free ring. Gives the pulse against time from the start of the pulse
    (INJ_P through 10% of the supply), the ring's phase at that start, and the pulse's width.
    """
    ports = ports or injected.prepare(run)
    costs = {} if costs is None else costs
    sensed = sensed_netlist(run)
    edges = list(injected.FIRST + np.arange(pulses) * setting.n * setting.period)
    plan = injected.Plan(edges=edges, injected=[True] * pulses, skew=[injected.SKEW_MID] * pulses,
                       band=setting.band, code=setting.code)
    probes = ["v(CLK_REF)", "v(xinj.P1)", "v(xinj.P3)", "v(xinj.INJ_P)", *[sense_probe(node) for node in NODES]]
    name = f"pulse_n{setting.n}"
    waves = timed(costs, name, sensed, name, [f".include {run.folder / (injected.TOP_NAME + '.sp')}",
                                              *injected.body(ports, plan)], plan.stop, probes)
    t = waves["time"]
    ref = measure.crossings(t, waves["v(clk_ref)"], run.vdd / 2, "rise")
    if ref.size != pulses:
        raise PpvError(f"{name}: CLK_REF shows {ref.size} rising edges, the reference has {pulses}")
    starts = measure.first_after(t, waves["v(xinj.inj_p)"], 0.1 * run.vdd, "rise", ref, 0.5e-9)
    releases = measure.first_after(t, waves["v(xinj.inj_p)"], 0.5 * run.vdd, "fall", starts, 0.3e-9)
    rises = ring_edges(waves)[0]

    currents = {node: [] for node in NODES}
    phases, widths = [], []
    for start, release in zip(starts[-used:], releases[-used:]):
        phase, period = ring_phase(rises, start)
        for node in NODES:
            currents[node].append(excess_current(t, waves[sense_probe(node)], start, release + PULSE_TAIL * period, period)[1])
        phases.append(phase)
        widths.append(release - start)
    length = min(len(one) for one in currents[NODES[0]])
    grid = np.arange(length) * PULSE_STEP - PULSE_LEAD
    source = f"pulse of the schematic at {run.corner}, N = {setting.n}, band {setting.band}, code {setting.code}, zero drift"
    pulse = Pulse(grid, {node: np.mean([one[:length] for one in currents[node]], axis=0) for node in NODES}, source)
    # phases near 0 and near 1 are neighbours
    offsets = (np.array(phases) - phases[0] + 0.5) % 1.0 - 0.5
    if np.ptp(offsets) > 0.05:
        raise PpvError(f"{name}: the ring's phase at the last pulses spreads over {np.ptp(offsets):.3g} periods, not locked")
    return pulse, float((phases[0] + offsets.mean()) % 1.0), float(np.mean(widths))


def excess_current(t, drawn, start, stop, period):
    """Current into a ring node from the forcing device over [start - PULSE_LEAD, stop), less the same
    device's current one ring period earlier, on a grid from the start."""
    grid = np.arange(-PULSE_LEAD, stop - start, PULSE_STEP)
    return grid, np.interp(start + grid - period, t, drawn) - np.interp(start + grid, t, drawn)


def ring_phase(rises, start, fit=3):
    """Phase (periods) of the free ring at start, from a line through the rises before it, and its period."""
    before = rises[rises < start - PULSE_LEAD][-(fit + 1):]
    if before.size < fit + 1:
        raise PpvError(f"fewer than {fit + 1} ring periods before the pulse at {start * 1e9:.4g} ns")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    return float(np.mod((start - intercept) / slope, 1.0)), float(slope)


def pulse_sweep(run, setting, ppv, ports=None, costs=None):
    """Correction of each pulse of the inject bench's drift sweep, from the transient and from the PPV
    against that pulse's own current.

    Gives per pulse the ring's phase at the start, the drift of the period before it, the transient's
    correction, and the model's correction with the current measured at that pulse.
    """
    ports = ports or injected.prepare(run)
    costs = {} if costs is None else costs
    sensed = sensed_netlist(run)
    limit = 1 / (2 * setting.n)
    base = setting.n * setting.period
    drifts = injected.COARSE + [base * fraction * limit for fraction in injected.CHIRP] + [0.0]
    drifts += [-base * fraction * limit for fraction in injected.CHIRP]
    periods = setting.n * setting.period + np.asarray(drifts)
    edges = list(injected.FIRST + np.concatenate([[0.0], np.cumsum(periods)]))
    plan = injected.Plan(edges=edges, injected=[True] * len(edges), skew=[injected.SKEW_MID] * len(edges),
                       band=setting.band, code=setting.code)
    name = f"sweep_n{setting.n}"
    start = cpu_seconds()
    waves = injected.simulate_plan(sensed, ports, name, plan, injected.PROBES + [sense_probe(node) for node in NODES])
    costs[name] = cpu_seconds() - start
    found = injected.pulses(waves, run.vdd, plan.injected)
    response = measure.pulse_response(found.edges, found.starts, found.releases)
    t = waves["time"]
    rises = ring_edges(waves)[0]
    rows = []
    for k, (begin, release) in enumerate(zip(found.starts, found.releases)):
        if k == 0:
            continue
        phase, period = ring_phase(rises, begin)
        stop = release + PULSE_TAIL * period
        currents = {}
        for node in NODES:
            grid, currents[node] = excess_current(t, waves[sense_probe(node)], begin, stop, period)
        model = gen_adler(ppv, Pulse(grid, currents), np.array([phase])).correction[0]
        rows.append((phase, drifts[k - 1], response.correction[k], model,
                     *[Pulse(grid, currents).charge(node) for node in NODES]))
    return np.array(rows)


# lock range of the model

def lock_range_figures(model, transient=None):
    """Figures of the model's lock range (model: N -> (fast, slow) in %) beside the transient's (N -> %)."""
    figures = {}
    for n, (fast, slow) in sorted(model.items()):
        figures[f"lock_range_model_n{n}_fast_pct"] = fast
        figures[f"lock_range_model_n{n}_slow_pct"] = slow
        figures[f"lock_range_model_n{n}_pct"] = worst_side(fast, slow)
    figures["lock_range_model_pct"] = min(figures[f"lock_range_model_n{n}_pct"] for n in model)
    if transient:
        for n, value in sorted(transient.items()):
            if not value > 0:
                raise PpvError(f"transient lock range at N = {n} is {value}, nothing to compare with")
            figures[f"lock_range_model_diff_n{n}_pct"] = 100 * (figures[f"lock_range_model_n{n}_pct"] - value) / value
        figures["lock_range_model_diff_pct"] = 100 * (figures["lock_range_model_pct"] - min(transient.values())) / min(transient.values())
    return figures


def model_ranges(models):
    """Lock range of each model's Gen-Adler curve, N -> (fast, slow) in % of the ring frequency."""
    return {n: tuple(100 * side for side in model.curve.lock_range(n)) for n, model in sorted(models.items())}


@dataclasses.dataclass
class Model:
    """Everything measured for one N: the PPV, the pulse, the ring's phase at the pulse and the Gen-Adler curve."""

    setting: object
    ppv: Ppv
    kicks: Kicks
    pulse: Pulse
    lock_phase: float
    width: float
    curve: object


def measure_model(run, setting, ports, costs, kicks=KICKS, ppv=None):
    """Model at one N, on a PPV given with its kicks (taken onto this setting's period) or measured here."""
    if ppv is None:
        ppv = measure_ppv(run, setting.band, setting.code, kicks, period=setting.period, ports=ports, costs=costs,
                          name=f"ppv_n{setting.n}")
    else:
        ppv = (dataclasses.replace(ppv[0], period=setting.period, source=f"{ppv[0].source}, on the period at N = {setting.n}"),
               ppv[1])
    ppv, found = ppv
    pulse, lock_phase, width = measure_pulse(run, setting, ports, costs)
    write_ppv(run.folder / f"ppv_n{setting.n}.txt", ppv)
    write_pulse(run.folder / f"pulse_n{setting.n}.txt", pulse)
    return Model(setting, ppv, found, pulse, lock_phase, width, gen_adler(ppv, pulse))


def model_lock_range_figures(run, settings=None, transient=None, ports=None, kicks=GENADLER_KICKS, models=None):
    """Lock range of the Gen-Adler model at N = 16 and 18 (in % of the ring frequency), beside the
    transient's smaller side at each N when given (transient: N -> %).

    One PPV transient a corner, at the N = 16 setting, serves both N, and each N has its own pulse current.
    The PPV keeps its values in s/C on the other N's band, whose period it takes: the band's capacitors
    scale the period and the node charge alike, and the PPVs measured at both settings differed by about
    10% in s/C (doc/genadler.rst).
    """
    ports = ports or injected.prepare(run)
    costs = {}
    if settings is None:
        start = cpu_seconds()
        settings = injected.search(run, ports, list(RATIOS))[0]
        costs["search"] = cpu_seconds() - start
    models = {} if models is None else models
    shared = None
    for n in RATIOS:
        models[n] = measure_model(run, settings[n], ports, costs, kicks, shared)
        shared = shared or (models[n].ppv, models[n].kicks)
    figures = lock_range_figures(model_ranges(models), transient)
    for name, seconds in costs.items():
        figures[f"cpu_seconds_{name}"] = seconds
    return figures


# report

def node_figures(model):
    figures = {}
    n = model.setting.n
    for node in NODES:
        values = model.ppv.isf(node) / 1e3
        figures[f"ppv_n{n}_{node.lower()}_max_ps_per_fc"] = float(values.max())
        figures[f"ppv_n{n}_{node.lower()}_min_ps_per_fc"] = float(values.min())
        figures[f"pulse_n{n}_{node.lower()}_charge_fc"] = model.pulse.charge(node) * 1e15
    figures[f"ppv_n{n}_period_ps"] = model.ppv.period * 1e12
    figures[f"pulse_n{n}_width_ps"] = model.width * 1e12
    figures[f"pulse_n{n}_lock_phase_ui"] = model.lock_phase
    at_lock = gen_adler(model.ppv, model.pulse, np.array([model.lock_phase])).correction[0]
    figures[f"genadler_n{n}_correction_at_lock_ps"] = at_lock * 1e12
    figures[f"genadler_n{n}_max_ps"] = float(model.curve.correction.max()) * 1e12
    figures[f"genadler_n{n}_min_ps"] = float(model.curve.correction.min()) * 1e12
    return figures


def linearity(run, model, ports, costs, kicks):
    """Largest change of the PPV at twice the kick charge, as a share of the PPV's largest magnitude."""
    double, _ = measure_ppv(run, model.setting.band, model.setting.code, kicks, 2 * KICK_CHARGE,
                            period=model.setting.period, ports=ports, costs=costs, name=f"ppv_n{model.setting.n}",
                            reference=model.kicks.reference)
    peak = max(np.max(np.abs(model.ppv.isf(node))) for node in NODES)
    return max(np.max(np.abs(double.isf(node) - model.ppv.isf(node))) for node in NODES) / peak


def plot(path, models, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    model = models[16]
    for node in NODES:
        top.plot(model.ppv.phase, model.ppv.isf(node) / 1e3, label=node)
        mine = np.array([name == node for name in model.kicks.nodes])
        top.plot(model.kicks.phases[mine], model.kicks.sensitivity[mine] / 1e3, ".", color=top.lines[-1].get_color())
    top.axhline(0, color="0.6", lw=0.5)
    top.set_ylabel("PPV (ps/fC, + delays)")
    top.legend(fontsize=7)
    for n, one in sorted(models.items()):
        bottom.plot(one.curve.phase, one.curve.correction * 1e12, label=f"N = {n}")
        bottom.axvline(one.lock_phase, color=bottom.lines[-1].get_color(), ls=":", lw=0.8)
    bottom.axhline(0, color="0.6", lw=0.5)
    bottom.set_xlabel("ring phase at the pulse start (periods from the rise of P1 - P3)")
    bottom.set_ylabel("correction a pulse (ps)")
    bottom.legend(fontsize=7)
    top.set_title(f"PPV at N = 16 and Gen-Adler correction (schematic)\n{command}", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PPV, injected pulse and Gen-Adler lock range at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kicks", type=int, default=GENADLER_KICKS)
    parser.add_argument("--linearity", action="store_true", help="repeat the N = 16 kicks at twice the charge")
    parser.add_argument("--transient", action="store_true", help="run the inject bench's lock runs at N = 16 and 18")
    parser.add_argument("--sweep", action="store_true", help="model and transient correction of each pulse of a drift sweep at N = 16")
    parser.add_argument("--plot", type=str, default=None)
    args = parser.parse_args(argv)

    run = setup("ppv", args.corner)
    ports = injected.prepare(run)
    start = cpu_seconds()
    settings = injected.search(run, ports, list(RATIOS))[0]
    print(f"cpu_seconds_search = {cpu_seconds() - start:.4g}")
    transient = None
    if args.transient:
        transient = {}
        for n in RATIOS:
            start = cpu_seconds()
            ranges = injected.lock_run(run, ports, settings[n])[1]
            transient[n] = min(ranges)
            print(f"lock_range_{n}_fast_pct = {ranges[0]:.4g}")
            print(f"lock_range_{n}_slow_pct = {ranges[1]:.4g}")
            print(f"lock_range_{n}_pct = {transient[n]:.4g}")
            print(f"cpu_seconds_lock_n{n} = {cpu_seconds() - start:.4g}")

    print("PPV and injected pulse from transients of the schematic, lock_range_model figures from the Gen-Adler model")
    models = {}
    figures = model_lock_range_figures(run, settings, transient, ports, args.kicks, models)
    for n in RATIOS:
        print(f"band_n{n} = {settings[n].band}")
        print(f"code_n{n} = {settings[n].code}")
        for name, value in node_figures(models[n]).items():
            print(f"{name} = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
        command = f"python -m msc.ppv {' '.join(sys.argv[1:] if argv is None else argv)}, {when}"
        plot(Path(args.plot), models, command)
    if args.linearity:
        costs = {}
        print(f"ppv_double_charge_change = {linearity(run, models[16], ports, costs, args.kicks):.4g}")
        for name, seconds in costs.items():
            print(f"cpu_seconds_{name} = {seconds:.4g}")
    if args.sweep:
        costs = {}
        rows = pulse_sweep(run, settings[16], models[16].ppv, ports, costs)
        header = "phase_ui drift_ps transient_ps model_ps p1_fc p2_fc p3_fc"
        lines = [header] + [" ".join(f"{value:.5g}" for value in row * [1, 1e12, 1e12, 1e12, 1e15, 1e15, 1e15]) for row in rows]
        (run.folder / "sweep_n16.txt").write_text("\n".join(lines) + "\n")
        ratio = float(np.sum(rows[:, 3] * rows[:, 2]) / np.sum(rows[:, 2] ** 2))
        print(f"sweep_n16_model_over_transient = {ratio:.4g}")
        print(f"sweep_n16_largest_difference_ps = {np.max(np.abs(rows[:, 3] - rows[:, 2])) * 1e12:.4g}")
        for name, seconds in costs.items():
            print(f"cpu_seconds_{name} = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
