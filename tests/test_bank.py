import numpy as np
import pytest

from measure.bank import MeasurementError, bits, fit_step, span_error, transitions


def test_fit_step_known():
    times = 1e-9 + 8.138e-12 * np.arange(32)
    times[5] += 1e-12
    slope, residual = fit_step(times)
    assert slope == pytest.approx(8.138e-12, rel=2e-3)
    assert residual == pytest.approx(1e-12, rel=0.1)


def test_fit_step_sign_and_scale():
    rising = 8e-12 * np.arange(32)
    assert fit_step(rising)[0] == pytest.approx(8e-12)
    assert fit_step(rising[::-1])[0] == pytest.approx(-8e-12)
    assert fit_step(2 * rising)[0] == pytest.approx(16e-12)


def test_fit_step_garbled_fails():
    with pytest.raises(MeasurementError):
        fit_step([1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        fit_step([1e-9, float("nan"), 3e-9, 4e-9])


def test_bits_and_transitions():
    word = bits([0.01, 0.02, 1.79, 1.8, 1.78, 0.0], 1.8)
    assert list(word) == [0, 0, 1, 1, 1, 0]
    assert transitions(word) == 2
    assert transitions([1, 1, 1]) == 0


def test_bits_unsettled_fails():
    with pytest.raises(MeasurementError):
        bits([0.0, 0.9, 1.8], 1.8)


def test_span_error_known():
    tau = 260e-12
    exact = [i * tau / 32 for i in range(32)]
    assert abs(span_error(exact, tau)) < 1e-9
    long = [i * tau / 32 * 1.05 for i in range(32)]
    assert abs(span_error(long, tau) - 1.6) < 1e-6
    short = [i * tau / 32 * 0.95 for i in range(32)]
    assert abs(span_error(short, tau) + 1.6) < 1e-6


def test_span_error_refuses_short_input():
    with pytest.raises(MeasurementError):
        span_error([0.0, 1e-12], 260e-12)
