"""Specification rows with doubled wire loads against a reference run at the drawn loads."""

import argparse
import dataclasses
import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

from msc.caveats import CAVEATS, CaveatError, read_caveats

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "msc.toml"
BENCHES = ["ring", "buffer", "model", "inject", "loop"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# A row whose margin at wire_scale = 2 falls below this share of its margin at wire_scale = 1 is a finding.
SHARE = 0.25


class WireLoadError(RuntimeError):
    """A run or a limits file that cannot be read."""


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    wire_scale: float
    folder: Path
    figures: dict
    problem: str | None = None


@dataclasses.dataclass
class Figure:
    value: float | None
    margin: float | None
    reason: str | None = None


# limits

def _spec_rows(path, seen=()):
    path = Path(path)
    if path in seen:
        raise WireLoadError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireLoadError(f"cannot read {path}: {error}") from None
    corners, specs = [entry["name"] for entry in data.get("corner", [])], list(data.get("spec", []))
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more_corners, more_specs = _spec_rows(ROOT / name if not Path(name).is_absolute() else name, (*seen, path))
        corners += more_corners
        specs += more_specs
    return corners, specs


def rows(config=CONFIG):
    """The corners and every [[spec]] row with a limit, from the configuration and the files it includes."""
    corners, specs = _spec_rows(config)
    found = []
    for spec in specs:
        if "min" not in spec and "max" not in spec:
            continue
        bench, _, figure = spec["figure"].partition(".")
        found.append(Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("min"), spec.get("max"),
                         spec.get("corners", corners), spec.get("stretch", False)))
    return corners, found


# runs

def figures(text):
    """Every value printed under each name, in order. A figure line whose value is not a number fails."""
    found = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        value = value.strip()
        if not NUMBER.match(value) and value.lower() not in ("nan", "inf", "-inf"):
            raise WireLoadError(f"line {index} is garbled: {line.strip()!r}")
        found.setdefault(name, []).append(float(value))
    return found


def problem(bench, text, found):
    """Why a bench run gives no figures, or None."""
    for line in text.splitlines():
        if line.startswith(f"bench {bench} failed"):
            return line.strip()
    # Every bench prints its CPU time once its last simulation is done.
    if "cpu_seconds" not in found:
        return "the run did not finish"
    return None


def read_run(folder):
    """A bench run at one corner: signoff's folder holding header.spice and command.log."""
    folder = Path(folder)
    try:
        header = (folder / "header.spice").read_text()
    except OSError as error:
        raise WireLoadError(f"cannot read the header of {folder}: {error}") from None
    corner = header.split("\n", 1)[0].lstrip("*").split()[0]
    scale = re.search(r"^\.param wire_scale=(\S+)", header, re.MULTILINE)
    if not scale:
        raise WireLoadError(f"{folder}/header.spice sets no wire_scale")
    log = folder / "command.log"
    if not log.is_file():
        return Run(folder.parent.name, corner, float(scale.group(1)), folder, {}, "the run left no log")
    text = log.read_text(errors="replace")
    try:
        found = figures(text)
    except WireLoadError as error:
        raise WireLoadError(f"{log}: {error}") from None
    return Run(folder.parent.name, corner, float(scale.group(1)), folder, found, problem(folder.parent.name, text, found))


def read_runs(folder):
    """Every bench run in signoff's output folder, or in the output folders that a folder holds."""
    folder = Path(folder)
    runs = {}
    pattern = "spec/*/*/header.spice" if (folder / "spec").is_dir() else "*/spec/*/*/header.spice"
    for header in sorted(folder.glob(pattern)):
        run = read_run(header.parent)
        if run.bench not in BENCHES:
            continue
        key = (run.bench, run.corner)
        if key in runs:
            raise WireLoadError(f"two runs of {run.bench} at {run.corner}: {runs[key].folder} and {run.folder}")
        runs[key] = run
    return runs


# margins

def margin(row, value):
    """Distance of a value inside the row's limits, in the row's unit; negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def figure(row, run):
    """The row's figure in a run: the worst value printed under its name."""
    if run is None:
        return Figure(None, None, "not run")
    if run.problem:
        return Figure(None, None, run.problem)
    # Every loop figure but the lock flag is taken in lock, so an unlocked run gives only the flag.
    if run.bench == "loop" and row.figure != "locked":
        locked = run.figures.get("locked")
        if not locked:
            return Figure(None, None, "the loop printed no lock flag")
        if min(locked) != 1:
            return Figure(None, None, "the loop did not lock")
    values = run.figures.get(row.figure)
    if not values:
        return Figure(None, None, f"the bench printed no {row.figure}")
    for value in values:
        if not math.isfinite(value):
            return Figure(None, None, f"the bench printed {row.figure} = {value}")
    worst = min(values, key=lambda value: margin(row, value))
    return Figure(worst, margin(row, worst))


def judge(before, after):
    """Result of a row at one corner (met, finding or missing) and why."""
    if after.value is None:
        return "missing", f"{after.reason} at wire_scale = 2"
    if before.value is None:
        verdict = "met" if after.margin >= 0 else "finding"
        return verdict, f"{before.reason} at wire_scale = 1"
    if after.margin < 0:
        return "finding", "missed at wire_scale = 2" + (", as at wire_scale = 1" if before.margin < 0 else "")
    if before.margin > 0 and after.margin < SHARE * before.margin:
        return "finding", f"margin {after.margin / before.margin:.0%} of its margin at wire_scale = 1"
    return "met", ""


def lost(before, after):
    """A figure that a finished run at wire_scale = 2 no longer gives, which signoff would fail."""
    return before.value is not None and after.value is None and after.reason not in ("not run", "the run did not finish")


# document

def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    return f"at least {number(row.low)}" if row.low is not None else f"at most {number(row.high)}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def source(row):
    return "model" if row.bench == "model" else "schematic"


def results(row_list, corners, reference, study, caveats=None):
    """One entry a row and corner: row, corner, figure at each scale and the verdict.

    A row in caveats shows its caveat where it would be met."""
    caveats = caveats or {}
    entries = []
    for row in row_list:
        if row.bench not in BENCHES:
            continue
        for corner in corners:
            if corner not in row.corners:
                continue
            before = figure(row, reference.get((row.bench, corner)))
            after = figure(row, study.get((row.bench, corner)))
            verdict, reason = judge(before, after)
            if verdict == "met" and row.name in caveats:
                verdict = caveats[row.name]
            entries.append((row, corner, before, after, verdict, reason))
    return entries


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def document(entries, corners, command, reference_label, study_folder, study, notes=()):
    lines = [".. Generated by the command below; edit msc/wireload.py, not this file.",
             f"..   {command}", "", "Doubled wire loads", "==================", ""]
    lines += [
        "No analog block is drawn on ASAP7, so the schematics and benches carry a wire capacitor on the nets",
        "that a layout would route, scaled by the corner parameter wire_scale. Running every bench at every",
        "corner with wire_scale = 2 tells us which rows of the specification depend on the wire estimate, and",
        "by how much. A row is a finding when it misses its limit at wire_scale = 2, or when its margin",
        f"falls below {SHARE:.0%} of its margin at wire_scale = 1. The logic bench has no corners and no wires,",
        "since it runs the RTL in Icarus around the phase-domain model, so it is not part of the study,",
        "and neither are the flow rows.",
        "",
        "Figures are from the schematics in ngspice, except those of the model bench, which come from the",
        "phase-domain model with parameters that the bench measures on the schematics at the same corner",
        "and wire_scale. Limits are read from the limits files. The margin is the distance inside the limit",
        "in the row's unit, negative when the row is missed, and a stretch row is marked (stretch).",
        "",
        "Runs",
        "----",
        "",
        # a no-break space keeps the option and its value on one line
        *(line.replace("\xa0", " ") for line in textwrap.wrap(
            f"The figures at wire_scale = 1 are those of {reference_label}. Those at wire_scale = 2 come from one "
            f"``signoff sim`` run a bench and corner below ``{shown(study_folder)}``, each with "
            "``--at\xa0wire_scale=2``.", 104)),
        "",
    ]
    run_lines = []
    for bench in BENCHES:
        for corner in corners:
            run = study.get((bench, corner))
            if run is None:
                continue
            cpu = run.figures.get("cpu_seconds")
            run_lines.append((bench, corner, shown(run.folder), number(cpu[-1]) if cpu else "", run.problem or "complete"))
    lines += table(("Bench", "Corner", "Folder", "CPU s", "Run"), run_lines) if run_lines else ["(none yet)"]
    lines += ["", "Results", "-------", ""]
    result_lines = []
    for row, corner, before, after, verdict, reason in entries:
        name = row.name + (" (stretch)" if row.stretch else "")
        result_lines.append((name, row.bench, corner, limit(row), row.unit, number(before.value), number(before.margin),
                             number(after.value), number(after.margin), source(row), verdict, reason))
    lines += ["The figure and margin are given at wire_scale = 1 and at wire_scale = 2.", ""]
    lines += table(("Row", "Bench", "Corner", "Limit", "Unit", "Figure at 1", "Margin at 1", "Figure at 2",
                    "Margin at 2", "From", "Result", "Note"), result_lines)
    findings = [entry for entry in entries if entry[4] == "finding" or lost(*entry[2:4])]
    lines += ["", "Findings", "--------", ""]
    if not findings:
        lines.append("No row with a figure at wire_scale = 2 is missed there, and no margin falls below a quarter of"
                     " its own at wire_scale = 1.")
    for row, corner, before, after, _, reason in findings:
        if after.value is None:
            text = (f"{row.name}{' (stretch)' if row.stretch else ''} at {corner} has no figure at wire_scale = 2, "
                    f"because {after.reason}, against {number(before.value)} {row.unit} at wire_scale = 1.")
            lines += textwrap.wrap(text, 104, initial_indent="* ", subsequent_indent="  ")
            continue
        text = (f"{row.name}{' (stretch)' if row.stretch else ''} at {corner} reads {number(after.value)} {row.unit} "
                f"at wire_scale = 2 against {number(before.value)} {row.unit} at wire_scale = 1, with a limit of "
                f"{limit(row)} ({reason}).")
        lines += textwrap.wrap(text, 104, initial_indent="* ", subsequent_indent="  ")
    missing = [entry for entry in entries if entry[4] == "missing"]
    if missing:
        lines += ["", "Rows without a figure", "---------------------", ""]
        not_run = {}
        for row, corner, _, after, _, reason in missing:
            if after.reason == "not run":
                not_run.setdefault(row.bench, ({}, set()))[0][corner] = None
                not_run[row.bench][1].add(row.name)
            else:
                lines += textwrap.wrap(f"{row.name} at {corner}, {reason}.", 104, initial_indent="* ",
                                       subsequent_indent="  ")
        for bench, (corners_not_run, names) in not_run.items():
            text = (f"The {bench} bench was not run at {', '.join(corners_not_run)} with wire_scale = 2, so "
                    f"{', '.join(sorted(names))} have no figure there.")
            lines += textwrap.wrap(text, 104, initial_indent="* ", subsequent_indent="  ")
    if notes:
        lines += ["", "Notes", "-----", ""]
        for note in notes:
            lines += [*textwrap.wrap(note, 104), ""]
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the specification rows at wire_scale = 2 against 1")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "wireload",
                        help="folder holding signoff's output folders of the runs at wire_scale = 2")
    parser.add_argument("--reference", type=Path, default=ROOT / "build" / "signoff" / "msc",
                        help="signoff's output folder of a run of the whole configuration at wire_scale = 1")
    parser.add_argument("--reference-label", help="how the document names the reference run")
    parser.add_argument("--notes", type=Path, help="paragraphs on these runs, separated by blank lines, for the end")
    parser.add_argument("--caveats", type=Path, default=CAVEATS,
                        help="rows whose figure inside the limit does not show them met")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "wire_load.rst")
    args = parser.parse_args(argv)
    try:
        corners, row_list = rows(args.config)
        caveats = read_caveats(args.caveats, {row.name for row in row_list})
        reference, study = read_runs(args.reference), read_runs(args.runs)
    except (WireLoadError, CaveatError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    for runs, scale in ((reference, 1.0), (study, 2.0)):
        for run in runs.values():
            if run.wire_scale != scale:
                print(f"wireload: {run.folder} ran at wire_scale = {run.wire_scale}, not {scale}", file=sys.stderr)
                return 1
    entries = results(row_list, corners, reference, study, caveats)
    command = " ".join(["python -m msc.wireload", *(shlex.quote(word) for word in (argv or sys.argv[1:]))])
    label = args.reference_label or f"the signoff run in ``{shown(args.reference)}``"
    notes = [" ".join(paragraph.split()) for paragraph in args.notes.read_text().split("\n\n")] if args.notes else []
    args.out.write_text(document(entries, corners, command, label, args.runs, study, [note for note in notes if note]))
    for row, corner, before, after, verdict, reason in entries:
        print(f"{row.name:18s} {corner:8s} {number(before.value):>10s} {number(after.value):>10s} {verdict:8s} {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
