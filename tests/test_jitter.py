import math

import numpy as np
import pytest

from measure.jitter import (MeasurementError, band_power, edge_jitter, edge_variance, highpass_power, read_spectrum,
                            rss, sampled_variance, slowest)

FREQUENCY = np.logspace(3, 13, 401)


def test_band_power_white():
    density = np.full_like(FREQUENCY, 1e-9)
    assert band_power(FREQUENCY, density, 1e6, 1e9) == pytest.approx(1e-18 * (1e9 - 1e6), rel=1e-3)
    assert band_power(FREQUENCY, 2 * density, 1e6, 1e9) == pytest.approx(4e-18 * (1e9 - 1e6), rel=1e-3)


def test_edge_variance_integrator():
    # white current into a capacitor over a window t: S_i t / (2 C^2)
    current, capacitance, window = 1e-23, 10e-15, 50e-12
    density = np.sqrt(current) / (2 * math.pi * FREQUENCY * capacitance)
    expected = current * window / (2 * capacitance ** 2)
    assert edge_variance(FREQUENCY, density, window) == pytest.approx(expected, rel=0.01)
    assert edge_variance(FREQUENCY, density, 2 * window) == pytest.approx(2 * expected, rel=0.01)


def test_edge_variance_pole_limited():
    # a window far longer than R C gathers kT/C, the whole integral
    resistance, capacitance, temperature = 10e3, 20e-15, 300.0
    kt = 1.380649e-23 * temperature
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * kt * resistance / (1 + (FREQUENCY / pole) ** 2))
    assert edge_variance(FREQUENCY, density, 100 * resistance * capacitance) == pytest.approx(kt / capacitance, rel=0.02)


def test_sampled_variance_white():
    # white density through an integrate-and-dump window t has bandwidth 1/(2 t)
    density = np.full_like(FREQUENCY, 1e-8)
    window = 30e-12
    assert sampled_variance(FREQUENCY, density, window) == pytest.approx(1e-16 / (2 * window), rel=0.02)


def test_highpass_white():
    density = np.full_like(FREQUENCY, 1e-9)
    corner, low, high = 1e6, FREQUENCY[0], FREQUENCY[-1]
    expected = 1e-18 * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert highpass_power(FREQUENCY, density, corner) == pytest.approx(expected, rel=1e-3)
    below = np.where(FREQUENCY < 1e5, 1e-6, 0.0)
    assert highpass_power(FREQUENCY, below, corner) < 0.02 * band_power(FREQUENCY, below, FREQUENCY[0])
    with pytest.raises(MeasurementError):
        highpass_power(FREQUENCY, density, 0.0)


def test_jitter_known():
    assert edge_jitter(1e-6, 10e9) == pytest.approx(1e-13)
    assert edge_jitter(4e-6, -10e9) == pytest.approx(2e-13)
    assert rss([3.0, 4.0]) == pytest.approx(5.0)


def test_slowest_either_order():
    assert slowest(5e9, -2e9) == pytest.approx(2e9)
    assert slowest(-2e9, 5e9) == pytest.approx(2e9)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_spectrum(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e6 1e-9\n1e7 nonsense\n1e8 1e-9\n")
    with pytest.raises(MeasurementError):
        read_spectrum(bad)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e8, 1e7], [1e-9, 1e-9, 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e7, 1e8], [1e-9, float("nan"), 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY, np.ones_like(FREQUENCY), 0.0)
    with pytest.raises(MeasurementError):
        edge_jitter(1e-6, 0.0)
    with pytest.raises(MeasurementError):
        slowest()
    with pytest.raises(MeasurementError):
        rss([])


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1e6 2e-9 \n 1e7 2e-9 \n 1e8 2e-9 \n")
    frequency, density = read_spectrum(path)
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert density[1] == pytest.approx(2e-9)
