"""Proportional path: the charge pump into the RC on the trim PMOS."""

import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class TrimPath:
    gain: float = 0.05e6
    pole: float = 30e6

    def settle(self, period):
        """Share of the way to the pump's level that the RC covers in one period."""
        return 1 - math.exp(-2 * math.pi * self.pole * period)

    def next(self, offset, early, enabled, period):
        """Frequency offset in Hz for the next period. The RC is held at VMID while the pump is off."""
        if not enabled:
            return 0.0
        level = -self.gain if early else self.gain
        return offset + self.settle(period) * (level - offset)
