"""Figure table of the datasheet from a sign-off run's spec/values.csv and the limits."""

import argparse
import csv
import math
import os
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from msc.caveats import CAVEATS, CaveatError, read_caveats

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured"

# The model bench and the logic bench print the model's figures, whatever netlist signoff names.
MODEL_BENCHES = {"model", "logic"}
# The flow bench times and measures the logic's routed layout with the flow's own extraction.
LAYOUT_BENCHES = {"flow"}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    values: dict = field(default_factory=dict)
    sources: set = field(default_factory=set)
    caveat: str | None = None

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def number(value):
    return f"{value:.4g}"


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_limits(path, root=ROOT):
    """Corners and [[spec]] rows of a configuration and of the files that it includes, included first."""
    corners, rows = [], []

    def load(path, seen):
        if path in seen:
            raise DatasheetError(f"{path} includes itself")
        table = read_toml(path)
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load((root / name).resolve(), seen | {path})
        corners.extend(corner["name"] for corner in table.get("corner", []))
        for spec in table.get("spec", []):
            for key in ("name", "figure"):
                if key not in spec:
                    raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
            rows.append(Row(
                name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                corners=spec.get("corners"), stretch=spec.get("stretch", False)))

    load(Path(path).resolve(), frozenset())
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] name appears twice")
    for row in rows:
        row.corners = row.corners or list(corners)
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names corners {unknown} that are not defined")
    return corners, rows


def read_values(path, rows):
    """Fills each row's values and sources from a values.csv, and refuses any line it cannot place."""
    by_name = {row.name: row for row in rows}
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None

    with stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")

    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {line_number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, corner, text, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name!r} is not in the limits")
        if corner not in row.corners:
            raise DatasheetError(f"{where}: row {name} is not specified at {corner!r}")
        if corner in row.values:
            raise DatasheetError(f"{where}: a second value of {name} at {corner}")
        if unit != row.unit:
            raise DatasheetError(f"{where}: unit {unit!r} where the limits give {row.unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {text!r} is not finite")
        if row.bench in MODEL_BENCHES:
            source = "model"
        elif row.bench in LAYOUT_BENCHES:
            source = "routed logic"
        elif netlist in NETLISTS:
            source = NETLISTS[netlist]
        else:
            raise DatasheetError(f"{where}: netlist {netlist!r} of a transistor bench")
        row.values[corner] = value
        row.sources.add(source)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    return "no limit"


def listed(corners):
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]


def status(row):
    measured = [corner for corner in row.corners if corner in row.values]
    missing = [corner for corner in row.corners if corner not in row.values]
    missed = [corner for corner in measured if not row.holds(row.values[corner])]
    if not measured:
        return NOT_MEASURED + " (stretch)" * row.stretch
    if row.low is None and row.high is None:
        words = "measured"
    elif missed:
        words = "missed" if len(missed) == len(row.corners) else f"missed at {listed(missed)}"
    elif row.caveat:
        words = row.caveat
    else:
        words = f"met at {listed(measured)}" if missing else "met"
    if missing:
        words += f", {NOT_MEASURED} at {listed(missing)}"
    return words + " (stretch)" * row.stretch


def source(row):
    if row.sources:
        return ", ".join(sorted(row.sources))
    return "model" if row.bench in MODEL_BENCHES else ""


def cells(row, corners):
    values = []
    for corner in corners:
        if corner not in row.corners:
            values.append("")
        elif corner in row.values:
            values.append(number(row.values[corner]))
        else:
            values.append(NOT_MEASURED)
    return [f"``{row.name}``", escape(row.about), escape(limit_text(row)), *values, status(row), source(row)]


def escape(text):
    for character in "\\*`|":
        text = text.replace(character, "\\" + character)
    return text


def simple_table(headers, lines, wrap):
    """An RST simple table. Every column but the first is wrapped to its width in wrap."""
    wrapped = []
    for line in [headers, *lines]:
        parts = [[line[0]]]
        for column, cell in enumerate(line[1:], start=1):
            width = wrap.get(column, 1000)
            parts.append(textwrap.wrap(cell, width, break_long_words=False, break_on_hyphens=False) or [""])
        height = max(len(part) for part in parts)
        wrapped.append([[part[index] if index < len(part) else "" for part in parts] for index in range(height)])
    widths = [max(len(text) for block in wrapped for physical in block for text in [physical[column]])
              for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def render(physical):
        return "  ".join(text.ljust(width) for text, width in zip(physical, widths)).rstrip()

    output = [rule, *(render(physical) for physical in wrapped[0]), rule]
    for block in wrapped[1:]:
        output.extend(render(physical) for physical in block)
    output.append(rule)
    return "\n".join(output)


def figures_rst(corners, rows, run, command, limits):
    headers = ["Row", "Figure", "Limit", *corners, "Status", "Source"]
    wrap = {1: 44, 2: 16, **{3 + index: 9 for index in range(len(corners))},
            3 + len(corners): 18, 4 + len(corners): 10}
    table = simple_table(headers, [cells(row, corners) for row in rows], wrap)
    return "\n".join([
        ".. Generated by msc.datasheet, so edit the generator rather than this file. Command:",
        f"   {command}",
        "",
        f"Figures of the {escape(run)}, against the limits of ``{limits}`` and the files that it includes.",
        "",
        table,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m msc.datasheet", description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help='the run that made the values, e.g. "clean-clone CI run of ..."')
    parser.add_argument("--limits", default="signoff/msc.toml", help="configuration with the [[spec]] rows")
    parser.add_argument("--caveats", default=str(CAVEATS.relative_to(ROOT)),
                        help="rows whose figure inside the limit does not show them met")
    parser.add_argument("--output", default="doc/datasheet_figures.rst")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python", "-m", "msc.datasheet", *(sys.argv[1:] if argv is None else argv)])
    try:
        if not arguments.run.strip():
            raise DatasheetError("--run must name the run that made the values")
        corners, rows = load_limits(arguments.limits)
        read_values(arguments.values, rows)
        caveats = read_caveats(arguments.caveats, {row.name for row in rows})
    except (DatasheetError, CaveatError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for row in rows:
        row.caveat = caveats.get(row.name)

    # write beside the output and rename, so a failed run leaves the old table
    text = figures_rst(corners, rows, arguments.run.strip(), command, arguments.limits)
    output = Path(arguments.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    print(f"wrote {output}: {len(rows)} rows, {sum(bool(row.values) for row in rows)} with figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
