"""The ring divided by 8 (CLK_DIV) and the reference-domain count of its edges."""

import math

import numpy as np

RATIO = 8

# The divider counts a ring edge half a period away from the state that the pulse forces, so a
# realignment within its basin never adds or removes a divided edge.
TAP = 0.5


def first_origin(phase, start):
    """Ring phase of the first CLK_DIV edge after the divider leaves reset at the given ring phase.

    start (0 to 7) is the divider's starting state, the number of ring edges it lets pass first.
    """
    return math.floor(phase - TAP) + 1 + TAP + start


def edges(origin, phase_start, phase_stop, frequency):
    """Times from the period's start of the CLK_DIV edges while the ring runs from phase_start to phase_stop."""
    first = math.ceil((phase_start - origin) / RATIO)
    last = math.floor((phase_stop - origin) / RATIO)
    phases = origin + RATIO * np.arange(max(first, 0), last + 1)
    phases = phases[phases > phase_start]
    return (phases - phase_start) / frequency


def count(times, start, stop):
    """CLK_DIV edges in [start, stop)."""
    times = np.asarray(times)
    return int(np.count_nonzero((times >= start) & (times < stop)))
