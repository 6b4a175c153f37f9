"""Threshold mismatch on every transistor of a netlist, drawn from a fixed seed."""

import re

import numpy as np

SIGMA = 0.01
NODES = 4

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


def _check(lines, span):
    words = " ".join(_code(lines[index]).lstrip().lstrip("+") for index in range(span[0], span[1] + 1)).split()
    if any(word.lower().startswith("delvtrand") for word in words):
        raise MismatchError(f"line {span[0] + 1} already sets delvtrand: {lines[span[0]].strip()!r}")
    positional = [word for word in words if "=" not in word]
    if len(positional) != NODES + 2 or positional[-1][:1].isdigit() or words[NODES + 1] != positional[-1]:
        raise MismatchError(f"line {span[0] + 1} is not a transistor with {NODES} nodes and a model: {lines[span[0]].strip()!r}")


def _inside(lines, cells):
    """Whether each line lies inside the .subckt of one of the cells."""
    inside, current = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {line.strip()!r}")
            current = words[1] if words[1] in cells else None
        inside.append(current is not None)
        if words and words[0].lower() == ".ends":
            current = None
    return inside


def apply(text, seed, sigma=SIGMA, cells=None):
    """The netlist with delvtrand (volts, normal with the given sigma) on every transistor instance.

    With cells given, only the transistors inside those subcircuits get a value, and every cell must
    be in the netlist.
    """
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

    values = np.random.default_rng(seed).normal(0.0, sigma, len(spans))
    for (_, last), value in zip(spans, values):
        line = lines[last]
        code = _code(line).rstrip()
        lines[last] = f"{code} delvtrand={value:.6e}{line[len(code):]}"
    return "\n".join(lines)


def draws(text, seed, sigma=SIGMA, cells=None):
    """The values apply() gives the transistors of text, in netlist order."""
    found = re.findall(r"delvtrand=(\S+)", apply(text, seed, sigma, cells))
    return np.array([float(value) for value in found])
