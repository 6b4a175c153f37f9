"""Flow bench: msc_logic through the kit's stock OpenROAD flow, timed at the slow and fast libraries."""

import os
import re
import resource
import subprocess

from msc.sim import ROOT, BenchError

RUN_SCRIPT = ROOT / "flow" / "run.sh"
TIMED = ("slow", "fast")
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
POWER_UNITS = {"Watts": 1e3, "W": 1e3, "mW": 1.0, "uW": 1e-3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# report parsing

def route_violations(route_log, drc_report):
    """Violations left after detailed routing.

    The router's last count in its log, or the entries of its DRC report where they are more, plus the
    antenna checker's net violations that follow in the same log.
    """
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise BenchError("the detailed router's log has no violation count")
    antennas = re.findall(r"Found (\d+) net violations", route_log)
    if not antennas:
        raise BenchError("the detailed router's log has no antenna check")
    if drc_report is None:
        raise BenchError("the detailed router wrote no DRC report")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(int(counts[-1]), listed) + int(antennas[-1])


def time_scale(text):
    """Nanoseconds per unit of time in an OpenSTA report, from report_units."""
    found = re.findall(r"^\s*time\s+1(fs|ps|ns)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"report_units gave {len(found)} time units, expected one")
    return TIME_UNITS[found[0]]


def worst_slack_ns(text, check):
    """Worst slack of one check (max for setup, min for hold) in ns."""
    found = re.findall(rf"^worst slack {check} ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the timing report gave {len(found)} worst {check} slacks, expected one")
    return float(found[0]) * time_scale(text)


def derate_pct(sdc):
    """The design-wide derate as the timer writes it back, in %, the least over early, late, cells and nets.

    Derates on single instances and those limited to one transition or to clock or data paths do not count.
    A derate that is missing for either edge or either kind of delay counts as none, so the figure is 0.
    """
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "[" in line:
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"unreadable derate line: {line.strip()}") from None
        options = set(words[1:-1])
        if options & {"-rise", "-fall", "-data", "-clock"}:
            continue
        if "-cell_check" in options and not options & {"-cell_delay", "-net_delay"}:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        for edge in ("early", "late"):
            if f"-{edge}" in options:
                for kind in kinds:
                    factors[edge, kind] = value
    margins = [1 - factors.get(("early", kind), 1) for kind in ("cell", "net")]
    margins += [factors.get(("late", kind), 1) - 1 for kind in ("cell", "net")]
    return round(100 * min(margins), 9)


def total_power_mw(text):
    """Total power from report_power, in mW."""
    units = re.findall(r"^\s+Power\s+Power\s+Power\s+Power \((Watts|W|mW|uW)\)\s*$", text, re.M)
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%\s*$", text, re.M)
    if len(units) != 1 or len(found) != 1:
        raise BenchError(f"the power report gave {len(units)} unit lines and {len(found)} total lines, expected one each")
    return float(found[0]) * POWER_UNITS[units[0]]


def worst(slacks):
    """The worst slack over the libraries, with the library that set it."""
    if not slacks:
        raise BenchError("no library was timed")
    name = min(slacks, key=slacks.get)
    return slacks[name], name


def read(path):
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    return path.read_text(errors="replace")


def orfs_folder(where, kind):
    """ORFS's folder of one kind (logs, reports, results) for the design in a run folder."""
    return where / "orfs" / kind / "asap7" / "msc_logic" / "base"


def figures(where):
    """Every figure of a finished run folder."""
    reports = orfs_folder(where, "reports")
    logs = orfs_folder(where, "logs")
    drc = reports / "5_route_drc.rpt"
    found = {"route_violations": route_violations(read(logs / "5_2_route.log"),
                                                  drc.read_text() if drc.is_file() else None)}
    setup, hold, derates = {}, {}, []
    for library in TIMED:
        text = read(where / f"sta_{library}.log")
        setup[library] = worst_slack_ns(text, "max")
        hold[library] = worst_slack_ns(text, "min")
        derates.append(derate_pct(read(where / f"sta_{library}.sdc")))
    found["setup_slack_ns"], found["setup_library"] = worst(setup)
    found["hold_slack_ns"], found["hold_library"] = worst(hold)
    found["derate_pct"] = min(derates)
    found["power_mw"] = total_power_mw(read(where / "sta_typical.log"))
    found["slacks"] = {"setup": setup, "hold": hold}
    return found


def cell_summary(report):
    """Cells other than fill and tap cells, and the design area in um^2, from the flow's final report."""
    total = re.findall(r"^\s+Total\s+(\d+)\s+" + NUMBER + r"\s*$", report, re.M)
    physical = re.findall(r"^\s+(?:Fill|Tap) cell\s+(\d+)\s+" + NUMBER + r"\s*$", report, re.M)
    area = re.findall(r"^Design area (" + NUMBER + r") um\^2 (\d+)% utilization", report, re.M)
    if len(total) != 1 or len(area) != 1:
        raise BenchError("the final report has no single cell total and design area")
    return int(total[0]) - sum(map(int, physical)), float(area[0][0]), int(area[0][1])


# run

def flow_bench(run, plot=None):
    where = run.folder
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["bash", str(RUN_SCRIPT), str(where)], capture_output=True, text=True)
    (where / "run.log").write_text(done.stdout + done.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh exited {done.returncode}: {(done.stdout + done.stderr).strip()[-600:]}")

    found = figures(where)
    cells, area, utilisation = cell_summary(read(orfs_folder(where, "logs") / "6_report.log"))
    print("figures of the routed layout with the flow's extracted parasitics (OpenRCX)")
    for check in ("setup", "hold"):
        for library in TIMED:
            print(f"{check} worst slack at the {library} library: {found['slacks'][check][library]:.4f} ns")
    print(f"{cells} cells besides fill and taps, design area {area:g} um^2 at {utilisation}% utilisation")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4g}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4g}")
    print(f"derate_pct = {found['derate_pct']:.4g}")
    print(f"power_mw = {found['power_mw']:.4g}")
    print(f"cpu_seconds = {cpu:.4g}")
    if plot:
        plot_layout(where, plot)
    return 0


def plot_layout(where, path):
    gds = orfs_folder(where, "results") / "6_final.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "flow" / "plot_layout.py"), str(gds), str(path)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise BenchError(f"the layout plot failed: {(done.stdout + done.stderr).strip()[-400:]}")
