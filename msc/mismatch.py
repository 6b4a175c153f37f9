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


def apply(text, seed, sigma=SIGMA):
    """The netlist with delvtrand (volts, normal with the given sigma) on every transistor instance."""
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    lines = text.split("\n")
    spans = _statements(lines)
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


def draws(text, seed, sigma=SIGMA):
    """The values apply() gives the transistors of text, in netlist order."""
    found = re.findall(r"delvtrand=(\S+)", apply(text, seed, sigma))
    return np.array([float(value) for value in found])
