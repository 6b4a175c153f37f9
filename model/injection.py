"""Correction of one injection pulse against the ring's phase error at the pulse."""

import dataclasses

import numpy as np

from model.tables import DATA, TableError, read_table

INJECTION_COLUMNS = ("phase_ui", "correction_ui")
MEASURED_COLUMNS = ("phase_error_ps", "correction_ps")
COVER = 0.25


@dataclasses.dataclass(frozen=True)
class Injection:
    phase: np.ndarray
    correction: np.ndarray
    source: str = ""

    def corrected(self, error):
        """Phase error in ring periods after the pulse, for an error in [-1/2, 1/2) before it.

        Beyond the ends of a measured table the correction is held at its end value.
        """
        return error - np.interp(error, self.phase, self.correction)


def injection_table(corner):
    return DATA / f"injection_{corner}.txt"


def load_injection(path=None):
    path = path or injection_table("tt")
    columns, source = read_table(path, INJECTION_COLUMNS)
    phase, correction = columns["phase_ui"], columns["correction_ui"]
    if len(phase) < 2 or np.any(np.diff(phase) <= 0):
        raise TableError(f"{path}: phase_ui must rise strictly over at least two rows")
    if phase[0] > -COVER or phase[-1] < COVER:
        raise TableError(f"{path}: phase_ui must cover -{COVER} to {COVER} ring periods at least")
    return Injection(phase, correction, source)
