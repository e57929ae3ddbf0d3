"""Arrival words of the channel bench and their error against the stop times."""

import numpy as np

PERIOD = 1.0 / 240e6
LSB = PERIOD / 512


class MeasurementError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise MeasurementError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    # Steps below the printed precision near a breakpoint repeat a time; the last row of a repeat stands.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time does not increase")
    data = data[np.append(step > 0, True)]
    return {name: data[:, column] for column, name in enumerate(header)}


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, linearly interpolated."""
    above = wave > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def words(table, vdd, bits=16, settle=1e-9):
    """(time, word) for each rising VALID, with WORD sampled settle seconds later."""
    time = table["time"]
    names = ["valid"] + [f"word{bit}" for bit in range(bits)]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError("missing vectors: " + " ".join(missing))
    found = []
    for edge in rising_edges(time, table["valid"], vdd / 2):
        if edge + settle > time[-1]:
            raise MeasurementError(f"run ends before the word of {edge:.4g} s settles")
        word = 0
        for bit in range(bits):
            if np.interp(edge + settle, time, table[f"word{bit}"]) > vdd / 2:
                word |= 1 << bit
        found.append((edge, word))
    return found


def assign(stops, found, slot=45e-9):
    """For each stop, the words whose VALID rose within slot after it, and the words of no stop."""
    stops = np.asarray(stops, dtype=float)
    if stops.size == 0 or np.any(np.diff(stops) <= slot):
        raise MeasurementError("stops must rise and lie more than one slot apart")
    per_stop = [[] for _ in stops]
    stray = []
    for edge, word in found:
        match = np.flatnonzero((edge > stops) & (edge < stops + slot))
        if match.size:
            per_stop[match[0]].append(word)
        else:
            stray.append(word)
    return per_stop, stray


def code_error(stops, codes, lsb=LSB):
    """Worst code error in LSB after the mean offset is removed; stops in seconds from one reference."""
    stops = np.asarray(stops, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if stops.size < 2 or stops.shape != codes.shape:
        raise MeasurementError("need two or more stops, each with one code")
    error = codes - stops / lsb
    return float(np.max(np.abs(error - error.mean())))


def start_figures(errors, settled):
    """Offset of the mean phase error before the fire edge from the settled figure, and its drift over
    those periods (the fitted line's change from the first to the last)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or not np.all(np.isfinite(errors)):
        raise MeasurementError("need four or more phase errors before the fire edge")
    index = np.arange(errors.size)
    slope, _ = np.polyfit(index, errors, 1)
    return float(errors.mean() - settled), float(slope * (errors.size - 1))


def wrap_distance(taps, stop, vdd, aperture, window=10e-9):
    """Time from the crossing of the coarse buffers of P0 and P8 to the coarse arbiters' sampling instant
    (coarse clock plus aperture) for the stop, nearest crossing taken; zero is exactly at the wrap."""
    time = taps["time"]
    inside = (time > stop) & (time < stop + window)
    clocks = rising_edges(time[inside], taps["xc.cck"][inside], vdd / 2)
    if clocks.size == 0:
        raise MeasurementError("no coarse clock after the stop")
    difference = taps["xc.c8"] - taps["xc.c0"]
    crossings = rising_edges(time, difference, 0.0)
    if crossings.size == 0:
        raise MeasurementError("no crossing of the coarse buffers")
    sample = clocks[0] + aperture
    return float(sample - crossings[np.argmin(np.abs(crossings - sample))])
