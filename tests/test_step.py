import numpy as np
import pytest

from model import step

F = 6.4e9
LSB = 1.9e6


def half_table():
    """A pulse that takes away half of any phase error, in ps at 6.4 GHz."""
    errors = np.linspace(-70, 70, 15)
    return np.column_stack([errors, errors / 2])


def full_table():
    errors = np.linspace(-70, 70, 15)
    return np.column_stack([errors, errors])


def test_half_correction_halves_a_late_step_each_cycle():
    # the first edge comes before its pulse, so it shows the whole step
    injection = step.measured_injection(half_table(), F)
    response = step.phase_step(injection, F, LSB, 20e-12, pump=False, after=4)
    assert response == pytest.approx([-20, -10, -5, -2.5], abs=1e-6)


def test_an_early_step_gives_the_other_sign():
    injection = step.measured_injection(half_table(), F)
    response = step.phase_step(injection, F, LSB, -20e-12, pump=False, after=2)
    assert response == pytest.approx([20, 10], abs=1e-6)


def test_full_realignment_leaves_nothing():
    injection = step.measured_injection(full_table(), F)
    expected = np.zeros(8)
    expected[0] = -20
    assert step.phase_step(injection, F, LSB, 20e-12, pump=False) == pytest.approx(expected, abs=1e-9)


def test_proportional_path_moves_the_response_only_slightly():
    injection = step.measured_injection(half_table(), F)
    quiet = step.phase_step(injection, F, LSB, 20e-12, pump=False)
    pumped = step.phase_step(injection, F, LSB, 20e-12, pump=True)
    assert np.max(np.abs(pumped - quiet)) < 0.5


def test_frequency_step_drift_has_the_step_sign():
    injection = step.measured_injection(half_table(), F)
    faster = step.frequency_step(injection, F, LSB, 0.005, pump=False, after=3)
    slower = step.frequency_step(injection, F, LSB, -0.005, pump=False, after=3)
    # 0.5% of 2.5 ns is 12.5 ps of drift a period
    assert faster[0] == pytest.approx(12.5, rel=0.01)
    assert slower[0] == pytest.approx(-12.5, rel=0.01)


def test_agreement_is_the_largest_difference_in_both_orders():
    transistors = np.array([-10.0, -5.0, -2.0])
    assert step.agreement_pct([-9.0, -5.0, -3.0], transistors, 20e-12 * 1e12) == pytest.approx(5.0)
    assert step.agreement_pct([-10.0, -7.0, -2.5], transistors, 20.0) == pytest.approx(10.0)
    assert step.agreement_pct(transistors, [-10.0, -7.0, -2.5], 20.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistors, size", [
    ([1.0, 2.0], [1.0], 20.0),
    ([], [], 20.0),
    ([1.0, np.nan], [1.0, 2.0], 20.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_responses_that_cannot_be_compared(model, transistors, size):
    with pytest.raises(step.StepError):
        step.agreement_pct(model, transistors, size)


@pytest.mark.parametrize("table", [
    [[0.0, 0.0]],
    [[1.0, 1.0], [0.0, 0.0]],
    [[0.0, 0.0], [1.0, np.nan]],
    [[0.0, 0.0, 0.0], [1.0, 1.0, 1.0]],
])
def test_garbled_correction_tables(table):
    with pytest.raises(step.StepError):
        step.measured_injection(table, F)
