"""Strong-arm latch that reads the ring's crossing against LCLK just before each pulse."""

import dataclasses

SKEW_TOP = 255


@dataclasses.dataclass(frozen=True)
class Latch:
    step: float = 0.2e-12
    null_code: float = 128.0
    offset: float = 0.0

    def detector_offset(self, skew):
        """s in seconds: a higher SKEW code delays LCLK, which lowers s."""
        return (self.null_code - skew) * self.step + self.offset

    def early(self, drift, skew, noise=0.0):
        """EARLY when the ring's crossing, drift seconds ahead of the pulse's grid, comes before LCLK."""
        return drift + noise > self.detector_offset(skew)

    def null(self):
        """The SKEW code, not rounded, at which s is zero."""
        return self.null_code + self.offset / self.step
