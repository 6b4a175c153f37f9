"""Shared parts of the command benches: run folders, the top-level instance and one ngspice run."""

import dataclasses
import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from msc import corner as corners
from msc import measure, raw

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["msc_refbuf", "msc_pulsegen", "msc_inject", "msc_ring", "msc_fdac",
         "msc_chargepump", "msc_latch", "msc_tspc", "msc_outbuf", "msc_bias"]
F_REF = 400e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
DAC_BITS = 9
DAC_TOP = 2 ** DAC_BITS - 1
OS_MID = 16
SKEW_BITS = 8
SKEW_MID = 2 ** (SKEW_BITS - 1)
STEP = 2e-12
# Breakpoints closer than 0.1 ps are merged, because the co-simulation's bridges and the PWL controls
# can land within femtoseconds of each other, which stopped a loop run at ff_cold on too small a step.
OPTIONS = ".options method=trap minbreak=1e-13 rshunt=1e12"
FIRST_EDGE = 1.0e-9
# Every deck runs a quarter step past the stop it needs. With the stop a whole number of largest steps,
# the summed time can end 1e-22 s short of it, and ngspice then stops on too small a last step
# ("Timestep too small; time = <the stop>, timestep = 2.5e-24"), as a search deck of the loop bench at tt
# did once the logic's outputs reached their pins through a resistor.
END_MARGIN = STEP / 4


class BenchError(RuntimeError):
    """A simulation failed or gave nothing to measure."""


@dataclasses.dataclass
class Setup:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def setup(bench, corner_name=None):
    """The signoff-given header, netlist and folder, or our own for a run outside signoff."""
    if "SIGNOFF_HEADER" in os.environ:
        return Setup(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    corner_name = corner_name or "tt"
    folder = ROOT / "build" / "run" / f"{bench}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner_name))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / "cells.spice").write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS))
    return Setup(corner_name, folder / "header.sp", folder / "cells.spice", folder, float(corners.corners()[corner_name]["vdd"]))


# decks

TOP = ("xmsc REF_IN CLK_REF LCLK CLK_ADC CLK_DIV EARLY LATE BAND0 BAND1 BAND2 BAND3 "
       + " ".join(f"D{bit}" for bit in range(DAC_BITS))
       + " OS0 OS1 OS2 OS3 OS4 " + " ".join(f"SKEW{bit}" for bit in range(SKEW_BITS))
       + " INJ_EN CP_EN EN RST VDD 0 msc_top")


def levels(prefix, value, bits):
    return [f"v{prefix.lower()}{bit} {prefix}{bit} 0 {{{'vdd' if value >> bit & 1 else 0}}}" for bit in range(bits)]


def reference(edges, vdd_name="vdd"):
    """REF_IN through 100 ohm with 50 ps edges, rising at each given time, high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 25e-12:.6e} 0", f"{edge + 25e-12:.6e} {{{vdd_name}}}",
                   f"{edge + T_REF / 2 - 25e-12:.6e} {{{vdd_name}}}", f"{edge + T_REF / 2 + 25e-12:.6e} 0"]
    return ["vref REF_SOURCE 0 pwl(" + " ".join(points) + ")", "rref REF_SOURCE REF_IN 100",
            "Cw_ref_in REF_IN 0 {5f*cap_scale*wire_scale}"]


def common(band, injection, pump, skew=SKEW_MID, offset=OS_MID):
    """Supply, loads and the static codes that the register block will hold."""
    lines = ["vsupply VDD 0 {vdd}", TOP,
             "Cadc CLK_ADC 0 {20f*cap_scale}", "Cw_clk_adc CLK_ADC 0 {5f*cap_scale*wire_scale}",
             "Nload_div_p DIV_LOAD CLK_DIV VDD VDD pmos_lvt l=20n nfin=2", "Nload_div_n DIV_LOAD CLK_DIV 0 0 nmos_lvt l=20n nfin=2",
             "Cw_div_load DIV_LOAD 0 {0.15f*cap_scale*wire_scale}",
             "vrst RST 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
             "ven EN 0 {vdd}",
             f"vinj INJ_EN 0 {{{'vdd' if injection else 0}}}", f"vcp CP_EN 0 {{{'vdd' if pump else 0}}}"]
    lines += levels("BAND", band, 4) + levels("OS", offset, 5) + levels("SKEW", skew, SKEW_BITS)
    # start the ring away from its metastable point, and VTOP near its running level, without which
    # the operating point failed at ff_cold for some band and DAC codes
    lines += [".ic v(xmsc.P1)=0 v(xmsc.P2)={vdd/2} v(xmsc.P3)={vdd/2} v(xmsc.VTOP)={0.6*vdd}"]
    return lines


class StartError(BenchError):
    """A deck's operating point failed, before any time was simulated."""


LATCH_NODES = ("xlatch.", "(early)", "(late)")


def other_starts(body):
    """The deck body from other starts, for a deck whose operating point failed.

    In order: every start reduced to P1 low alone, then the start without the latch's state, without
    VTOP, without both, and last no start at all. At ss, 0.665 V, -40 C about one ring deck in five
    failed its operating point, and which one changed with any detail of the start. At ff_cold band 6 at
    DAC 511 failed from every start that held the latch's state and passed without it or without VTOP,
    and a SKEW sweep deck of the inject bench failed as written and passed from P1 alone or from no
    start. Every bench lets the ring run, and the pulses realign it, for at least 0.5 ns before it
    measures, so the start does not reach a figure.
    """
    def kept(keep):
        def line_of(line):
            if not line.startswith(".ic "):
                return line
            terms = [term for term in line.split()[1:] if keep(term.lower())]
            return ".ic " + " ".join(terms) if terms else ""
        return [line_of(line) for line in body]

    def latch(term):
        return any(node in term for node in LATCH_NODES)

    def vtop(term):
        return ".vtop)" in term

    if not any(line.startswith(".ic ") for line in body):
        return []
    variants = [kept(lambda term: term.endswith(".p1)=0")),
                kept(lambda term: not latch(term)),
                kept(lambda term: not vtop(term)),
                kept(lambda term: not latch(term) and not vtop(term)),
                [line for line in body if not line.startswith(".ic ")]]
    distinct = []
    for variant in variants:
        if variant != body and variant not in distinct:
            distinct.append(variant)
    return distinct


# CPU of the ngspice runs, per calling thread, so that a part of a bench run on a pool's thread can
# count its own runs while others run beside it
_spent = threading.local()


def cpu_spent():
    """CPU seconds of every ngspice run that the calling thread has made so far."""
    return getattr(_spent, "seconds", 0.0)


def batch(deck, log):
    """ngspice in batch mode on one deck in its folder, output to log; gives the exit code."""
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    process.returncode = os.waitstatus_to_exitcode(status)
    _spent.seconds = cpu_spent() + usage.ru_utime + usage.ru_stime
    return process.returncode


def simulate(run, name, body, stop, probes):
    """Write and run one deck; return its waveforms, having checked that it ran to its end.

    A deck whose operating point fails is run again from each of its other starts once, under names
    ending in _start1, _start2 and so on.
    """
    try:
        return simulate_once(run, name, body, stop, probes)
    except StartError as error:
        failure = error
    for attempt, variant in enumerate(other_starts(body), start=1):
        try:
            return simulate_once(run, f"{name}_start{attempt}", variant, stop, probes)
        except StartError as error:
            failure = error
    raise failure


def simulate_once(run, name, body, stop, probes):
    """One run of one deck, as written."""
    deck = run.folder / f"{name}.sp"
    control = [".control", "set filetype=binary", "run", f"write {name}.raw " + " ".join(probes), "quit", ".endc"]
    deck.write_text("\n".join([f"* managed-sampling-clock {name} at {run.corner}", f".include {run.header}",
                               f".include {run.netlist}", f".include {ROOT / 'spice' / 'msc_top.sp'}",
                               # Nodes behind open bank switches float but for leakage, and at ff_cold that left
                               # the operating point singular. rshunt gives every node 1 Tohm to ground.
                               OPTIONS, *body, f".tran {STEP:.3e} {stop + END_MARGIN:.6e} 0 {STEP:.3e}",
                               *control, ".end", ""]))
    log = run.folder / f"{name}.log"
    wave_file = run.folder / f"{name}.raw"
    wave_file.unlink(missing_ok=True)
    return checked(deck, log, wave_file, batch(deck, log), stop)


def checked(deck, log, wave_file, code, stop):
    """Waveforms of a run, having checked that it ran to its end."""
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited {code} on {deck}")
    for line in text.splitlines():
        if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "simulation(s) aborted" in line:
            # A start that gave a bad operating point fails at the first time point, so it counts as one.
            at_start = "op failed" in line or "operating point could not" in line or "initial timepoint" in line
            failed = StartError if at_start else BenchError
            raise failed(f"ngspice reported '{line.strip()[:120]}' on {deck}")
    try:
        waves = raw.read(wave_file)
    except raw.RawError as error:
        raise BenchError(f"{deck}: {error}") from None
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck} stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves




# starts from the operating point

def ngspice(run, name, lines, control):
    """Write one deck of the given lines and control lines, run it, and give its log."""
    deck = run.folder / f"{name}.sp"
    deck.write_text("\n".join([f"* managed-sampling-clock {name} at {run.corner}", f".include {run.header}",
                               f".include {run.netlist}", f".include {ROOT / 'spice' / 'msc_top.sp'}", OPTIONS,
                               *lines, ".control", *control, "quit", ".endc", ".end", ""]))
    log = run.folder / f"{name}.log"
    code = batch(deck, log)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited {code} on {deck}")
    return text


def printed_voltages(text, nodes):
    """Voltages that an ngspice print gave for the nodes, from its log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*v\((\S+?)\)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"ngspice printed '{line.strip()[:80]}', not a voltage") from None
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise BenchError(f"the operating point gave no voltage for {', '.join(missing)}")
    values = {node: found[node.lower()] for node in nodes}
    unusable = [node for node, value in values.items() if not math.isfinite(value)]
    if unusable:
        raise BenchError(f"the operating point gave no finite voltage for {', '.join(unusable)}")
    return values


def operating_point(run, name, body, nodes, held=None):
    """Voltages of the nodes at the operating point of a deck body, with the held nodes pinned by sources.

    The body's .ic lines become .nodeset lines, which guide the solver and hold nothing. held maps a
    node to its voltage.
    """
    lines = [".nodeset " + line[4:] if line.startswith(".ic ") else line for line in body]
    lines += [f"vpin_{k} {node} 0 {value:.6f}" for k, (node, value) in enumerate((held or {}).items())]
    text = ngspice(run, name, lines, ["op", "print " + " ".join(f"v({node})" for node in nodes)])
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(("error", "fatal")) or "could not" in lower or "no convergence" in lower:
            raise StartError(f"ngspice reported '{line.strip()[:120]}' on {run.folder / name}.sp")
    return printed_voltages(text, nodes)


def initial_conditions(values):
    """An .ic line that starts each node (node: volts) at its value."""
    if not values:
        raise BenchError("no node to start")
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())


def cycle_mean(time, value, edges, window):
    """Mean of a waveform over the whole cycles inside window, from the first edge in it to the last."""
    try:
        time, value, edges = (np.asarray(values, dtype=float) for values in (time, value, edges))
    except (TypeError, ValueError) as error:
        raise BenchError(f"no mean over whole cycles: {error}") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or edges.ndim != 1:
        raise BenchError(f"no mean over whole cycles of {value.size} values at {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.diff(time) > 0)):
        raise BenchError("no mean over whole cycles of a waveform with gaps or a time that does not rise")
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 2 or np.any(np.diff(inside) <= 0):
        raise BenchError(f"{inside.size} cycle edges between {window[0]:.4g} and {window[1]:.4g} s, need two in order")
    if inside[0] < time[0] or inside[-1] > time[-1]:
        raise BenchError("cycle edges outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return float((np.interp(inside[-1], time, area) - np.interp(inside[0], time, area)) / (inside[-1] - inside[0]))


def running_mean(run, name, body, rail, window, probes=(), cycle=None):
    """Mean of rail over window (start, stop) in a short run of the body, and the run's waveforms.

    cycle names two nodes whose difference falls through zero once a cycle. The mean is then taken over
    the whole cycles inside the window, because VTOP ripples by about 60 mV at the ring's frequency and a
    part cycle in a window of a few cycles moved its mean by several mV.
    """
    start, stop = window
    pair = [f"v({node})" for node in cycle or ()]
    waves = simulate(run, name, body, stop, [f"v({rail})", *pair, *probes])
    time, level = waves["time"], waves[f"v({rail.lower()})"]
    if cycle:
        difference = waves[pair[0].lower()] - waves[pair[1].lower()]
        return cycle_mean(time, level, measure.crossings(time, difference, 0.0, "fall"), window), waves
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{name}: the short run holds no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(level[inside], time[inside]) / (time[inside][-1] - time[inside][0])), waves


def running_start(run, name, body, nodes, rail, window, probes=(), cycle=None):
    """An .ic line for slow nodes at the deck's running state rather than at its operating point.

    A plain operating point puts a ring at its metastable point, where VTOP sat at 0.572 V against
    0.418 V running (inject deck, tt, N = 16), and the pulse generator's fg 88 mV off. So a short run of
    the same body gives the mean of rail over window (start, stop), over whole cycles with cycle as in
    running_mean, and an operating point with rail held there gives the nodes. probes are more waveforms
    for the caller; gives the line and the short run.
    """
    mean, waves = running_mean(run, f"{name}_short", body, rail, window, probes, cycle)
    values = operating_point(run, f"{name}_op", body, nodes, held={rail: mean})
    return initial_conditions(values), waves
