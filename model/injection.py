"""Correction of one injection pulse against the ring's phase error at the pulse."""

import dataclasses

import numpy as np

from model.tables import DATA, TableError, read_table

INJECTION_COLUMNS = ("phase_ui", "correction_ui")


@dataclasses.dataclass(frozen=True)
class Injection:
    phase: np.ndarray
    correction: np.ndarray
    source: str = ""

    def corrected(self, error):
        """Phase error in ring periods after the pulse, for an error in [-1/2, 1/2) before it."""
        return error - np.interp(error, self.phase, self.correction)


def load_injection(path=None):
    path = path or DATA / "injection.txt"
    columns, source = read_table(path, INJECTION_COLUMNS)
    phase, correction = columns["phase_ui"], columns["correction_ui"]
    if len(phase) < 2 or np.any(np.diff(phase) <= 0):
        raise TableError(f"{path}: phase_ui must rise strictly over at least two rows")
    if phase[0] > -0.5 or phase[-1] < 0.5:
        raise TableError(f"{path}: phase_ui must span -0.5 to 0.5 ring periods")
    return Injection(phase, correction, source)
