import numpy as np
import pytest

from measure.mismatch import (LSB, TAU, MeasurementError, element_errors, flip_offsets, fold_errors, spread,
                              stage_delays, step_errors, tap_errors, worst)

EVEN = 1e-9 + TAU * np.arange(17)


def test_even_line_has_no_error():
    assert np.allclose(stage_delays(EVEN), TAU)
    assert np.allclose(tap_errors(EVEN), 0, atol=1e-18)


def test_one_late_tap_shows_in_its_place():
    taps = EVEN.copy()
    taps[5] += 3e-12
    errors = tap_errors(taps)
    assert abs(errors[5] - 3e-12) < 1e-18 and np.allclose(np.delete(errors, 5), 0, atol=1e-18)
    delays = stage_delays(taps)
    assert abs(delays[4] - (TAU + 3e-12)) < 1e-18 and abs(delays[5] - (TAU - 3e-12)) < 1e-18


def test_tap_errors_refer_to_p16():
    # A line 1% long is an even division of its own length, so it shows no tap error.
    assert np.allclose(tap_errors(1e-9 + 1.01 * TAU * np.arange(17)), 0, atol=1e-18)


def test_line_inputs_checked():
    with pytest.raises(MeasurementError):
        stage_delays(EVEN[:16])
    with pytest.raises(MeasurementError):
        tap_errors(EVEN[::-1])
    with pytest.raises(MeasurementError):
        tap_errors(np.where(np.arange(17) == 3, np.nan, EVEN))


def test_spread_and_worst_known():
    assert abs(spread([1.0, 2.0, 3.0]) - 1.0) < 1e-12
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(MeasurementError):
        spread([1.0, 2.0])
    with pytest.raises(MeasurementError):
        worst([])


def test_fold_errors_even_and_one_late():
    crossings = 2e-9 + TAU * np.arange(16)
    assert np.allclose(fold_errors(crossings), 0, atol=1e-18)
    crossings[7] += 4e-12
    errors = fold_errors(crossings)
    assert abs(errors[7] - (4e-12 - 4e-12 / 16)) < 1e-18
    with pytest.raises(MeasurementError):
        fold_errors(crossings[:3])


def test_element_errors_straight_line_and_one_late():
    times = 1e-9 + LSB * np.arange(32)
    errors, slope = element_errors(times)
    assert np.allclose(errors, 0, atol=1e-18) and abs(slope - LSB) < 1e-20
    late = times.copy()
    late[20] += 2e-12
    errors, _ = element_errors(late)
    assert worst(errors) > 1.8e-12 and np.argmax(errors) == 20


def test_element_errors_add_arbiter_offsets():
    times = 1e-9 + LSB * np.arange(32)
    offsets = np.zeros(32)
    offsets[3] = -2e-12
    errors, _ = element_errors(times, offsets)
    assert np.argmin(errors) == 3 and errors[3] < -1.8e-12
    with pytest.raises(MeasurementError):
        element_errors(times, offsets[:31])


def test_step_errors_known():
    times = 1e-9 + LSB * np.arange(32)
    assert np.allclose(step_errors(times), 0, atol=1e-9)
    times[10:] += 0.5 * LSB
    errors = step_errors(times)
    assert abs(errors[9] - 0.5) < 1e-9 and np.allclose(np.delete(errors, 9), 0, atol=1e-9)


def test_flip_offsets_known():
    shifts = np.arange(-5, 6) * 1e-12
    decisions = np.array([[int(shift > 1.5e-12), int(shift > -2.5e-12)] for shift in shifts])
    offsets = flip_offsets(shifts, decisions)
    assert np.allclose(offsets, [1.5e-12, -2.5e-12], atol=1e-18)


def test_flip_offsets_refuse_no_flip_or_two():
    shifts = np.arange(4) * 1e-12
    with pytest.raises(MeasurementError):
        flip_offsets(shifts, [[0], [0], [0], [0]])
    with pytest.raises(MeasurementError):
        flip_offsets(shifts, [[0], [1], [0], [1]])
    with pytest.raises(MeasurementError):
        flip_offsets(shifts, [[1], [1], [0], [0]])
    with pytest.raises(MeasurementError):
        flip_offsets(shifts, [[0], [2], [1], [1]])


def test_element_times_may_fall_where_mismatch_exceeds_a_step():
    times = 1e-9 + LSB * np.arange(32)
    times[8] += 1.5 * LSB
    errors, _ = element_errors(times)
    assert np.argmax(errors) == 8
    errors = step_errors(times)
    assert abs(errors[7] - 1.5) < 1e-9 and abs(errors[8] + 1.5) < 1e-9
