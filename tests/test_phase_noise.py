import numpy as np
import pytest

from model import phase_noise as pn
from model.phase_noise import PhaseNoiseError

F0 = 6.4e9
T_REF = 2.5e-9
LOW, HIGH = pn.BAND


# known answers

def test_white_fm_phase_noise_and_jitter():
    white = 1e-22
    frequency = pn.grid()
    timing = pn.free_running(frequency, white, 0.0)
    assert np.allclose(pn.dbc(timing, F0), pn.white_fm_dbc(frequency, white, F0))
    assert pn.white_fm_dbc([1e6], white, F0)[0] == pytest.approx(10 * np.log10(F0 ** 2 * white / 2e12))
    by_hand = np.sqrt(white / (4 * np.pi ** 2) * (1 / LOW - 1 / HIGH))
    assert pn.integrated(frequency, timing) == pytest.approx(by_hand, rel=1e-3)


def test_flat_phase_noise_integrates_to_known_jitter():
    level = -120.0
    frequency = pn.grid()
    timing = np.full(frequency.shape, 2 * 10 ** (level / 10) / (2 * np.pi * F0) ** 2)
    assert np.allclose(pn.dbc(timing, F0), level)
    by_hand = np.sqrt(2 * 10 ** (level / 10) * (HIGH - LOW)) / (2 * np.pi * F0)
    assert pn.integrated(frequency, timing) == pytest.approx(by_hand, rel=1e-4)


def test_sampled_white_holds_its_variance_up_to_half_the_rate():
    variance = (1e-12) ** 2
    frequency = pn.grid((LOW, 1 / T_REF / 2))
    jitter = pn.integrated(frequency, pn.sampled_white(frequency, variance, 1 / T_REF), (LOW, 1 / T_REF / 2))
    assert jitter ** 2 == pytest.approx(variance * (1 - 2 * LOW * T_REF), rel=1e-4)


def test_full_realignment_transfer():
    frequency = np.array([1e5, 1 / T_REF / 2])
    ring = pn.ring_transfer(frequency, 1.0, T_REF)
    assert ring[1] == pytest.approx(4.0)
    assert ring[0] == pytest.approx((2 * np.pi * 1e5 * T_REF) ** 2, rel=1e-4)
    assert np.allclose(pn.reference_transfer(frequency, 1.0, T_REF), 1.0)


def test_partial_realignment_transfer():
    rho = 0.5
    low, half = pn.ring_transfer(np.array([1e4, 1 / T_REF / 2]), rho, T_REF)
    assert low == pytest.approx((2 * np.pi * 1e4 * T_REF / rho) ** 2, rel=1e-4)
    assert half == pytest.approx(4 / (2 - rho) ** 2)
    reference = pn.reference_transfer(np.array([1e3, 1 / T_REF / 2]), rho, T_REF)
    assert reference[0] == pytest.approx(1.0, rel=1e-6)
    assert reference[1] == pytest.approx(rho ** 2 / (2 - rho) ** 2)


def test_ramp_weight_and_period_variance():
    assert pn.ramp_weight(1.0, 1) == pytest.approx(1.0)
    assert pn.ramp_weight(1.0, 10000) == pytest.approx(1 / 3, rel=1e-3)
    assert pn.ramp_weight(0.5, 2) == pytest.approx((0.75 ** 2 + 1) / 2)
    assert pn.period_variance(1e-22, 0.0, T_REF) == pytest.approx(1e-22 * T_REF / 2)
    assert pn.period_variance(0.0, 1e-12, T_REF) > 0


def test_edge_jitter_from_current_noise():
    white, window, current = 1e-22, 10e-12, 100e-6
    assert pn.edge_white(white, window, current) == pytest.approx(white * window / 2 / current ** 2)
    assert pn.edge_white(white, window, 2 * current) == pytest.approx(pn.edge_white(white, window, current) / 4)
    assert pn.edge_flicker(1e-16, window, current) == pytest.approx(1e-16 * (window / current) ** 2)


# fits and weighting

def test_white_and_flicker_fit_recovers_both():
    frequency = np.logspace(4, 9.7, 46)
    white, flicker = pn.white_and_flicker(frequency, 5e-22 + 3e-15 / frequency)
    assert white == pytest.approx(5e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-15, rel=1e-6)


def test_cyclostationary_weights_white_in_power_and_flicker_in_amplitude():
    white, flicker = pn.cyclostationary([1.0, 3.0], [4.0, 0.0])
    assert white == pytest.approx(2.0)
    assert flicker == pytest.approx(1.0)
    assert pn.cyclostationary([3.0, 1.0], [0.0, 4.0]) == pytest.approx((2.0, 1.0))


# realignment

@pytest.mark.parametrize("slope", [0.3, 1.0])
def test_realignment_is_slope_at_lock_point(slope):
    error = np.linspace(-0.5, 0.5, 41)
    assert pn.realignment(error, slope * (error - 0.05)) == pytest.approx(slope)


def test_realignment_picks_the_stable_crossing_nearest_zero():
    error = np.linspace(-0.5, 0.5, 101)
    correction = 0.1 * np.sin(2 * np.pi * error)
    assert pn.realignment(error, correction) == pytest.approx(0.2 * np.pi, rel=0.01)


def test_realignment_refuses_unstable_or_missing_lock():
    error = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(PhaseNoiseError):
        pn.realignment(error, -0.5 * error)
    with pytest.raises(PhaseNoiseError):
        pn.realignment(error, error * 0 + 0.1)
    with pytest.raises(PhaseNoiseError):
        pn.realignment(error, 2.5 * error)
    with pytest.raises(PhaseNoiseError):
        pn.realignment(error[::-1], error)


# realignment fitted to the pulses of a transient

RING_PERIOD = 156e-12


def pulses_at(rho, lock, errors=(-6e-12, 6e-12, -3e-12, 3e-12, 0.0)):
    """Phase (s, wrapped into a period) and correction of pulses at the given errors from a lock phase."""
    errors = np.asarray(errors)
    return (lock - errors) % RING_PERIOD, rho * errors


@pytest.mark.parametrize("rho", [0.45, 0.95])
@pytest.mark.parametrize("lock", [80e-12, 2e-12, 154e-12])
def test_fitted_realignment_known_answer(rho, lock):
    assert pn.fitted_realignment(*pulses_at(rho, lock), RING_PERIOD) == pytest.approx(rho, rel=1e-9)


def test_fitted_realignment_sign():
    # a correction that grows with the ring's phase pushes the ring away from the lock point
    phase, correction = pulses_at(0.9, 80e-12)
    with pytest.raises(PhaseNoiseError, match="unstable"):
        pn.fitted_realignment(phase, -correction, RING_PERIOD)


def test_fitted_realignment_refuses_a_slip_or_garbled_pulses():
    phase, correction = pulses_at(0.9, 80e-12)
    slipped = correction.copy()
    slipped[1] -= 4e-12
    with pytest.raises(PhaseNoiseError, match="not a line"):
        pn.fitted_realignment(phase, slipped, RING_PERIOD)
    with pytest.raises(PhaseNoiseError):
        pn.fitted_realignment(phase[:2], correction[:2], RING_PERIOD)
    with pytest.raises(PhaseNoiseError):
        pn.fitted_realignment(phase, correction[:-1], RING_PERIOD)
    with pytest.raises(PhaseNoiseError):
        pn.fitted_realignment(np.where(phase == phase[0], np.nan, phase), correction, RING_PERIOD)
    with pytest.raises(PhaseNoiseError, match="too little"):
        pn.fitted_realignment(np.full(5, 80e-12), correction, RING_PERIOD)
    with pytest.raises(PhaseNoiseError):
        pn.fitted_realignment(phase, correction, 0.0)


# composition

def loop(rho=1.0):
    return pn.Loop(carrier=F0, t_ref=T_REF, n=16, rho=rho, tracking_bandwidth=1e6)


def quiet(**given):
    values = dict(ring_white=0.0, ring_flicker=0.0, reference_white=0.0, reference_flicker=0.0, buffer_white=0.0,
                  buffer_flicker=0.0, latch_rms=0.0)
    values.update(given)
    return pn.Sources(**values)


def test_buffer_white_alone():
    variance = (0.5e-12) ** 2
    result = pn.jitter(quiet(buffer_white=variance), loop())
    assert result["buffer"] == pytest.approx(np.sqrt(2 * variance / F0 * (HIGH - LOW)), rel=1e-4)
    assert result["total"] == pytest.approx(result["buffer"])
    assert result["ring"] < 1e-100


def test_reference_follows_at_full_realignment():
    variance = (1e-12) ** 2
    result = pn.jitter(quiet(reference_white=variance), loop())
    assert result["reference"] == pytest.approx(np.sqrt(2 * variance * T_REF * (HIGH - LOW)), rel=1e-4)


def test_skip_adds_one_period_of_ring_noise_every_256_cycles():
    white = 1e-20
    result = pn.jitter(quiet(ring_white=white), loop())
    extra = white * T_REF / 2 / 256
    assert result["skip"] == pytest.approx(np.sqrt(2 * extra * T_REF * (HIGH - LOW)), rel=1e-3)
    assert result["total_servo_on"] ** 2 == pytest.approx(result["total"] ** 2 + result["skip"] ** 2, rel=1e-6)


def test_tracking_through_first_order_loop():
    rms = 0.2e-12
    result = pn.jitter(quiet(latch_rms=rms), loop())
    weight = pn.ramp_weight(1.0, 16)
    # integral of 1 / (1 + (f / B)^2) from LOW to HIGH is B (atan(HIGH / B) - atan(LOW / B))
    area = 1e6 * (np.arctan(HIGH / 1e6) - np.arctan(LOW / 1e6))
    assert result["tracking"] == pytest.approx(np.sqrt(weight * np.pi / 2 * rms ** 2 * 2 * T_REF * area), rel=1e-3)


# garbled inputs

@pytest.mark.parametrize("frequency, psd", [
    ([1e4, 1e5, np.nan], [1.0, 1.0, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, -1.0, 1.0]),
    ([1e4, 1e6, 1e5], [1.0, 1.0, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, np.nan, 1.0]),
    ([0.0, 1e5, 1e6], [1.0, 1.0, 1.0]),
    ([1e4, 1e5], [1.0, 1.0, 1.0]),
    ([1e4], [1.0]),
])
def test_garbled_spectra_raise(frequency, psd):
    with pytest.raises(PhaseNoiseError):
        pn.spectrum(frequency, psd)


def test_band_not_covered_raises():
    frequency = np.logspace(5, 8, 10)
    with pytest.raises(PhaseNoiseError):
        pn.integrated(frequency, np.ones(10))


def test_bad_parameters_raise():
    with pytest.raises(PhaseNoiseError):
        pn.edge_white(1e-22, 10e-12, 0.0)
    with pytest.raises(PhaseNoiseError):
        pn.cyclostationary([1.0, -1.0], [0.0, 0.0])
    with pytest.raises(PhaseNoiseError):
        pn.cyclostationary([1.0], [0.0, 0.0])
    with pytest.raises(PhaseNoiseError):
        pn.jitter(quiet(), loop(rho=2.5))
    with pytest.raises(PhaseNoiseError):
        pn.sampled_white(pn.grid(), np.nan, 1e9)


def test_tracking_model_replaces_first_order_loop():
    from model.tracking import Tracking

    rms = 0.2e-12
    tracking = Tracking(noise=rms, n=16, proportional=0.05e6, pole=30e6, integral=1.5e6 / 256)
    given = pn.Loop(carrier=F0, t_ref=T_REF, n=16, rho=1.0, tracking_bandwidth=1e6, tracking=tracking)
    frequency = pn.grid()
    part = pn.timing_psd(frequency, quiet(latch_rms=rms), given)["tracking"]
    closed = np.abs(tracking.closed(frequency)) ** 2
    expected = pn.ramp_weight(1.0, 16) * closed * 2 * T_REF * np.pi / 2 * rms ** 2
    assert np.allclose(part, expected, rtol=1e-9)
