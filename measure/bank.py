"""Step of the delay bank and the arbiter words that a hit leaves."""

import numpy as np


class MeasurementError(ValueError):
    pass


def fit_step(times):
    """Slope of element time against element index (least squares) and the worst residual."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3 or not np.all(np.isfinite(times)):
        raise MeasurementError("need three or more finite element times")
    index = np.arange(times.size)
    slope, intercept = np.polyfit(index, times, 1)
    residual = times - (slope * index + intercept)
    return float(slope), float(np.max(np.abs(residual)))


def bits(levels, vdd):
    """Logic values of settled outputs; a level between 20% and 80% of the supply is not settled."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError("an output has not settled")
    return (levels > vdd / 2).astype(int)


def transitions(word):
    """Number of places where neighbouring bits differ."""
    word = np.asarray(word)
    return int(np.count_nonzero(word[1:] != word[:-1]))


def span_error(times, tau, elements=32):
    """Fitted span of the bank (element 0 to element 32, extrapolated) against tau, in steps of tau/32."""
    slope, _ = fit_step(times)
    return float((slope * elements - tau) / (tau / elements))
