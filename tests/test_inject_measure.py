import numpy as np
import pytest

from msc.measure import (MeasureError, first_after, flip_point, latch_flip, lock_limit, peaks, phase_error,
                         phase_gain, settled_on_drift,
                         pulse_response, response_null, skew_figures, span_margin_pct, split_times)

T_RING = 156e-12
PULSE = 20e-12


def pulsed_ring(shifts, first=1e-9, spacing=16, free=8):
    """Ring edges with one pulse every spacing periods, each pulse moving the edges after it by its shift."""
    edges, starts, releases = [], [], []
    time = first
    for shift in shifts:
        edges += list(time + T_RING * np.arange(free))
        start = time + (free - 1) * T_RING + 0.3 * T_RING
        starts.append(start)
        releases.append(start + PULSE)
        time += free * T_RING + shift
    edges += list(time + T_RING * np.arange(free))
    return np.array(edges), np.array(starts), np.array(releases)


# pulse response

@pytest.mark.parametrize("shift_ps", [3.0, -7.5])
def test_pulse_response_sign_and_size(shift_ps):
    edges, starts, releases = pulsed_ring([shift_ps * 1e-12] * 4)
    response = pulse_response(edges, starts, releases)
    assert response.correction * 1e12 == pytest.approx(np.full(4, shift_ps), abs=1e-6)
    assert response.period == pytest.approx(np.full(4, T_RING), rel=1e-9)
    # the free ring's next edge falls 0.7 of a period after the start, 0.7 T - 20 ps after the release
    assert response.phase == pytest.approx(np.full(4, 0.7 * T_RING - PULSE), abs=1e-18)


def test_pulse_response_follows_each_pulse():
    shifts = np.array([5.0, -2.0, 60.0, -70.0]) * 1e-12
    edges, starts, releases = pulsed_ring(shifts)
    assert pulse_response(edges, starts, releases).correction == pytest.approx(shifts, abs=1e-18)


def test_pulse_response_wraps_a_slip():
    # a shift of 0.9 period looks like a correction of -0.1 period
    edges, starts, releases = pulsed_ring([0.9 * T_RING])
    assert pulse_response(edges, starts, releases).correction[0] == pytest.approx(-0.1 * T_RING, abs=1e-18)


def test_pulse_response_garbled():
    edges, starts, releases = pulsed_ring([1e-12] * 3)
    with pytest.raises(MeasureError, match="start and a later release"):
        pulse_response(edges, starts, starts - 1e-12)
    with pytest.raises(MeasureError, match="fewer than"):
        pulse_response(edges[6:], starts, releases)
    with pytest.raises(MeasureError, match="no ring edge"):
        pulse_response(edges[edges < releases[-1]], starts, releases)
    with pytest.raises(MeasureError):
        pulse_response(edges[::-1], starts, releases)
    with pytest.raises(MeasureError):
        pulse_response(edges, starts, releases, fit=1)


# null and phase error

@pytest.mark.parametrize("order", [1, -1])
def test_response_null_full_realignment(order):
    # correction = 0.9 * (null - phase), sampled unevenly and in either order
    phase = np.array([10.0, 31.0, 47.0, 52.0, 80.0])[::order]
    assert response_null(phase, 0.9 * (50.0 - phase)) == pytest.approx(50.0)


def test_response_null_takes_the_smallest_step():
    # a pulse that falls behind leaves the correction flat, then it passes zero again further on
    phase = np.array([0.0, 20.0, 40.0, 60.0, 80.0, 100.0])
    correction = np.array([30.0, 10.0, -10.0, 5.0, -60.0, -70.0])
    assert response_null(phase, correction) == pytest.approx(30.0)


def test_response_null_garbled():
    with pytest.raises(MeasureError, match="never passes"):
        response_null([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        response_null([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        response_null([1.0, np.nan], [1.0, -1.0])


def test_phase_error_sign_and_wrap():
    assert phase_error([40.0, 60.0, 140.0], 50.0, 100.0) == pytest.approx([10.0, -10.0, 10.0])
    with pytest.raises(MeasureError):
        phase_error([1.0], 0.0, 0.0)


# decisions

@pytest.mark.parametrize("order", [1, -1])
def test_flip_point_midway(order):
    values = np.array([-6.0, -3.0, 1.0, 4.0])[::order]
    early = np.array([0, 0, 1, 1])[::order]
    assert flip_point(values, early) == pytest.approx(-1.0)


@pytest.mark.parametrize("early", [[0, 0, 0], [1, 1, 1], [0, 1, 0], [1, 0, 0], [0, 2, 1]])
def test_flip_point_needs_one_turn(early):
    with pytest.raises(MeasureError):
        flip_point([1.0, 2.0, 3.0], early)


def test_flip_point_garbled():
    with pytest.raises(MeasureError):
        flip_point([1.0, 1.0], [0, 1])
    with pytest.raises(MeasureError):
        flip_point([1.0, 2.0], [0])


# lock range

@pytest.mark.parametrize("sign", [1, -1])
def test_lock_limit_last_locked(sign):
    detuning = sign * np.array([1.0, 1.5, 2.0, 2.4, 2.8])
    assert lock_limit(detuning, [1, 1, 1, 0, 1]) == pytest.approx(2.0)
    assert lock_limit(detuning, [1, 1, 1, 1, 1]) == pytest.approx(2.8)
    assert lock_limit(detuning, [0, 1, 1, 1, 1]) == 0.0


def test_lock_limit_garbled():
    with pytest.raises(MeasureError):
        lock_limit([1.0, -1.5], [1, 1])
    with pytest.raises(MeasureError):
        lock_limit([2.0, 1.5], [1, 1])
    with pytest.raises(MeasureError):
        lock_limit([1.0, 1.5], [1, 2])
    with pytest.raises(MeasureError):
        lock_limit([1.0, 1.5], [1])


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_on_drift_share_and_floor(sign):
    drift = sign * np.array([40.0, 40.0, 40.0, 40.0, 2.0, 2.0])
    correction = sign * np.array([40.0, 28.0, 26.0, 60.0, -1.4, 5.4])
    # a quarter of 40 ps plus 3 ps allows a shortfall of 13 ps, and 3.5 ps at a drift of 2 ps
    assert list(settled_on_drift(correction, drift, 0.25, 3.0)) == [1, 1, 0, 1, 1, 1]
    assert list(settled_on_drift(correction, drift, 0.0, 0.0)) == [1, 0, 0, 1, 0, 1]


def test_settled_on_drift_takes_off_the_offset():
    # with -6 ps left at zero drift, -42 ps against a drift of -29 ps overshoots and -20 ps falls short
    assert list(settled_on_drift([-42.0, -20.0], [-29.0, -29.0], 0.25, 3.0, offset=-6.0)) == [1, 0]
    assert list(settled_on_drift([-42.0, -10.0], [-29.0, -29.0], 0.25, 3.0, offset=6.0)) == [1, 0]
    assert list(settled_on_drift([-30.0], [-29.0], 0.25, 3.0, offset=-12.0)) == [0]


def test_settled_on_drift_garbled():
    with pytest.raises(MeasureError):
        settled_on_drift([1.0], [1.0, 2.0], 0.25, 3.0)
    with pytest.raises(MeasureError):
        settled_on_drift([1.0], [np.nan], 0.25, 3.0)
    with pytest.raises(MeasureError):
        settled_on_drift([1.0], [1.0], -0.25, 3.0)
    with pytest.raises(MeasureError):
        settled_on_drift([1.0], [1.0], 0.25, 3.0, offset="none")


# SKEW bank

def test_skew_figures_largest_step_and_span():
    codes = [0, 1, 63, 64, 127, 128, 255]
    delays = [0.0, 0.25, 15.75, 16.3, 31.75, 31.9, 63.75]
    step, span = skew_figures(codes, delays)
    assert step == pytest.approx(0.55)
    assert span == pytest.approx(63.75)


def test_skew_figures_both_orders_of_the_large_step():
    assert skew_figures([0, 1, 2, 255], [0.0, 0.5, 0.6, 60.0])[0] == pytest.approx(0.5)
    assert skew_figures([0, 1, 2, 255], [0.0, 0.1, 0.6, 60.0])[0] == pytest.approx(0.5)


def test_skew_figures_garbled():
    with pytest.raises(MeasureError, match="delay LCLK"):
        skew_figures([0, 1, 255], [0.0, -0.25, -60.0])
    with pytest.raises(MeasureError, match="adjacent"):
        skew_figures([0, 128, 255], [0.0, 30.0, 60.0])
    with pytest.raises(MeasureError):
        skew_figures([0, 1, 200], [0.0, 0.25, 50.0])
    with pytest.raises(MeasureError):
        skew_figures([0, 1.5, 255], [0.0, 0.25, 60.0])


@pytest.mark.parametrize("low, high", [(100.0, 150.0), (106.0, 156.0)])
def test_span_margin_takes_the_wider_side(low, high):
    # 28 codes needed on the wider side in both cases
    assert span_margin_pct(low, high) == pytest.approx((127.5 / 28 - 1) * 100)


def test_span_margin_garbled():
    with pytest.raises(MeasureError):
        span_margin_pct(150.0, 100.0)
    with pytest.raises(MeasureError):
        span_margin_pct(128.0, 128.0)


# latch timing and pulses

def test_split_times_interpolates_the_later_condition():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    a = np.array([0.0, 0.2, 0.5, 0.8, 0.8])
    b = np.array([0.0, 0.2, 0.2, 0.05, 0.0])
    # a passes 0.63 at 2.43, b passes 0.07 at 2.87, so they are split from 2.87 on
    assert split_times(t, a, b, [0.5], 4.0, 0.63, 0.07) == pytest.approx([2 + 0.13 / 0.15])
    assert split_times(t, b, a, [0.5], 4.0, 0.63, 0.07) == pytest.approx([2 + 0.13 / 0.15])


def test_split_times_missing():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="within"):
        split_times(t, t * 0.5, t * 0.4, [0.0], 1.0, 0.63, 0.07)
    with pytest.raises(MeasureError):
        split_times(t, t[:-1], t, [0.0], 1.0, 0.63, 0.07)
    with pytest.raises(MeasureError):
        split_times(t, t, t, [0.0], 1.0, 0.07, 0.63)


def test_first_after_and_peaks():
    t = np.linspace(0, 10, 1001)
    v = np.where((t % 5) < 1, 0.7, 0.0)
    assert first_after(t, v, 0.35, "rise", [4.0], 2.0) == pytest.approx([5.0], abs=0.01)
    assert first_after(t, v, 0.35, "fall", [0.5], 2.0) == pytest.approx([1.0], abs=0.01)
    assert peaks(t, v, [(0.0, 2.0), (2.0, 4.9)]) == pytest.approx([0.7, 0.0])
    with pytest.raises(MeasureError):
        first_after(t, v, 0.35, "rise", [2.0], 2.0)
    with pytest.raises(MeasureError):
        peaks(t, v, [(11.0, 12.0)])


# latch flip from the regenerating outputs

def regenerating(flip, values, tau=3e-12, gain=0.02, clock_spacing=1e-9):
    """Output difference of a latch clocked at each spacing, growing as exp(t/tau) from gain*(flip - value)."""
    t = np.arange(0, clock_spacing * len(values), 0.1e-12)
    clocks = 0.2e-9 + clock_spacing * np.arange(len(values))
    difference = np.zeros_like(t)
    for clock, value in zip(clocks, values):
        inside = (t >= clock) & (t < clock + 0.5e-9)
        grown = gain * (flip - value) * np.exp((t[inside] - clock) / tau)
        difference[inside] = np.clip(grown, -0.7, 0.7)
    return t, difference, clocks


@pytest.mark.parametrize("order", [1, -1])
def test_latch_flip_interpolates_between_the_nearest(order):
    values = np.array([-4.0, -1.0, 3.0, 6.0])[::order]
    early = (values > 0.5).astype(int)
    t, difference, clocks = regenerating(0.5, values)
    assert latch_flip(values, early, t, difference, clocks, 0.1) == pytest.approx(0.5, abs=0.01)


def test_latch_flip_off_centre():
    values = np.array([-2.0, 2.0])
    t, difference, clocks = regenerating(1.5, values)
    assert latch_flip(values, [0, 1], t, difference, clocks, 0.1) == pytest.approx(1.5, abs=0.01)


def test_latch_flip_midway_when_readings_share_a_sign():
    values = np.array([-2.0, 3.0])
    t, difference, clocks = regenerating(1.5, values)
    assert latch_flip(values, [0, 1], t, np.abs(difference), clocks, 0.1) == pytest.approx(0.5)


def test_latch_flip_garbled():
    values = np.array([-2.0, 2.0])
    t, difference, clocks = regenerating(0.0, values)
    with pytest.raises(MeasureError):
        latch_flip(values, [0, 1], t, difference[:-1], clocks, 0.1)
    with pytest.raises(MeasureError):
        latch_flip(values, [1, 1], t, difference, clocks, 0.1)
    with pytest.raises(MeasureError):
        latch_flip(values, [0, 1], t, difference, clocks[:1], 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_phase_gain_sign_and_size(order):
    drifts = np.array([-6.0, 0.0, 5.0, 9.0])[::order]
    phase = 40.0 - 1.25 * drifts
    assert phase_gain(drifts, phase) == pytest.approx(1.25)


def test_phase_gain_garbled():
    with pytest.raises(MeasureError, match="does not advance"):
        phase_gain([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        phase_gain([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        phase_gain([1.0, 2.0], [1.0])
