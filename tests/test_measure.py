import numpy as np
import pytest

from msc import measure
from msc.measure import (MeasureError, band_figures, corrections, count_per_period, crossings,
                         decision_figures, duty_pct, power_mw, settling_ps, spur_dbc, static_phase_ps)

F_REF = 400e6
N = 16
T_RING = 1 / (N * F_REF)


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def square(t, period, duty, edge=5e-12, low=0.0, high=0.7):
    # trapezoid starting low, rising at the start of each period
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def locked_ring(correction_ps, periods=10, delay=3e-12):
    # Every ring period is T_RING except the one the pulse stretches or cuts.
    corrections_s = np.broadcast_to(np.asarray(correction_ps) * 1e-12, periods)
    ref = np.concatenate([[0], np.cumsum(N * T_RING + corrections_s)])
    ring = np.concatenate([r + delay + T_RING * np.arange(N) for r in ref])
    return ref, ring


def clock_edges(tie, periods=32, f_out=N * F_REF, start=17e-12):
    ideal = start + np.arange(periods * N) / f_out
    return ideal + tie(ideal)


# crossings

def test_crossings_sine():
    t = uneven_time(10e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    level = 0.35 + 0.15
    first = np.arcsin(0.5) / (2 * np.pi * 1e9)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    assert rises == pytest.approx(first + np.arange(10) * 1e-9, abs=1e-14)
    assert falls == pytest.approx(0.5e-9 - first + np.arange(10) * 1e-9, abs=1e-14)


def test_crossings_linear_interpolation():
    t = [0.0, 1.0, 3.0, 4.0]
    v = [0.0, 1.0, -1.0, -1.0]
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_touch_from_below_is_no_edge():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 0.0, 1.0, 0.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([2.5])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3.5])


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 1, 2], ["0", "high", "0"], "rise"),
    ([0], [0], "rise"),
])
def test_crossings_garbled(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


# edge counts

def test_count_per_period_half_open():
    counts = count_per_period([0, 1, 2, 3], [0.0, 0.5, 1.0, 2.5, 2.9, 3.0])
    assert list(counts) == [2, 1, 2]


def test_count_per_period_garbled():
    with pytest.raises(MeasureError):
        count_per_period([0, 2, 1], [0.5])
    with pytest.raises(MeasureError):
        count_per_period([0, 1, 2], [0.5, 0.4])
    with pytest.raises(MeasureError):
        count_per_period([0], [0.5])


# corrections

@pytest.mark.parametrize("correction_ps", [1.5, -0.6])
def test_corrections_sign_and_size(correction_ps):
    ref, ring = locked_ring(correction_ps)
    assert corrections(ref, ring, N) * 1e12 == pytest.approx(np.full(10, correction_ps), abs=1e-6)


def test_corrections_follow_each_period():
    steps = np.linspace(2.0, -1.0, 10)
    ref, ring = locked_ring(steps)
    assert corrections(ref, ring, N) * 1e12 == pytest.approx(steps, abs=1e-6)


def test_corrections_wrong_count():
    ref, ring = locked_ring(1.0)
    with pytest.raises(MeasureError, match="holds 16"):
        corrections(ref, ring, N - 1)
    with pytest.raises(MeasureError, match="period 4"):
        corrections(ref, np.delete(ring, 4 * N + 7), N)


def test_corrections_missing_last_edge():
    ref, ring = locked_ring(1.0)
    with pytest.raises(MeasureError, match="after its end"):
        corrections(ref, ring[ring < ref[-1]], N)


def test_corrections_garbled():
    ref, ring = locked_ring(1.0)
    with pytest.raises(MeasureError):
        corrections(ref, ring, 2)
    with pytest.raises(MeasureError):
        corrections(ref, ring, 16.0)
    with pytest.raises(MeasureError):
        corrections(ref, ring[::-1], N)


# settling and static phase

@pytest.mark.parametrize("order", [1, -1])
def test_settling_both_orders(order):
    values = np.array([1.0, 1.2, 0.8, 1.0, 1.5, 1.5, 1.4, 1.6])[::order] * 1e-12
    assert settling_ps(values) == pytest.approx(0.5)


def test_settling_odd_length_drops_middle():
    assert settling_ps(np.array([1.0, 9.0, 2.0]) * 1e-12) == pytest.approx(1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_static_phase(sign):
    values = sign * np.array([0.5, 1.0, 1.5, 3.0]) * 1e-12
    assert static_phase_ps(values) == pytest.approx(1.5)


def test_settling_and_static_garbled():
    with pytest.raises(MeasureError):
        settling_ps([1e-12])
    with pytest.raises(MeasureError):
        static_phase_ps([])
    with pytest.raises(MeasureError):
        static_phase_ps([1e-12, np.nan])


# spur

@pytest.mark.parametrize("beta, offset", [(0.02, 0.0), (0.004, 1.1)])
def test_spur_phase_modulation(beta, offset):
    f_out = N * F_REF
    edges = clock_edges(lambda t: beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * F_REF * t + offset))
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.01)


def test_spur_sawtooth():
    # Sixteen samples per sawtooth raise the fundamental by 0.06 dB over the continuous one.
    edges = clock_edges(lambda t: 1e-12 * (np.mod(t * F_REF, 1) - 0.5))
    assert spur_dbc(edges, F_REF) == pytest.approx(-43.9, abs=0.1)


def test_spur_ignores_offset_drift_and_harmonic():
    beta = 0.01
    f_out = N * F_REF * (1 + 1e-6)
    tie = lambda t: (beta / (2 * np.pi * f_out) * np.cos(2 * np.pi * F_REF * t)
                     + 1e-12 * np.sin(4 * np.pi * F_REF * t))
    edges = clock_edges(tie, f_out=f_out, start=1.3e-6)
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.01)


def test_spur_closed_window_accepted():
    edges = clock_edges(lambda t: 1e-13 * np.sin(2 * np.pi * F_REF * t))
    extended = np.append(edges, 2 * edges[-1] - edges[-2])
    assert spur_dbc(extended, F_REF) == pytest.approx(spur_dbc(edges, F_REF), abs=0.05)


def test_spur_garbled():
    edges = clock_edges(lambda t: 1e-13 * np.sin(2 * np.pi * F_REF * t))
    with pytest.raises(MeasureError, match="whole number"):
        spur_dbc(edges[:-5], F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 0)
    with pytest.raises(MeasureError):
        spur_dbc(edges[::-1], F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(np.where(np.arange(edges.size) == 9, np.nan, edges), F_REF)


# duty

@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_duty_known(duty):
    t = uneven_time(8 * 156.25e-12 + 40e-12, 9000)
    v = square(t, 156.25e-12, duty)
    assert duty_pct(t, v, 0.35) == pytest.approx(duty * 100, abs=0.05)
    assert duty_pct(t, 0.7 - v, 0.35) == pytest.approx(100 - duty * 100, abs=0.05)


def test_duty_averages_whole_cycles():
    # high times of 40 and 60 ps in two 100 ps cycles, and a trailing cycle left out
    t = np.array([0, 10, 40, 50, 100, 110, 160, 170, 200, 210, 230, 240, 250]) * 1e-12
    v = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0.0])
    assert duty_pct(t, v, 0.5) == pytest.approx(50.0)


def test_duty_garbled():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        duty_pct(t, np.full(100, 0.7), 0.35)
    with pytest.raises(MeasureError):
        duty_pct(t, square(t, 1.5e-9, 0.5), 0.35)
    with pytest.raises(MeasureError):
        duty_pct(t, square(t, 0.2e-9, 0.5)[:-1], 0.35)


# power

def test_power_trapezoid_on_uneven_steps():
    # Dense samples in the first nanosecond would pull a plain mean of samples toward 2 mA.
    t = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 4e-9, 30)])
    current = np.where(t <= 1e-9, -2e-3, -1e-3)
    charge = 2e-3 * 1e-9 + 1.5e-3 * 0.1e-9 + 1e-3 * 2.9e-9
    assert power_mw(t, current, 0.7, 0, 4e-9) == pytest.approx(0.7 * charge / 4e-9 * 1e3, rel=1e-9)


def test_power_window_between_samples():
    t = uneven_time(10e-9, 57)
    current = -1e-3 * t / 10e-9
    assert power_mw(t, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(0.7 * 0.5, rel=1e-9)
    assert power_mw(t, current, 0.7, 0, 10e-9 * (1 + 1e-12)) == pytest.approx(0.7 * 0.5, rel=1e-9)
    assert power_mw(t, current, 0.7, 8e-9, 10e-9) == pytest.approx(0.7 * 0.9, rel=1e-9)


def test_power_garbled():
    t = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(MeasureError, match="negative"):
        power_mw(t, -current, 0.7, 0, 1e-9)
    with pytest.raises(MeasureError):
        power_mw(t, current, 0.7, 0, 2e-9)
    with pytest.raises(MeasureError):
        power_mw(t, current, 0.7, 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        power_mw(t, current[:-1], 0.7, 0, 1e-9)
    with pytest.raises(MeasureError):
        power_mw(t, current, 0, 0, 1e-9)
    with pytest.raises(MeasureError):
        power_mw(t, np.where(t > 0.5e-9, np.nan, current), 0.7, 0, 1e-9)


# decisions

def test_decisions_fast_ring():
    bits = [1, 1, 1, 0, 1, 1, 1, 1, 0, 1]
    figures = decision_figures(bits, +1)
    assert figures.share == pytest.approx(7 / 8)
    assert figures.first_miss == 3
    share, first_miss = decision_figures(bits, -1)
    assert share == pytest.approx(1 / 8)
    assert first_miss == 0


def test_decisions_slow_ring():
    bits = [0] * 11 + [1, 0]
    assert decision_figures(bits, -1) == (1.0, 11)
    assert decision_figures([0] * 8, -1) == (1.0, None)
    assert decision_figures([0] * 8, +1) == (0.0, 0)


def test_decisions_garbled():
    with pytest.raises(MeasureError):
        decision_figures([1] * 7, +1)
    with pytest.raises(MeasureError):
        decision_figures([1] * 7 + [2], +1)
    with pytest.raises(MeasureError):
        decision_figures([1] * 8, 0)


# bands

def bank(worst=None, narrow=None):
    f_low = 9.6 * 0.95 ** np.arange(16)
    f_high = f_low * 1.12
    if worst is not None:
        f_high[worst + 1] = f_low[worst] + 0.25 * (f_low[worst] - f_low[worst + 1])
    if narrow is not None:
        f_high[narrow] = f_low[narrow] + 1.3 * (f_low[narrow - 1] - f_low[narrow])
    return f_low, f_high


def test_bands_known():
    f_low, f_high = bank()
    figures = band_figures(f_low, f_high)
    step = f_low[:-1] - f_low[1:]
    assert figures["f_low_ghz"] == pytest.approx(f_low[15])
    assert figures["f_high_ghz"] == pytest.approx(f_high[0])
    assert figures["step_ghz"] == pytest.approx(step)
    assert figures["step_ghz"][0] == pytest.approx(0.48)
    assert figures["overlap_steps"][0] == pytest.approx((9.12 * 1.12 - 9.6) / 0.48)
    assert figures["span_steps"][0] == pytest.approx(9.12 * 0.12 / 0.48)
    assert figures["overlap_min_steps"] == pytest.approx(figures["overlap_steps"].min())
    assert figures["dac_span_steps"] == pytest.approx(9.12 * 0.12 / 0.48)


@pytest.mark.parametrize("first, second", [(2, 12), (12, 2)])
def test_bands_worst_pair_either_order(first, second):
    f_low, f_high = bank(worst=first)
    f_high[second + 1] = f_low[second] + 0.4 * (f_low[second] - f_low[second + 1])
    figures = band_figures(f_low, f_high)
    assert figures["overlap_min_steps"] == pytest.approx(0.25)
    assert int(np.argmin(figures["overlap_steps"])) == first


@pytest.mark.parametrize("narrow", [3, 14])
def test_bands_narrowest_span(narrow):
    f_low, f_high = bank(narrow=narrow)
    figures = band_figures(f_low, f_high)
    assert figures["dac_span_steps"] == pytest.approx(1.3)
    assert int(np.argmin(figures["span_steps"])) == narrow - 1


def test_bands_extremes_not_taken_from_ends():
    f_low, f_high = bank()
    f_low[15] = f_low[14] - 0.01
    f_high[3] = 20.0
    figures = band_figures(f_low, f_high)
    assert figures["f_high_ghz"] == 20.0
    assert figures["f_low_ghz"] == pytest.approx(f_low[15])


def test_bands_garbled():
    f_low, f_high = bank()
    with pytest.raises(MeasureError, match="order"):
        band_figures(f_low[::-1], f_high[::-1])
    flat = f_low.copy()
    flat[6] = flat[7]
    with pytest.raises(MeasureError, match="order"):
        band_figures(flat, f_high)
    with pytest.raises(MeasureError, match="15 bands"):
        band_figures(f_low[:15], f_high[:15])
    with pytest.raises(MeasureError):
        band_figures(f_low, f_high[:15])
    with pytest.raises(MeasureError):
        band_figures(f_low, np.where(np.arange(16) == 4, np.nan, f_high))


# loop-run helpers

from msc.measure import code_at, delays_after, free_phase, wrap


def test_delays_after_known():
    ref = np.array([0.0, 2.5e-9, 5.0e-9])
    edges = np.array([0.1e-9, 1.0e-9, 2.62e-9, 4.9e-9, 5.0e-9])
    assert np.allclose(delays_after(ref, edges), [0.1e-9, 0.12e-9, 0.0])


def test_delays_after_missing_edge():
    with pytest.raises(MeasureError):
        delays_after([0.0, 3e-9], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        delays_after([0.0], [])


def test_free_phase_known():
    edges = 0.3e-9 + 156e-12 * np.arange(20)
    offset, period = free_phase(edges, 0.0, 2.0e-9, 2.0e-9)
    assert period == pytest.approx(156e-12)
    last = edges[edges < 2.0e-9][-1]
    assert offset == pytest.approx((last - 2.0e-9) % 156e-12)
    assert 0 <= offset < period


def test_free_phase_too_few():
    with pytest.raises(MeasureError):
        free_phase(np.array([1e-9, 1.2e-9, 1.4e-9]), 0, 2e-9, 2e-9)


@pytest.mark.parametrize("value, expected", [(10.0, 10.0), (90.0, -66.0), (-90.0, 66.0), (156.0, 0.0)])
def test_wrap(value, expected):
    assert wrap(value, 156.0) == pytest.approx(expected)


def test_wrap_garbled():
    with pytest.raises(MeasureError):
        wrap(1.0, 0.0)
    with pytest.raises(MeasureError):
        wrap(float("nan"), 1.0)


def test_code_at_bit_order():
    t = np.array([0.0, 1.0, 2.0])
    low, high = np.zeros(3), np.full(3, 0.7)
    # 0b110 = 6: the first pin is the LSB
    assert list(code_at(t, [low, high, high], [0.5, 1.5], 0.35)) == [6, 6]
    assert list(code_at(t, [high, low, low], [0.5], 0.35)) == [1]


def test_code_at_changes_in_time():
    t = np.array([0.0, 1.0, 1.01, 2.0])
    rising = np.array([0.0, 0.0, 0.7, 0.7])
    assert list(code_at(t, [rising], [0.5, 1.5], 0.35)) == [0, 1]


def test_code_at_garbled():
    t = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        code_at(t, [], [0.5], 0.35)
    with pytest.raises(MeasureError):
        code_at(t, [np.array([0.0, np.nan])], [0.5], 0.35)
    with pytest.raises(MeasureError):
        code_at(t, [np.zeros(2)], [3.0], 0.35)


from msc.measure import held_phase


def test_held_phase_on_target_is_zero():
    assert held_phase(6.4e9, 300.0, 1.6e6, 16, 2.5e-9) == pytest.approx(0.0, abs=1e-18)


def test_held_phase_known_size_and_fraction():
    # 0.8 MHz fast at 6.4 GHz over 2.5 ns is 0.3125 ps, 1.6 MHz slow is -0.625 ps
    assert held_phase(6.4e9, 300.5, 1.6e6, 16, 2.5e-9) == pytest.approx(0.3125e-12, rel=1e-3)
    assert held_phase(6.4e9 - 1.6e6, 300.0, 1.6e6, 16, 2.5e-9) == pytest.approx(-0.625e-12, rel=1e-3)


def test_held_phase_garbled():
    with pytest.raises(MeasureError):
        held_phase(0.0, 300.0, 1.6e6, 16, 2.5e-9)
    with pytest.raises(MeasureError):
        held_phase(6.4e9, float("nan"), 1.6e6, 16, 2.5e-9)


def test_bracket_known_answer_in_either_order():
    from msc import measure

    values = np.array([-3.0, -1.5, 0.0, 1.5, 3.0])
    early = np.array([0, 0, 1, 1, 1])
    assert measure.bracket(values, early) == (1, 2)
    assert measure.bracket(values[::-1], early[::-1]) == (3, 2)
    with pytest.raises(measure.MeasureError):
        measure.bracket(values, np.ones(5))
    with pytest.raises(measure.MeasureError):
        measure.bracket([0.0], [1])


# ring edges with hysteresis

def test_falls_with_hysteresis_known_answer():
    period = 156e-12
    t = np.arange(0, 10 * period, 0.5e-12)
    v = 0.4 * np.sin(2 * np.pi * t / period)
    falls = measure.falls_with_hysteresis(t, v, 0.07)
    # sin falls through 0 at half periods
    assert falls == pytest.approx(period / 2 + period * np.arange(10), abs=0.05e-12)
    # the rises are the falls of the negated wave, half a period away
    rises = measure.falls_with_hysteresis(t, -v, 0.07)
    assert rises == pytest.approx(period * np.arange(1, 10), abs=0.05e-12)


def test_a_touch_near_zero_is_no_edge():
    period = 156e-12
    t = np.arange(0, 4 * period, 0.5e-12)
    v = 0.4 * np.sin(2 * np.pi * t / period)
    # after the second fall the wave comes back to +2 mV and falls again, as when a pulse pins both nodes
    touch = (t > 1.5 * period + 5e-12) & (t < 1.5 * period + 15e-12)
    v[touch] = 0.002
    plain = measure.crossings(t, v, 0.0, "fall")
    held = measure.falls_with_hysteresis(t, v, 0.07)
    assert plain.size == held.size + 1
    assert held == pytest.approx(period / 2 + period * np.arange(4), abs=0.05e-12)


def test_falls_with_hysteresis_garbled():
    t = np.arange(0, 1e-9, 1e-12)
    v = 0.4 * np.sin(2 * np.pi * t / 156e-12)
    for band in (0.0, -0.1, float("nan"), "wide"):
        with pytest.raises(MeasureError):
            measure.falls_with_hysteresis(t, v, band)
    with pytest.raises(MeasureError):
        measure.falls_with_hysteresis(t, v[:-1], 0.07)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        measure.falls_with_hysteresis(t, broken, 0.07)
