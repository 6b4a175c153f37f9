"""Free-running ring frequency against band and DAC code, from the ring bench's table."""

import dataclasses

import numpy as np

from model.tables import DATA, TableError, read_table

F_REF = 400e6
T_REF = 1 / F_REF
BANDS = 16
DAC_TOP = 511
RING_COLUMNS = ("band", "f_dac0_ghz", "f_dac511_ghz", "vtop_dac0", "vtop_dac511")


@dataclasses.dataclass(frozen=True)
class RingTuning:
    low: np.ndarray
    high: np.ndarray
    source: str = ""

    def free_running(self, band, code, trim=0.0):
        """Frequency in Hz, linear in code between the measured ends, plus the trim path's offset."""
        if not 0 <= band < BANDS or not 0 <= code <= DAC_TOP:
            raise ValueError(f"band {band} or code {code} out of range")
        return self.low[band] + (self.high[band] - self.low[band]) * code / DAC_TOP + trim

    def lsb(self, band):
        return (self.high[band] - self.low[band]) / DAC_TOP

    def code_for(self, band, frequency):
        """The code, not rounded nor clipped, at which the band runs at the given frequency."""
        return (frequency - self.low[band]) / self.lsb(band)

    def scaled(self, factor):
        """The same ring with every frequency moved by a factor, as a corner or a drift moves it."""
        return RingTuning(self.low * factor, self.high * factor, f"{self.source}, scaled by {factor:.6g}")


@dataclasses.dataclass(frozen=True)
class Preset:
    band: int
    code: int
    frequency: float
    room_below: float
    room_above: float


def load_ring(path):
    columns, source = read_table(path, RING_COLUMNS)
    bands = columns["band"]
    if len(bands) != BANDS or not np.array_equal(bands, np.arange(BANDS)):
        raise TableError(f"{path}: bands must be 0 to {BANDS - 1} in order")
    low, high = columns["f_dac0_ghz"] * 1e9, columns["f_dac511_ghz"] * 1e9
    if np.any(low <= 0) or np.any(high <= low):
        raise TableError(f"{path}: every band must run faster at DAC {DAC_TOP} than at DAC 0")
    return RingTuning(low, high, source)


def ring_table(corner):
    return DATA / f"bands_{corner}.txt"


def presets(tuning, n, f_ref=F_REF):
    """Band and DAC code that put the free-running ring on N times the reference.

    Of the bands whose DAC span holds the target we take the one that leaves the most room on its
    nearer side, so the loop can follow drift both ways.
    """
    target = n * f_ref
    best = None
    for band in range(BANDS):
        code = tuning.code_for(band, target)
        if not 0 <= code <= DAC_TOP:
            continue
        room = min(code, DAC_TOP - code)
        if best is None or room > best[0]:
            best = (room, band, code)
    if best is None:
        raise ValueError(f"no band holds {target / 1e9:.4f} GHz within its DAC span ({tuning.source})")
    _, band, code = best
    rounded = int(round(code))
    return Preset(band, rounded, float(tuning.free_running(band, rounded)), float(code), float(DAC_TOP - code))


def presets_at(corner, n, table=None):
    """Presets at a corner from its ring table, the committed one unless a bench's own is given."""
    return presets(load_ring(table or ring_table(corner)), n)
