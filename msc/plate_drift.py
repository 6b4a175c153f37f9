"""Free-running ring period against time after a band change, with each open bank plate shorted to its node as
in the product, floating as before, and with the plate holds that were tried and not kept, each from the
deck's own start and from the settled start."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from msc import measure
from msc.blocks import LATCH_START
from msc.injected import START_WINDOW, switched_levels
from msc.model_bench import RING_PAIRS, window_means, window_periods
from msc.sim import (DAC_BITS, ROOT, BenchError, common, initial_conditions, levels, reference, running_mean, setup,
                     simulate)

CODE = 256
SWITCH = 2.0e-9
WINDOW = 1.0e-9
WINDOWS = 20
# window centres fall on whole nanoseconds after the switch, the last at 20 ns
STOP = SWITCH + (WINDOWS + 0.5) * WINDOW
SHARE = 5e-4
REPORT_AFTER = (1e-9, 2e-9, 5e-9, 10e-9)
STEPS = {"down": (15, 0), "up": (0, 15)}
# the plate of the largest ring bit, the ring's bias and the pulse generator's filter
SLOW_NODES = ("xmsc.xring.bank1_3", "xmsc.vbp", "xmsc.xpulsegen.fg")
VTOP = "xmsc.VTOP"
CYCLE = ("xmsc.P1", "xmsc.P3")
WORKERS = 2

# version: netlist, settled start
VERSIONS = {"floating_deck": ("floating", False), "floating_settled": ("floating", True),
            "held_deck": ("held", False), "held_settled": ("held", True),
            "shorted_deck": ("shorted", False), "shorted_settled": ("shorted", True)}
LABELS = {"floating_deck": "floating, deck start", "floating_settled": "floating, settled start",
          "held_deck": "holds, deck start", "held_settled": "holds, settled start",
          "shorted_deck": "shorted, deck start", "shorted_settled": "shorted, settled start"}


# plate holds

STAGES = (1, 2, 3)
BITS = (0, 1, 2, 3)
SWITCH_LINE = re.compile(r"Nsw([1-3])_([0-3])\s+bank\1_\2\s+BAND\2\s+VSS\s+VSS\s+nmos_lvt\s", re.IGNORECASE)
HOLD_LINE = re.compile(r"Nhold\w*\s", re.IGNORECASE)
SHORT_LINE = re.compile(r"Nsh([1-3])_([0-3])\s+P\1\s+BAND\2\s+bank\1_\2\s+VDD\s+pmos_lvt\s", re.IGNORECASE)


def shorts_removed(text):
    """The netlist text without the twelve PMOS that short each open ring bank plate to its node, so that
    the plates float. A netlist without exactly those twelve fails."""
    found, lines = [], []
    for line in text.splitlines(keepends=True):
        match = SHORT_LINE.match(line)
        if match:
            found.append((int(match.group(1)), int(match.group(2))))
        elif line.lower().startswith("nsh"):
            raise BenchError(f"a plate short not on its own stage and bit: {line.strip()}")
        else:
            lines.append(line)
    expected = [(stage, bit) for stage in STAGES for bit in BITS]
    if sorted(found) != expected:
        raise BenchError(f"{len(found)} ring bank plate shorts where {len(expected)} were expected, one per stage and bit")
    return "".join(lines)


def hold_line(stage, bit):
    return f"Nhold{stage}_{bit} bank{stage}_{bit} BAND{bit} VDD VDD pmos_lvt l=100n nfin={2 ** bit}\n"


def holds_added(text):
    """The netlist text with a PMOS hold on the bottom plate of every ring bank bit, each placed right
    after its switch line. The product has none, so a netlist that already holds one fails, as does one
    without exactly the twelve ring switches."""
    if any(HOLD_LINE.match(line) for line in text.splitlines()):
        raise BenchError("the netlist already has a bank plate hold")
    found, lines = [], []
    for line in text.splitlines(keepends=True):
        lines.append(line)
        match = SWITCH_LINE.match(line)
        if match:
            stage, bit = int(match.group(1)), int(match.group(2))
            found.append((stage, bit))
            lines.append(("" if line.endswith("\n") else "\n") + hold_line(stage, bit))
    expected = [(stage, bit) for stage in STAGES for bit in BITS]
    if len(found) != len(expected) or sorted(found) != expected:
        raise BenchError(f"{len(found)} ring bank switch lines where {len(expected)} were expected, one per stage and bit")
    return "".join(lines)


def copied_netlists(run):
    """The product run, and runs on copies in the run folder: the plates floating, and floating with the
    holds added."""
    floating = shorts_removed(run.netlist.read_text())
    copies = {"floating": floating, "held": holds_added(floating)}
    found = {"shorted": run}
    for name, text in copies.items():
        path = run.folder / f"cells_{name}.spice"
        path.write_text(text)
        found[name] = dataclasses.replace(run, netlist=path)
    return found


# windows and settling

def drift_windows(switch=SWITCH, count=WINDOWS, width=WINDOW):
    """Window centres after the switch and the windows (start, stop) in deck time."""
    after = width * np.arange(1, count + 1)
    return after, [(switch + centre - width / 2, switch + centre + width / 2) for centre in after]


def deviations(periods):
    """Share by which each window's period differs from the last window's."""
    try:
        periods = np.asarray(periods, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"periods are not numeric: {error}") from None
    if periods.ndim != 1 or periods.size < 3:
        raise BenchError(f"need at least three window periods, have shape {periods.shape}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BenchError("a window period is missing or not positive")
    return periods / periods[-1] - 1


def settle_time(after, deviation, share=SHARE):
    """Time after which the deviation stays within share, interpolated between window centres.

    A deviation within share from the first window gives that window's time. One that leaves share
    in the window before the last has not settled in the run, which gives infinity.
    """
    try:
        after, deviation = (np.asarray(values, dtype=float) for values in (after, deviation))
    except (TypeError, ValueError) as error:
        raise BenchError(f"no settling time: {error}") from None
    if after.ndim != 1 or after.shape != deviation.shape or after.size < 3:
        raise BenchError(f"no settling time from {deviation.size} deviations at {after.size} times")
    if not (np.all(np.isfinite(after)) and np.all(np.isfinite(deviation)) and np.all(np.diff(after) > 0)):
        raise BenchError("no settling time from a series with gaps or times that do not rise")
    if not share > 0:
        raise BenchError(f"a settling share of {share}")
    size = np.abs(deviation)
    outside = np.nonzero(size > share)[0]
    if not outside.size:
        return float(after[0])
    last = outside[-1]
    if last >= after.size - 2:
        return math.inf
    fraction = (size[last] - share) / (size[last] - size[last + 1])
    return float(after[last] + fraction * (after[last + 1] - after[last]))


def drift_figures(time, pairs, switch=SWITCH):
    """Window periods after the switch, their deviations from the last and the settling time."""
    after, windows = drift_windows(switch)
    time = np.asarray(time, dtype=float)
    if any(np.shape(wave) != time.shape for pair in pairs for wave in pair):
        raise BenchError(f"stage waveforms and {time.size} time points of other lengths")
    try:
        periods = window_periods(time, pairs, windows)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    deviation = deviations(periods)
    return {"after": after, "periods": periods, "deviation": deviation, "settle": settle_time(after, deviation)}


# decks

def vtop_started(lines, level):
    """The deck's lines with VTOP started at level, its term dropped from the deck's own .ic lines."""
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise BenchError(f"VTOP start of {level!r}") from None
    if not 0 < level < 2:
        raise BenchError(f"VTOP start of {level} V")
    term = f"v({VTOP.lower()})="
    started = []
    for line in lines:
        if line.lower().startswith(".ic "):
            kept = [word for word in line.split()[1:] if not word.lower().startswith(term)]
            if not kept:
                continue
            line = ".ic " + " ".join(kept)
        started.append(line)
    return [*started, initial_conditions({VTOP: level})]


def fallbacks(run, name):
    return sorted(path.stem for path in run.folder.glob(f"{name}_start[0-9]*.sp"))


def drift_deck(run, name, first, then, settled=False):
    """Figures of one deck that steps the band from first to then at SWITCH.

    With settled, a short run of the same body, which ends long before the step, gives VTOP's mean over
    whole ring cycles, and the deck starts VTOP there. Its operating point, with VTOP held, then puts VBP
    and fg near their running values, as in the product's decks.
    """
    body = [line for line in common(first, injection=False, pump=False) if not line.startswith("vband")]
    for bit in range(4):
        body += switched_levels(f"band{bit}", [first >> bit & 1, then >> bit & 1], [0.0, SWITCH])
    body += [LATCH_START, *levels("D", CODE, DAC_BITS), *reference([])]
    level = None
    if settled:
        level, _ = running_mean(run, f"{name}_start", body, VTOP, START_WINDOW, cycle=CYCLE)
        body = vtop_started(body, level)
    probes = ["v(xmsc.P1)", "v(xmsc.P2)", "v(xmsc.P3)", *(f"v({node})" for node in SLOW_NODES)]

    # a failed operating point reruns the deck from other starts, which drop the settled VTOP
    for stale in fallbacks(run, name):
        (run.folder / f"{stale}.sp").unlink()
    waves = simulate(run, name, body, STOP, probes)
    ran = fallbacks(run, name)
    try:
        figures = drift_figures(waves["time"], [(waves[f"v({one})"], waves[f"v({two})"]) for one, two in RING_PAIRS])
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    # the last nanosecond before the switch, then the windows reported
    windows = [(SWITCH - WINDOW, SWITCH)] + [(SWITCH + moment - WINDOW / 2, SWITCH + moment + WINDOW / 2) for moment in REPORT_AFTER]
    figures["slow"] = {node: window_means(waves["time"], waves[f"v({node})"], windows).tolist() for node in SLOW_NODES}
    figures["vtop_start"] = level
    figures["fallback"] = ran[-1] if ran else None
    return figures


def against_steady(periods, steady):
    """Deviation of the period from its last window with the drift of a deck held at the final band
    taken out, window by window."""
    periods, steady = (np.asarray(values, dtype=float) for values in (periods, steady))
    if periods.shape != steady.shape:
        raise BenchError(f"{periods.size} window periods against {steady.size} of the steady deck")
    deviations(steady)
    return deviations(periods / steady)


def at(after, values, moment):
    index = int(np.argmin(np.abs(np.asarray(after) - moment)))
    if abs(after[index] - moment) > 1e-12:
        raise BenchError(f"no window centred {moment * 1e9:g} ns after the switch")
    return values[index]


def settled_text(settle):
    return "not in the run" if math.isinf(settle) else f"from {settle * 1e9:.2f} ns"


def report(corner, version, first, then, figures):
    periods = figures["periods"]
    parts = [f"{corner} {version:23} band {first:2} to {then:2}: final {periods[-1] * 1e12:.3f} ps"]
    for moment in REPORT_AFTER:
        picoseconds = at(figures["after"], periods - periods[-1], moment)
        parts.append(f"{moment * 1e9:g} ns {picoseconds * 1e12:+.3f} ps ({at(figures['after'], figures['deviation'], moment) * 100:+.3f}%)")
    parts.append(f"within 0.05% {settled_text(figures['settle'])}")
    print(", ".join(parts))
    if figures.get("vtop_start") is not None:
        print(f"    VTOP started at {figures['vtop_start']:.4f} V")
    if figures.get("fallback"):
        print(f"    operating point failed as written, ran as {figures['fallback']}")
    if "against" in figures:
        print("    against the steady deck: " + ", ".join(f"{moment * 1e9:g} ns {at(figures['after'], figures['against'], moment) * 100:+.3f}%"
                                                   for moment in REPORT_AFTER)
              + f", within 0.05% {settled_text(figures['settle_against'])}")
    for node, values in figures["slow"].items():
        print(f"    mean v({node}) before, " + ", ".join(f"{moment * 1e9:g}" for moment in REPORT_AFTER)
              + " ns after: " + " ".join(f"{value:.4f}" for value in values) + " V")


def jobs(versions=tuple(VERSIONS)):
    """Every deck of a corner as (name, step or band): each version through both steps, then each
    version held at band 0 and at band 15."""
    unknown = set(versions) - set(VERSIONS)
    if unknown or not versions:
        raise BenchError(f"no version named {sorted(unknown)[0] if unknown else 'at all'}")
    return ([(version, step) for version in versions for step in STEPS]
            + [(f"steady_{version}", band) for version in versions for band in sorted({then for _, then in STEPS.values()})])


def plate_drift(run, versions=tuple(VERSIONS)):
    netlists = copied_netlists(run)
    print(f"product netlist with shorted plates, floating plates in {netlists['floating'].netlist}, "
          f"holds added in {netlists['held'].netlist}")

    # The deck's own start leaves VBP and fg settling for several ns whatever the band, so every version
    # is also run held at the final band from its own netlist and start, which gives that drift alone.
    def one(job):
        name, step = job
        if name in VERSIONS:
            netlist, settled = VERSIONS[name]
            return drift_deck(netlists[netlist], f"drift_{name}_{step}", *STEPS[step], settled=settled)
        netlist, settled = VERSIONS[name.removeprefix("steady_")]
        return drift_deck(netlists[netlist], f"drift_{name}_b{step}", step, step, settled=settled)

    listed = jobs(versions)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(listed, pool.map(one, listed)))
    for (name, step), figures in found.items():
        if name in VERSIONS:
            steady = found[f"steady_{name}", STEPS[step][1]]["periods"]
            figures["against"] = against_steady(figures["periods"], steady)
            figures["settle_against"] = settle_time(figures["after"], figures["against"])
        report(run.corner, name, *(STEPS[step] if name in VERSIONS else (step, step)), figures)
    summary = {f"{name}_{step}": {"after": figures["after"].tolist(), "periods": figures["periods"].tolist(),
                                  "settle": figures["settle"], "settle_against": figures.get("settle_against"),
                                  "slow": figures["slow"], "vtop_start": figures["vtop_start"],
                                  "fallback": figures["fallback"]}
               for (name, step), figures in found.items()}
    (run.folder / "drift.json").write_text(json.dumps(summary, indent=1))
    return found


def plot(path):
    """Period against time of every corner run so far, from each run folder's drift.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = {folder.name.removeprefix("plate_drift_"): json.loads((folder / "drift.json").read_text())
             for folder in (ROOT / "build" / "run").glob("plate_drift_*") if (folder / "drift.json").exists()}
    order = ["tt", "ss_hot", "ff_cold"]
    summaries = {corner: found[corner] for corner in sorted(found, key=lambda name: order.index(name) if name in order else len(order))}
    if not summaries:
        raise BenchError("no plate drift run to plot")
    styles = {"floating_deck": "C1--", "floating_settled": "C2-", "held_deck": "C0--", "held_settled": "C0-",
              "shorted_deck": "C3--", "shorted_settled": "C3-"}
    figure, axes = plt.subplots(len(STEPS), len(summaries), figsize=(3.4 * len(summaries), 5.4), squeeze=False)
    for column, (corner, summary) in enumerate(summaries.items()):
        for row, (step, (first, then)) in enumerate(STEPS.items()):
            axis = axes[row, column]
            curves = [(f"{version}_{step}", style, LABELS[version]) for version, style in styles.items()]
            curves += [(f"steady_{version}_{then}", style[:2] + ":", LABELS[version] + ", final band")
                       for version, style in styles.items() if version.startswith(("floating", "shorted"))]
            for key, style, label in curves:
                record = summary.get(key)
                if record:
                    periods = np.array(record["periods"])
                    axis.plot(np.array(record["after"]) * 1e9, 100 * (periods / periods[-1] - 1), style, label=label,
                              linewidth=1.6 if key.startswith(("floating", "shorted")) else 1.0)
            axis.axhspan(-100 * SHARE, 100 * SHARE, color="0.9")
            # The held plates' first windows after bits open (down to -2.5%) run off this scale, so
            # that the floating plates stay readable.
            if then < first:
                axis.set_ylim(-0.7, 0.25)
            axis.set_title(f"{corner}, band {first} to {then}", fontsize=9)
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
            if row == len(STEPS) - 1:
                axis.set_xlabel("time after the switch (ns)", fontsize=8)
            if column == 0:
                axis.set_ylabel("period against 20 ns (%)", fontsize=8)
    axes[0, 0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring period after a band change, bank plates shorted, floating and held, "
                                                 "each from the deck's own start and from the settled start")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--versions", default=",".join(VERSIONS), help="comma-separated, of " + ", ".join(VERSIONS))
    args = parser.parse_args(argv)
    run = setup("plate_drift", args.corner)
    try:
        plate_drift(run, tuple(args.versions.split(",")))
        if args.plot:
            plot(args.plot)
    except BenchError as error:
        print(f"plate drift failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
