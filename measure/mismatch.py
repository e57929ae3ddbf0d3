"""Random timing errors of the line stages, the fold edges and the bank elements within one mismatch sample."""

import numpy as np

PERIOD = 1.0 / 240e6
TAU = PERIOD / 16
LSB = PERIOD / 512


class MeasurementError(ValueError):
    pass


def _times(values, count=None, name="times", rising=True):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} must be a finite vector")
    if count is not None and values.size != count:
        raise MeasurementError(f"{name}: {values.size} values, expected {count}")
    if rising and values.size > 1 and np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must rise")
    return values


# LINE

def stage_delays(taps):
    """Delays of stages 1 to 16 from the rising edges of P0 to P16 within one pass."""
    taps = _times(taps, 17, "tap edges")
    return np.diff(taps)


def tap_errors(taps):
    """Error of P0 to P15 against an even division of P0 to P16, which the loop holds at one period."""
    taps = _times(taps, 17, "tap edges")
    ideal = taps[0] + np.arange(17) * (taps[16] - taps[0]) / 16
    return (taps - ideal)[:16]


def spread(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("need three or more finite values")
    return float(np.std(values, ddof=1))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("nothing to compare")
    return float(values[np.argmax(np.abs(values))])


# FOLD

def fold_errors(crossings, tau=TAU):
    """Errors of successive fold crossings against an even spacing of tau, mean removed."""
    crossings = _times(crossings, name="fold crossings")
    if crossings.size < 4:
        raise MeasurementError("need four or more fold crossings")
    error = crossings - crossings[0] - tau * np.arange(crossings.size)
    return error - error.mean()


# BANK

def element_errors(times, offsets=None):
    """Residual of each element's sampling instant from the straight line through all of them.

    times are the arbiter clock edges, which need not rise where mismatch exceeds a step; offsets,
    where given, are each arbiter's own sampling offset in time, added before the fit."""
    times = _times(times, name="element times", rising=False)
    if times.size < 4:
        raise MeasurementError("need four or more elements")
    if offsets is not None:
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != times.shape or not np.all(np.isfinite(offsets)):
            raise MeasurementError("one finite offset for every element")
        times = times + offsets
    index = np.arange(times.size)
    slope, intercept = np.polyfit(index, times, 1)
    return times - (slope * index + intercept), float(slope)


def step_errors(times, lsb=LSB):
    """Error of every step between neighbouring elements against T/512, in LSB."""
    times = _times(times, name="element times", rising=False)
    return (np.diff(times) - lsb) / lsb


def flip_offsets(shifts, decisions):
    """Each arbiter's sampling offset from a sweep of its clock against a fixed input crossing.

    shifts are the clock times relative to the crossing, rising; decisions[j][i] is arbiter i's
    output bit at shift j, 0 when it samples before the crossing and 1 after. The offset is where
    the bit flips, midway between the two shifts around it, so it must flip exactly once."""
    shifts = _times(shifts, name="shifts")
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[0] != shifts.size:
        raise MeasurementError("one row of decisions for every shift")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    offsets = []
    for column in decisions.T:
        changes = np.flatnonzero(column[1:] != column[:-1])
        if changes.size != 1 or column[0] != 0:
            raise MeasurementError("an arbiter does not flip exactly once from 0 to 1 in the sweep")
        index = changes[0]
        offsets.append((shifts[index] + shifts[index + 1]) / 2)
    return np.array(offsets)
