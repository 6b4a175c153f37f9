import math

import numpy as np
import pytest

from model.tracking import BANG_BANG, Tracking, bandwidth

F_REF = 400e6
T = 1 / F_REF


def first_order(gain):
    """k z^-1 / (1 - (1 - k) z^-1), the closed loop of an integrator with loop gain k a period."""
    def transfer(frequency):
        inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * T)
        return gain * inverse / (1 - (1 - gain) * inverse)
    return transfer


def first_order_corner(gain):
    # |1 - (1 - k) e^-jw|^2 = 2 k^2
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    return math.acos(cosine) / (2 * math.pi * T)


@pytest.mark.parametrize("gain", [0.01, 0.05, 0.2])
def test_bandwidth_of_a_first_order_loop(gain):
    assert bandwidth(first_order(gain), F_REF) == pytest.approx(first_order_corner(gain), rel=1e-6)


def test_bandwidth_of_a_loop_flat_to_nyquist_raises():
    with pytest.raises(ValueError):
        bandwidth(lambda frequency: np.ones_like(np.asarray(frequency, dtype=float)), F_REF)


def integral_only(noise, integral=6e3):
    return Tracking(noise=noise, n=16, proportional=0.0, pole=30e6, integral=integral)


def test_integral_loop_matches_its_small_gain_corner():
    loop = integral_only(0.2e-12)
    gain = BANG_BANG / 0.2e-12 * T / (16 * F_REF) * 6e3
    assert loop.bandwidth() == pytest.approx(gain * F_REF / (2 * math.pi), rel=0.05)


def test_half_the_noise_doubles_the_bandwidth():
    assert integral_only(0.1e-12).bandwidth() / integral_only(0.2e-12).bandwidth() == pytest.approx(2, rel=0.05)


def test_transfers_at_low_and_high_frequency():
    loop = Tracking(noise=0.1e-12, n=16, proportional=7e3, pole=30e6, integral=6e3)
    assert abs(loop.error(1e3)) < 0.01
    assert loop.latch_to_drift(1e3).real == pytest.approx(-1, abs=0.01)
    assert abs(loop.ring_to_drift(190e6)) == pytest.approx(T / (16 * F_REF), rel=0.2)
    assert abs(loop.closed(1e3) + loop.error(1e3) - 1) < 1e-12


def test_step_response_follows_the_loop_gain():
    loop = integral_only(0.2e-12)
    left = loop.step(4000)
    assert left[0] == 1 and left[1] == 1 and left[2] < 1
    # a first-order loop falls to 1/e after 1 / (2 pi f_3dB T) periods
    settled = np.argmax(left <= 1 / math.e)
    assert settled == pytest.approx(1 / (2 * math.pi * loop.bandwidth() * T), rel=0.05)
    assert left[-1] == pytest.approx(0, abs=1e-3)


def test_dither_gain_meets_both_limits():
    quiet = integral_only(0.2e-12)
    small = Tracking(noise=0.2e-12, n=16, proportional=0.0, pole=30e6, integral=6e3, dither=1e-16)
    large = Tracking(noise=0.01e-12, n=16, proportional=0.0, pole=30e6, integral=6e3, dither=0.5e-12)
    assert small.detector_gain == pytest.approx(quiet.detector_gain, rel=1e-6)
    assert large.detector_gain == pytest.approx(1 / 0.5e-12, rel=1e-6)


def test_dither_of_three_sigma_gains_a_known_share():
    # erf(3 / sqrt 2) / (3 sigma) against sqrt(2 / pi) / sigma
    loop = Tracking(noise=0.1e-12, n=16, proportional=0.0, pole=30e6, integral=6e3, dither=0.3e-12)
    assert loop.detector_gain * 0.1e-12 == pytest.approx(0.99730 / 3, rel=1e-4)


def test_gain_factor_scales_the_detector_gain_with_and_without_dither():
    for dither in (0.0, 0.3e-12):
        loop = Tracking(noise=0.1e-12, n=16, proportional=0.0, pole=30e6, integral=6e3, dither=dither)
        doubled = Tracking(noise=0.1e-12, n=16, proportional=0.0, pole=30e6, integral=6e3, dither=dither, gain_factor=2)
        assert doubled.detector_gain == pytest.approx(2 * loop.detector_gain, rel=1e-12)
