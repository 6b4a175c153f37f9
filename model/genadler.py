"""Gen-Adler function of the ring from its perturbation projection vector and the injected current pulse."""

import dataclasses

import numpy as np

from model.tables import TableError, read_table

GRID_TOLERANCE = 1e-4


class GenAdlerError(ValueError):
    """A PPV or a pulse is garbled, or the two do not fit together."""


def _finite(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise GenAdlerError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise GenAdlerError(f"{name} must be one-dimensional with at least {minimum} values, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise GenAdlerError(f"{name} holds NaN or infinite values")
    return array


@dataclasses.dataclass(frozen=True)
class Ppv:
    """Phase shift of the ring (s per C, positive delays its edges) for charge put into each node.

    phase is in ring periods on a uniform grid over [0, 1), counted from the rising zero crossing of
    v(P1) - v(P3). In time units the PPV is the impulse sensitivity function scaled by T / (2 pi q_max).
    """

    phase: np.ndarray
    nodes: dict
    period: float
    source: str = ""

    def __post_init__(self):
        phase = _finite("phase", self.phase, 4)
        if np.any(np.diff(phase) <= 0):
            raise GenAdlerError("phase must rise strictly")
        step = 1 / phase.size
        if abs(phase[0]) > GRID_TOLERANCE * step or np.any(np.abs(np.diff(phase) - step) > GRID_TOLERANCE * step):
            raise GenAdlerError(f"phase must be the uniform grid k/{phase.size} over [0, 1)")
        if not self.nodes:
            raise GenAdlerError("a PPV needs at least one node")
        nodes = {name: _finite(f"PPV of {name}", values, 4) for name, values in self.nodes.items()}
        for name, values in nodes.items():
            if values.size != phase.size:
                raise GenAdlerError(f"PPV of {name} has {values.size} values, phase has {phase.size}")
        period = float(self.period)
        if not np.isfinite(period) or period <= 0:
            raise GenAdlerError(f"period must be positive, not {self.period}")
        object.__setattr__(self, "phase", phase)
        object.__setattr__(self, "nodes", nodes)
        object.__setattr__(self, "period", period)

    def isf(self, node):
        if node not in self.nodes:
            raise GenAdlerError(f"the PPV holds no node {node}, only {sorted(self.nodes)}")
        return self.nodes[node]

    def at(self, node, phase):
        """PPV of a node at any phase, periodic, linear between grid points."""
        return np.interp(np.mod(phase, 1.0), self.phase, self.isf(node), period=1.0)


@dataclasses.dataclass(frozen=True)
class Pulse:
    """Current into each node (A) against time (s) from the instant whose ring phase is the injection phase."""

    time: np.ndarray
    currents: dict
    source: str = ""

    def __post_init__(self):
        time = _finite("pulse time", self.time, 2)
        if np.any(np.diff(time) <= 0):
            raise GenAdlerError("pulse times must rise strictly")
        if not self.currents:
            raise GenAdlerError("a pulse needs the current of at least one node")
        currents = {name: _finite(f"current into {name}", values, 2) for name, values in self.currents.items()}
        for name, values in currents.items():
            if values.size != time.size:
                raise GenAdlerError(f"current into {name} has {values.size} values, time has {time.size}")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "currents", currents)

    def charge(self, node):
        return float(np.trapezoid(self.currents[node], self.time))


@dataclasses.dataclass(frozen=True)
class GenAdler:
    """Correction of one pulse (s, positive delays the ring) against the ring's phase at the pulse."""

    phase: np.ndarray
    correction: np.ndarray
    period: float

    def rate(self, window):
        """The averaged Gen-Adler function g, the ring's fractional frequency shift, for one pulse a window."""
        return self.correction / window

    def lock_range(self, n):
        """Fractional lock range on each side (fast ring, slow ring) with one pulse every n ring periods.

        A fast ring gains on the reference every period, so it stays locked while a pulse can delay it by
        that much, and the slow side needs the largest advance.
        """
        window = n * self.period
        return max(float(self.correction.max()), 0.0) / window, max(float(-self.correction.min()), 0.0) / window


def gen_adler(ppv, pulse, phases=None):
    """c(phi) = sum over nodes of the integral of ppv_node(phi + t / T) i_node(t) dt, for each phi."""
    phases = ppv.phase if phases is None else _finite("phases", phases, 1)
    missing = sorted(set(pulse.currents) - set(ppv.nodes))
    if missing:
        raise GenAdlerError(f"the pulse drives {', '.join(missing)}, which the PPV does not hold")
    correction = np.zeros(phases.size)
    for node, current in pulse.currents.items():
        sensitivity = ppv.at(node, phases[:, None] + pulse.time[None, :] / ppv.period)
        correction += np.trapezoid(sensitivity * current[None, :], pulse.time, axis=1)
    return GenAdler(phases, correction, ppv.period)


def worst_side(fast, slow):
    """The smaller of the two sides of a lock range, the one that limits it."""
    return min(fast, slow)


# analytic cases

def sinusoid_case(ppv_amplitude, current_amplitude, phase):
    """g for a PPV a sin(2 pi theta) against a current b cos(2 pi t / T), averaged over whole periods."""
    return 0.5 * ppv_amplitude * current_amplitude * np.sin(2 * np.pi * np.asarray(phase))


def impulse_case(ppv, node, charge, phase):
    """Correction of a charge put into a node at once, the PPV sampled at the injection phase."""
    return charge * ppv.at(node, phase)


# tables

PPV_SCALE = 1e-12 / 1e-15
CURRENT_SCALE = 1e-6


def ppv_columns(nodes):
    return ["phase_ui", *[f"{node.lower()}_ps_per_fc" for node in nodes], "period_ps"]


def write_ppv(path, ppv):
    nodes = sorted(ppv.nodes)
    lines = [f"# {ppv.source}", " ".join(ppv_columns(nodes))]
    for k, phase in enumerate(ppv.phase):
        values = [ppv.nodes[node][k] / PPV_SCALE for node in nodes]
        lines.append(" ".join([f"{phase:.9f}", *[f"{value:.6g}" for value in values], f"{ppv.period * 1e12:.6g}"]))
    path.write_text("\n".join(lines) + "\n")


def load_ppv(path, nodes=("P1", "P2", "P3")):
    columns, source = read_table(path, ppv_columns(nodes))
    period = columns["period_ps"]
    if np.ptp(period) != 0:
        raise TableError(f"{path}: period_ps must be the same on every row")
    try:
        return Ppv(columns["phase_ui"], {node: columns[f"{node.lower()}_ps_per_fc"] * PPV_SCALE for node in nodes},
                   period[0] * 1e-12, source)
    except GenAdlerError as error:
        raise TableError(f"{path}: {error}") from None


def pulse_columns(nodes):
    return ["time_ps", *[f"{node.lower()}_ua" for node in nodes]]


def write_pulse(path, pulse):
    nodes = sorted(pulse.currents)
    lines = [f"# {pulse.source}", " ".join(pulse_columns(nodes))]
    for k, time in enumerate(pulse.time):
        lines.append(" ".join([f"{time * 1e12:.4f}", *[f"{pulse.currents[node][k] / CURRENT_SCALE:.6g}" for node in nodes]]))
    path.write_text("\n".join(lines) + "\n")


def load_pulse(path, nodes=("P1", "P2", "P3")):
    columns, source = read_table(path, pulse_columns(nodes))
    try:
        return Pulse(columns["time_ps"] * 1e-12, {node: columns[f"{node.lower()}_ua"] * CURRENT_SCALE for node in nodes},
                     source)
    except GenAdlerError as error:
        raise TableError(f"{path}: {error}") from None
