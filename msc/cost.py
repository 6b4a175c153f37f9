"""Simulated time, device count and CPU of every bench and corner of a finished signoff run."""

import argparse
import re
import sys
from pathlib import Path

from msc.mismatch import _code

STOP = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.IGNORECASE)
CPU = re.compile(r"^cpu_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CostError(ValueError):
    """A deck or a bench log that can't be read."""


def seconds(word):
    """A SPICE time such as 65.8n or 6.582504e-08 in seconds."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", word.lower())
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise CostError(f"'{word}' is not a time") from None


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = _code(line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def cell(words):
    """Subcircuit that an X line instantiates: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise CostError(f"an instance without a subcircuit: {' '.join(words)}")
    return names[-1].lower()


def read_deck(path):
    """Transient stop and the top level's lines, with every subcircuit the deck's includes define."""
    cells, top, stop = {}, [], None
    files = [Path(path)]
    while files:
        current = files.pop(0)
        if not current.is_file():
            raise CostError(f"{path} includes {current}, which is not there")
        inside = None
        for line in statements(current):
            words = line.split()
            key = words[0].lower()
            if key == ".include":
                include = Path(words[1].strip("'\""))
                # the kit's model cards hold no subcircuit
                if include.suffix != ".pm":
                    files.append(include if include.is_absolute() else current.parent / include)
            elif key == ".subckt":
                inside = words[1].lower()
                cells[inside] = []
            elif key == ".ends":
                inside = None
            elif inside is not None:
                cells[inside].append(words)
            elif current == Path(path):
                top.append(words)
                found = STOP.match(line)
                if found:
                    stop = seconds(found.group(1))
    return stop, top, cells


def devices(lines, cells, seen=()):
    """Transistors under the lines, every subcircuit expanded."""
    count = 0
    for words in lines:
        kind = words[0][0].lower()
        if kind in "nm":
            count += 1
        elif kind == "x":
            name = cell(words)
            if name not in cells:
                raise CostError(f"no subcircuit {name}")
            if name in seen:
                raise CostError(f"subcircuit {name} instantiates itself")
            count += devices(cells[name], cells, (*seen, name))
    return count


def deck_cost(path):
    """(simulated seconds, transistors) of one deck; an operating point or noise deck simulates no time."""
    stop, top, cells = read_deck(path)
    return stop or 0.0, devices(top, cells)


def bench_cost(folder):
    """Decks, simulated seconds, device-seconds and printed CPU seconds of one bench run folder."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise CostError(f"{folder} holds no command.log")
    printed = CPU.findall(log.read_text())
    if not printed:
        raise CostError(f"{log} prints no cpu_seconds")
    try:
        cpu = float(printed[-1])
    except ValueError:
        raise CostError(f"{log}: cpu_seconds '{printed[-1]}' is not a number") from None
    decks = sorted(folder.rglob("*.sp"))
    simulated = device_time = 0.0
    counted = 0
    for deck in decks:
        stop, count = deck_cost(deck)
        if count:
            counted += 1
            simulated += stop
            device_time += stop * count
    return {"decks": counted, "simulated_ns": simulated * 1e9, "device_ns": device_time * 1e9, "cpu_s": cpu}


def table(spec):
    """Rows (bench, corner, figures) of every bench run under a signoff spec folder."""
    spec = Path(spec)
    rows = []
    for folder in sorted(path.parent for path in spec.glob("*/*/command.log")):
        rows.append((folder.parent.name, folder.name, bench_cost(folder)))
    if not rows:
        raise CostError(f"no bench run under {spec}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulated time and CPU of each bench of a signoff run")
    parser.add_argument("spec", type=Path, help="the run's build/signoff/<name>/spec folder")
    args = parser.parse_args(argv)
    try:
        rows = table(args.spec)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':8} {'corner':8} {'decks':>5} {'sim ns':>8} {'device us':>10} {'cpu s':>7} {'ms/device-ns':>12}")
    for bench, corner, figures in rows:
        per = 1e3 * figures["cpu_s"] / figures["device_ns"] if figures["device_ns"] else float("nan")
        print(f"{bench:8} {corner:8} {figures['decks']:5d} {figures['simulated_ns']:8.1f} "
              f"{figures['device_ns'] / 1e3:10.2f} {figures['cpu_s']:7.0f} {per:12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
