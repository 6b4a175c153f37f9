"""The tracking loop linearised about lock, one sample a reference period."""

import dataclasses
import math

import numpy as np

from model.ring import F_REF

# expected decision against drift, sign(d + n) with Gaussian n, slope at d = 0
BANG_BANG = math.sqrt(2 / math.pi)


@dataclasses.dataclass(frozen=True)
class Tracking:
    """Drift d_k = T Δf_k / f_0 is what the latch reads at the edge that ends period k, so with
    full realignment the loop is a frequency loop and d is the ADC clock's phase error at that edge.

    A decision b = ±1 (EARLY positive) has the gain K_d = sqrt(2/π) / σ against d for latch noise σ
    alone. In lock the accumulator toggles the DAC by one code, so the drift that the latch reads also
    spreads over ±a, half a code's drift. Taken as uniform over ±a, it gives K_d = erf(a / (σ √2)) / a,
    which falls back to sqrt(2/π) / σ as a goes to zero and to 1 / a once the dither outgrows the noise.
    The trim path moves Δf toward -K_p b through the RC, from the next period on, and the accumulator
    moves the DAC by the integral step a period later, because the logic samples EARLY at the following
    edge:

        L(z) = K_d (T / f_0) [K_p α z^-1 / (1 - (1 - α) z^-1) + K_i z^-2 / (1 - z^-1)]

    with α = 1 - exp(-2π f_RC T) and K_i the integral step in Hz.
    """

    noise: float
    n: int
    proportional: float
    pole: float
    integral: float
    f_ref: float = F_REF
    dither: float = 0.0
    gain_factor: float = 1.0

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def carrier(self):
        return self.n * self.f_ref

    @property
    def detector_gain(self):
        """K_d in decisions per second of drift, times gain_factor (1 unless fitted to a simulated step)."""
        if self.dither <= 0:
            return self.gain_factor * BANG_BANG / self.noise
        return self.gain_factor * math.erf(self.dither / (self.noise * math.sqrt(2))) / self.dither

    @property
    def drift_per_hz(self):
        """Seconds of drift a period for one Hz of detuning."""
        return self.period / self.carrier

    @property
    def settle(self):
        return 1 - math.exp(-2 * math.pi * self.pole * self.period)

    def delay(self, frequency):
        """z^-1 at the given frequencies in Hz."""
        return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * self.period)

    def controller(self, frequency):
        """Hz of ring frequency for one decision, both paths."""
        inverse = self.delay(frequency)
        trim = self.proportional * self.settle * inverse / (1 - (1 - self.settle) * inverse)
        accumulator = self.integral * inverse ** 2 / (1 - inverse)
        return trim + accumulator

    def loop_gain(self, frequency):
        return self.detector_gain * self.drift_per_hz * self.controller(frequency)

    def closed(self, frequency):
        """L / (1 + L): latch noise to drift (with the sign reversed) and the tracked share of a disturbance."""
        gain = self.loop_gain(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """1 / (1 + L): the share of a free-running frequency disturbance that the loop leaves."""
        return 1 / (1 + self.loop_gain(frequency))

    def ring_to_drift(self, frequency):
        """Drift in seconds at the reference edge for one Hz of free-running frequency disturbance."""
        return self.drift_per_hz * self.error(frequency)

    def latch_to_drift(self, frequency):
        """Drift in seconds at the reference edge for one second of input-referred latch noise."""
        return -self.closed(frequency)

    def bandwidth(self):
        return bandwidth(self.closed, self.f_ref)

    def step(self, cycles):
        """Detuning left, as a share of a free-running frequency step at period 0, over the given periods.

        The same recurrences as the loop gain, run in time, so a simulated step can be set beside them.
        """
        gain = self.detector_gain * self.drift_per_hz
        trim = accumulated = 0.0
        previous = 0.0
        left = np.empty(cycles)
        for k in range(cycles):
            left[k] = 1.0 + trim + accumulated
            decision = gain * left[k]
            trim += self.settle * (-self.proportional * decision - trim)
            accumulated -= self.integral * previous
            previous = decision
        return left


def bandwidth(transfer, f_ref, points=4000):
    """Highest frequency below f_ref / 2 at which |transfer| is still 1/√2 or more, refined by bisection."""
    grid = np.logspace(math.log10(f_ref) - 7, math.log10(f_ref / 2), points)
    level = np.abs(transfer(grid))
    above = np.nonzero(level >= 1 / math.sqrt(2))[0]
    if above.size == 0:
        raise ValueError("the closed loop is below -3 dB at every frequency")
    if above[-1] == points - 1:
        raise ValueError("the closed loop stays above -3 dB up to half the reference frequency")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(middle)) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)

