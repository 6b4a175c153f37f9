"""Threshold mismatch on every transistor of a netlist, drawn from a fixed seed."""

import functools
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

SIGMA = 0.01
NODES = 4
CELL_FOLDER = Path(__file__).resolve().parents[1] / "spice"

# A device whose comment holds this clause stands for count parallel instances of fins each, and its
# offset is the mean of theirs. With "each on its own NODE", every instance has NODE to itself, as the
# internal node of a series pair does, and the split netlist gives each instance a copy of it.
GROUP = re.compile(r"group of (\S+) instances? of (\S+) fins?(?:, each on its own ([^\s,]+))?,"
                   r" offset drawn with sigma/sqrt\(([^)\s]*)\)", re.IGNORECASE)

# The ASAP7 BSIM-CMG model lowers the threshold by delvtrand (+50 mV gives the current of a gate
# 50 mV higher, for NMOS and PMOS alike). The draw is symmetric, so only the size matters.


class MismatchError(ValueError):
    pass


def _statements(lines):
    """(first, last) line indices of each transistor instance, continuation lines included."""
    spans = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if spans and spans[-1][1] == index - 1:
                spans[-1] = (spans[-1][0], index)
            continue
        if stripped[:1] in ("N", "n"):
            spans.append((index, index))
    return spans


def _code(line):
    """The line without its inline comment."""
    return re.split(r"\s[$;]", " " + line, maxsplit=1)[0][1:]


def _comment(line):
    """The inline comment of a line, empty without one."""
    parts = re.split(r"\s[$;]", " " + line, maxsplit=1)
    return parts[1].strip() if len(parts) > 1 else ""


def _words(lines, span):
    return " ".join(_code(lines[index]).lstrip().lstrip("+") for index in range(span[0], span[1] + 1)).split()


class Group(NamedTuple):
    count: int
    fins: int
    own: str | None
    clause: str


def group(lines, span):
    """The group that a transistor's comment declares, None for a single device."""
    comment = " ".join(_comment(lines[index]) for index in range(span[0], span[1] + 1))
    if "group" not in comment.lower():
        return None
    where = f"line {span[0] + 1}"
    found = GROUP.search(comment)
    if not found:
        raise MismatchError(f"{where} names a group that cannot be read: {comment!r}")
    count, fins, own, root = found.groups()
    if not all(re.fullmatch(r"[0-9]+", number) for number in (count, fins, root)):
        raise MismatchError(f"{where} gives a group count or fins that are not whole numbers: {found.group(0)!r}")
    count, fins = int(count), int(fins)
    if count < 2 or fins < 1:
        raise MismatchError(f"{where} declares a group of {count} instances of {fins} fins")
    if int(root) != count:
        raise MismatchError(f"{where} is a group of {count} with an offset over sqrt({root})")
    total = [word[5:] for word in _words(lines, span) if word.lower().startswith("nfin=")]
    if len(total) != 1 or not re.fullmatch(r"[0-9]+", total[0]) or int(total[0]) != count * fins:
        raise MismatchError(f"{where} has nfin={'/'.join(total) or 'nothing'}, not {count} x {fins} fins")
    return Group(count, fins, own, found.group(0))


def _scope_names(lines):
    """Subcircuit of each line as written, None outside any."""
    names, current = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {line.strip()!r}")
            current = words[1]
        names.append(current)
        if words and words[0].lower() == ".ends":
            current = None
    return names


def _cells(lines, spans):
    """Subcircuit (lower case) of each statement, None at the top level."""
    names = _scope_names(lines)
    return [names[span[0]].lower() if names[span[0]] else None for span in spans]


@functools.lru_cache(maxsize=None)
def declared(folder=CELL_FOLDER):
    """Groups that the cells' own netlists in folder declare, by (cell, device) in lower case.

    The netlist that sign-off hands a bench carries no comments, so a group is known by its cell and
    device name from the cell's own file.
    """
    found = {}
    for path in sorted(Path(folder).glob("*.sp")):
        lines = path.read_text().split("\n")
        spans = _statements(lines)
        for span, cell in zip(spans, _cells(lines, spans)):
            one = group(lines, span) if cell else None
            if one:
                found[cell, _words(lines, span)[0].lower()] = one
    return found


def _declared_group(lines, span, cell, groups):
    """The group that the cell's own netlist declares for a device whose line declares none."""
    one = groups.get((cell, _words(lines, span)[0].lower())) if cell else None
    if one is None:
        return None
    total = [word[5:] for word in _words(lines, span) if word.lower().startswith("nfin=")]
    if len(total) != 1 or total[0] != str(one.count * one.fins):
        raise MismatchError(f"line {span[0] + 1} is a group of {one.count} x {one.fins} fins in {cell}'s own netlist "
                            f"but has nfin={'/'.join(total) or 'nothing'} here")
    return one


def _check(lines, span):
    words = _words(lines, span)
    if any(word.lower().startswith("delvtrand") for word in words):
        raise MismatchError(f"line {span[0] + 1} already sets delvtrand: {lines[span[0]].strip()!r}")
    positional = [word for word in words if "=" not in word]
    if len(positional) != NODES + 2 or positional[-1][:1].isdigit() or words[NODES + 1] != positional[-1]:
        raise MismatchError(f"line {span[0] + 1} is not a transistor with {NODES} nodes and a model: {lines[span[0]].strip()!r}")


def _inside(lines, cells):
    """Whether each line lies inside the .subckt of one of the cells."""
    return [name in cells for name in _scope_names(lines)]


def apply(text, seed, sigma=SIGMA, cells=None, groups=None):
    """The netlist with delvtrand (volts, normal with the given sigma) on every transistor instance.

    A group of k instances gets one value with sigma / sqrt(k). A device is a group when its line says
    so or when groups (by default the ones that the cells' own netlists declare, see declared) names
    its cell and device. With cells given, only the transistors inside those subcircuits get a value,
    and every cell must be in the netlist.
    """
    groups = declared() if groups is None else groups
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    lines = text.split("\n")
    spans = _statements(lines)
    if cells is not None:
        found = {line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1}
        missing = sorted(set(cells) - found)
        if missing:
            raise MismatchError(f"the netlist holds no subcircuit {', '.join(missing)}")
        inside = _inside(lines, set(cells))
        spans = [span for span in spans if inside[span[0]]]
    if not spans:
        raise MismatchError("the netlist holds no transistor")
    for span in spans:
        _check(lines, span)
    members = [group(lines, span) or _declared_group(lines, span, cell, groups)
               for span, cell in zip(spans, _cells(lines, spans))]
    scales = np.array([sigma / np.sqrt(one.count) if one else sigma for one in members])

    return _written(lines, spans, np.random.default_rng(seed).normal(0.0, scales))


def _written(lines, spans, values):
    lines = list(lines)
    for (_, last), value in zip(spans, values, strict=True):
        line = lines[last]
        code = _code(line).rstrip()
        lines[last] = f"{code} delvtrand={value:.6e}{line[len(code):]}"
    return "\n".join(lines)


def draws(text, seed, sigma=SIGMA, cells=None, groups=None):
    """The values apply() gives the transistors of text, in netlist order."""
    found = re.findall(r"delvtrand=(\S+)", apply(text, seed, sigma, cells, groups))
    return np.array([float(value) for value in found])


# split netlist

def _spans(lines):
    """(first, last) line indices of every statement, continuation lines included, comments left out."""
    spans = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if spans and spans[-1][1] == index - 1:
                spans[-1] = (spans[-1][0], index)
            continue
        if _code(stripped).split() and not stripped.startswith("*"):
            spans.append((index, index))
    return spans


def _scopes(lines, spans):
    """Scope of each statement (its .subckt line, -1 at the top level) and the ports of each scope."""
    scope_of, ports, current = {}, {-1: set()}, -1
    for span in spans:
        words = _words(lines, span)
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {lines[span[0]].strip()!r}")
            current = span[0]
            ports[current] = {word.lower() for word in words[2:] if "=" not in word}
        scope_of[span] = current
        if words[0].lower() == ".ends":
            current = -1
    return scope_of, ports


def _divided(value, count):
    inner = value[1:-1] if value.startswith("{") and value.endswith("}") else value
    return f"{{({inner})/{count}}}"


def split(text):
    """The netlist with every group written out as its instances, each with the group's fins over count.

    The instances declare no group, so apply() draws each with the full sigma. A node that a group's
    instances each have to themselves is copied for every instance, and a capacitor on it is divided
    among the copies.
    """
    lines = text.split("\n")
    spans = _spans(lines)
    scope_of, ports = _scopes(lines, spans)
    transistors = set(_statements(lines))
    groups = {span: group(lines, span) for span in spans if span in transistors}
    groups = {span: found for span, found in groups.items() if found}
    if not groups:
        raise MismatchError("the netlist holds no group")

    # nodes that each instance has to itself
    owned = {}
    for span, found in groups.items():
        if found.own is None:
            continue
        key = (scope_of[span], found.own.lower())
        if key[1] in ports[key[0]]:
            raise MismatchError(f"line {span[0] + 1}: {found.own} is a port, so no instance can have it to itself")
        if found.own.lower() not in [word.lower() for word in _words(lines, span)[1:NODES + 1]]:
            raise MismatchError(f"line {span[0] + 1}: the group's own node {found.own} is not one of its nodes")
        if owned.setdefault(key, found.count) != found.count:
            raise MismatchError(f"line {span[0] + 1}: {found.own} is owned by groups of {owned[key]} and {found.count}")

    # names and nodes already taken, so that no copy lands on one
    taken = set()
    for span in spans:
        words = _words(lines, span)
        taken.add((scope_of[span], words[0].lower()))
        taken.update((scope_of[span], word.lower()) for word in words[1:] if "=" not in word)

    def fresh(scope, name):
        if (scope, name.lower()) in taken:
            raise MismatchError(f"the split netlist would repeat the name {name}")
        taken.add((scope, name.lower()))
        return name

    for (scope, node), count in owned.items():
        for index in range(count):
            fresh(scope, f"{node}_{index}")

    replaced = {}
    for span in spans:
        scope, words = scope_of[span], _words(lines, span)
        if words[0].startswith("."):
            continue
        mine = {word.lower() for word in words[1:] if (scope, word.lower()) in owned}
        found = groups.get(span)
        comment = " ".join(_comment(lines[index]) for index in range(span[0], span[1] + 1))
        if found:
            if mine != ({found.own.lower()} if found.own else set()):
                raise MismatchError(f"line {span[0] + 1} reaches another group's own node {', '.join(sorted(mine))}")
            note = comment.replace(found.clause, "", 1).strip().lstrip(",.").strip()
            copies = []
            for index in range(found.count):
                nodes = [f"{node}_{index}" if node.lower() in mine else node for node in words[1:NODES + 1]]
                rest = [f"nfin={found.fins}" if word.lower().startswith("nfin=") else word for word in words[NODES + 1:]]
                label = f"instance {index + 1} of {found.count}" + (f", {note}" if note else "")
                copies.append(" ".join([fresh(scope, f"{words[0]}_{index}"), *nodes, *rest]) + f" $ {label}")
            replaced[span] = copies
        elif mine:
            counts = {owned[(scope, node)] for node in mine}
            if words[0][0] not in "Cc" or len(words) < 4 or not {word.lower() for word in words[1:3]} >= mine or len(counts) != 1:
                raise MismatchError(f"line {span[0] + 1} reaches a group's own node but is no capacitor of that group: "
                                    f"{lines[span[0]].strip()!r}")
            count = counts.pop()
            copies = []
            for index in range(count):
                nodes = [f"{node}_{index}" if node.lower() in mine else node for node in words[1:3]]
                line = " ".join([fresh(scope, f"{words[0]}_{index}"), *nodes, _divided(words[3], count), *words[4:]])
                copies.append(line + (f" $ {comment}" if comment else ""))
            replaced[span] = copies

    result, skip = [], set()
    starts = {span[0]: copies for span, copies in replaced.items()}
    for span in replaced:
        skip.update(range(span[0] + 1, span[1] + 1))
    for index, line in enumerate(lines):
        if index not in skip:
            result += starts.get(index, [line])
    return "\n".join(result)


def paired(text, seed, sigma=SIGMA):
    """One die as the grouped netlist and as its split, for a comparison free of sampling noise.

    The split is drawn as apply() draws it, and each group gets the mean of its instances' values, which
    has the group's sigma / sqrt(k). The two dies then differ only in how the offsets are spread over
    the instances.
    """
    lines = text.split("\n")
    spans = _statements(lines)
    for span in spans:
        _check(lines, span)
    counts = [found.count if (found := group(lines, span)) else 1 for span in spans]
    split_text = apply(split(text), seed, sigma)
    values = np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", split_text)])
    if values.size != sum(counts):
        raise MismatchError(f"the split holds {values.size} transistors, the groups stand for {sum(counts)}")
    edges = np.cumsum([0, *counts])
    means = [float(np.mean(values[first:last])) for first, last in zip(edges[:-1], edges[1:])]
    return _written(lines, spans, means), split_text
