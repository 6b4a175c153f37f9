"""The loop model's response to a step of the reference phase or of the ring's frequency."""

import math

import numpy as np

from model.injection import Injection
from model.latch import Latch
from model.loop import Controls, Loop
from model.noise import LatchNoise
from model.ring import BANDS, DAC_TOP, T_REF, RingTuning
from model.trim import TrimPath

SETTLE = 16
AFTER = 8


class StepError(ValueError):
    """A step response that cannot be compared."""


def measured_injection(table_ps, frequency):
    """The injection map from a table of correction against phase error, both in ps, at a ring frequency."""
    table = np.asarray(table_ps, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise StepError("the correction table must hold at least two finite rows of phase error and correction")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise StepError("the correction table's phase error must rise strictly")
    if not frequency > 0:
        raise StepError(f"ring frequency {frequency} is not positive")
    return Injection(table[:, 0] * 1e-12 * frequency, table[:, 1] * 1e-12 * frequency, "inject bench table")


def held_loop(injection, frequency, lsb, trim=TrimPath(), pump=True):
    """The loop at one band and code that runs at the given frequency, latch at its null and quiet.

    Every band is the same line through the frequency at mid code, so the codes stay where the
    transistor loop held them for the few cycles that a step response takes.
    """
    low = np.full(BANDS, frequency - lsb * DAC_TOP / 2)
    ring = RingTuning(low, low + lsb * DAC_TOP, "held at the loop's code")
    loop = Loop(ring, injection, Latch(), trim, LatchNoise(0.0))
    controls = Controls(band=0, dac=DAC_TOP / 2, skew=128, cp_en=pump)
    return loop, controls


def delay_ps(loop):
    """The ring's phase against the grid, as a delay of its edges in ps (late is positive)."""
    return -(loop.phase - math.floor(loop.phase + 0.5)) / loop.frequency * 1e12


def phase_step(injection, frequency, lsb, step, trim=TrimPath(), pump=True, after=AFTER):
    """Change of the ring's edge delay at each reference edge from the one that comes a step late.

    The reference edge that ends the stepped period comes step seconds late, so the ring has run
    frequency times step further by then. The first ring edge after a reference edge comes before that
    edge's pulse has moved the ring, so the figure at each edge is the ring's delay before its pulse,
    less its settled value, as the loop bench measures it on transistors.
    """
    loop, controls = held_loop(injection, frequency, lsb, trim, pump)
    for _ in range(SETTLE):
        loop.run_period(controls)
        settled = delay_ps(loop)
        loop.reference_edge(controls)
    response = []
    for index in range(after):
        loop.period = T_REF + step if index == 0 else T_REF
        loop.run_period(controls)
        response.append(delay_ps(loop) - settled)
        loop.reference_edge(controls)
    return np.array(response)


def frequency_step(injection, frequency, lsb, share, trim=TrimPath(), pump=True, after=AFTER):
    """Drift per period, in ps, after the free-running frequency steps by the given share."""
    loop, controls = held_loop(injection, frequency, lsb, trim, pump)
    for _ in range(SETTLE):
        loop.run_period(controls)
        loop.reference_edge(controls)
    loop.scale = 1 + share
    drifts = []
    for _ in range(after):
        loop.run_period(controls)
        drifts.append(loop.reference_edge(controls).drift * 1e12)
    return np.array(drifts)


def agreement_pct(model, transistors, step):
    """Largest difference of model and transistors over the cycles after a step, in % of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.size == 0 or model.shape != transistors.shape:
        raise StepError(f"responses of {model.shape} and {transistors.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise StepError("a response holds a value that is not finite")
    if not step or not math.isfinite(step):
        raise StepError(f"step {step} is not a finite non-zero size")
    return float(np.max(np.abs(model - transistors)) / abs(step) * 100)
