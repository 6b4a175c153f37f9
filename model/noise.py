"""Seeded noise sources of the loop, kept apart from its equations."""

import numpy as np


class LatchNoise:
    """Input-referred latch noise as a Gaussian in time, one draw a decision."""

    def __init__(self, rms=0.2e-12, seed=1):
        self.rms = rms
        self.random = np.random.default_rng(seed)

    def draw(self):
        return float(self.random.normal(0.0, self.rms)) if self.rms > 0 else 0.0
