"""The tracking loop stepped once a reference period, with the logic's codes given from outside."""

import dataclasses
import math

import numpy as np

from model import divider
from model.injection import Injection
from model.latch import Latch
from model.noise import LatchNoise
from model.ring import T_REF, RingTuning
from model.trim import TrimPath


@dataclasses.dataclass(frozen=True)
class Controls:
    band: int
    dac: int
    skew: int = 128
    inj_en: bool = True
    cp_en: bool = True
    div_rst: bool = False


@dataclasses.dataclass(frozen=True)
class Decision:
    early: bool
    pulsed: bool
    drift: float
    offset: float
    cycles: int


def nearest(phase):
    return math.floor(phase + 0.5)


class Loop:
    """Ring phase in ring periods, counted from a reference edge, so every pulse aims at an integer.

    Over period k the ring runs at f_k = scale f(band, code) + Δf_k and its phase grows by f_k T.
    At the next reference edge the latch reads e / f_k against s, where e is the phase's distance to
    the nearest integer, and with INJ_EN high the pulse leaves e - c(e). The charge pump then moves
    Δf toward ∓K_p through the RC.
    """

    def __init__(self, ring: RingTuning, injection: Injection, latch: Latch, trim: TrimPath, noise: LatchNoise,
                 ring_phase=0.0, divider_start=0, scale=1.0, period=T_REF):
        self.ring = ring
        self.injection = injection
        self.latch = latch
        self.trim = trim
        self.noise = noise
        self.divider_start = divider_start
        self.scale = scale
        self.period = period
        self.phase = ring_phase
        self.start = ring_phase
        self.trim_offset = 0.0
        self.frequency = None
        self.origin = None

    def run_period(self, controls: Controls):
        """Let the ring run one reference period and return the CLK_DIV edge times within it."""
        self.frequency = self.scale * self.ring.free_running(controls.band, controls.dac) + self.trim_offset
        self.start = self.phase
        self.phase = self.start + self.frequency * self.period
        if controls.div_rst:
            self.origin = None
            return np.array([])
        if self.origin is None:
            self.origin = divider.first_origin(self.start, self.divider_start)
        return divider.edges(self.origin, self.start, self.phase, self.frequency)

    def reference_edge(self, controls: Controls):
        """Latch decision and pulse at the reference edge that ends the period."""
        cycles = math.floor(self.phase - divider.TAP) - math.floor(self.start - divider.TAP)
        grid = nearest(self.phase)
        error = self.phase - grid
        drift = error / self.frequency
        early = self.latch.early(drift, controls.skew, self.noise.draw())
        if controls.inj_en:
            self.phase = grid + self.injection.corrected(error)
        self.trim_offset = self.trim.next(self.trim_offset, early, controls.cp_en, self.period)
        return Decision(early, controls.inj_en, drift, self.latch.detector_offset(controls.skew), cycles)

    def target_code(self, band, n, skew):
        """The DAC code, not rounded, at which the free-running drift per period equals s."""
        held = n / (self.period - self.latch.detector_offset(skew))
        return self.ring.code_for(band, held / self.scale)
