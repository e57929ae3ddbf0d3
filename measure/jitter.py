"""Timing jitter of switching edges from .noise spectra and transient slews."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file (V/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no spectrum file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] < 2:
        raise MeasurementError(f"{path}: too few points")
    return check_spectrum(table[:, 0], table[:, 1])


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 3:
        raise MeasurementError("frequency and density must be equal vectors of three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    # A negative density is what the kit's thick-oxide switch gives when fully on.
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return frequency, density


def band_power(frequency, density, low, high=None):
    """Integral of density squared from low to high (V^2), trapezoids in log frequency."""
    frequency, density = check_spectrum(frequency, density)
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    log_f = np.log(frequency)
    weighted = density ** 2 * frequency
    grid = np.concatenate(([math.log(low)], log_f[(log_f > math.log(low)) & (log_f < math.log(high))], [math.log(high)]))
    values = np.interp(grid, log_f, weighted)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def highpass_power(frequency, density, corner):
    """Band power over the whole spectrum behind a first-order high-pass at corner (Hz)."""
    frequency, density = check_spectrum(frequency, density)
    if not corner > 0:
        raise MeasurementError("high-pass corner must be positive")
    weight = frequency / np.sqrt(frequency ** 2 + corner ** 2)
    return band_power(frequency, density * weight, frequency[0])


def edge_variance(frequency, density, window):
    """Voltage variance that a switching node gathers while its edge lasts.

    White current noise integrated on the node capacitance over a window t gives
    the same variance as the integrator part of its voltage density taken from
    1/(2 pi^2 t) upwards, so slower noise, amplified by the stage's gain at rest,
    is left out.
    """
    if not window > 0:
        raise MeasurementError("edge window must be positive")
    return band_power(frequency, density, 1 / (2 * math.pi ** 2 * window))


def sampled_variance(frequency, density, window):
    """Variance of an input density seen through an integrate-and-dump window t."""
    frequency, density = check_spectrum(frequency, density)
    if not window > 0:
        raise MeasurementError("sampling window must be positive")
    if frequency[-1] * window < 10:
        raise MeasurementError("spectrum stops before the window's sinc has decayed")
    sinc = np.sinc(frequency * window)
    return band_power(frequency, density * np.abs(sinc), frequency[0])


def slowest(*slews):
    """The smallest slew magnitude of an edge's directions (V/s)."""
    values = np.abs(np.asarray(slews, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError("slews must be finite and non-zero")
    return float(np.min(values))


def edge_jitter(variance, slew):
    """Timing jitter (s rms) of a crossing: rms noise voltage over slew."""
    if not (np.isfinite(variance) and variance >= 0):
        raise MeasurementError("noise variance must be finite and non-negative")
    if not (np.isfinite(slew) and slew != 0):
        raise MeasurementError("slew must be finite and non-zero")
    return math.sqrt(variance) / abs(slew)


def rss(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("rss needs finite values")
    return float(math.sqrt(np.sum(values ** 2)))


def crossing(time, wave, level, rising, after=None):
    """Time of the first crossing of a level in one direction at or after a given time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and wave must be equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform is not finite or time does not rise")
    after = time[0] if after is None else after
    start, end = wave[:-1] - level, wave[1:] - level
    passing = (start < 0) & (end >= 0) if rising else (start > 0) & (end <= 0)
    for index in np.flatnonzero(passing & (time[1:] >= after)):
        moment = time[index] + (time[index + 1] - time[index]) * start[index] / (start[index] - end[index])
        if moment >= after:
            return float(moment)
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.4g} s")


def slew(time, wave, supply, rising, after=None):
    """Mean slope of the first edge in one direction after a given time, from 40% to 60% of the supply (V/s)."""
    low, high = 0.4 * supply, 0.6 * supply
    first = crossing(time, wave, low if rising else high, rising, after)
    second = crossing(time, wave, high if rising else low, rising, first)
    if not second > first:
        raise MeasurementError("edge too fast for the time step")
    return 0.2 * supply / (second - first)


def meeting_levels(time, positive, negative, after, count):
    """Level of a rail pair at each of its first crossings after a given time: (times, levels)."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    difference = positive - negative
    times, levels = [], []
    start = after
    for _ in range(count):
        rising = difference[min(np.searchsorted(time, start), time.size - 1)] < 0
        moment = crossing(time, difference, 0.0, rising, start)
        times.append(moment)
        levels.append(float(np.interp(moment, time, positive)))
        start = moment + 1e-15
    return times, levels
