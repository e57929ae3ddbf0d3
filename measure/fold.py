"""Crossings, delays, edges and power of the fold and the hit replica, from the fold bench's raw file."""

import os
import sys

import numpy as np

from measure.dll import read_raw

PERIOD = 1 / 240e6
TAU = PERIOD / 16
FIRST_EDGE = 1e-9
CROSS_LOW = 0.7
CROSS_HIGH = 1.1
LEVELS = {
    "term": ["xfold.t0", "xfold.t1"],
    "or2": ["xfold.p_or2_0", "xfold.n_or2_0"],
    "or4_input": ["xfold.xp4_0.ai", "xfold.xn4_0.ai"],
    "or4": ["xfold.p_or4_0", "xfold.n_or4_0"],
    "or8_input": ["xfold.xp8.ai", "xfold.xn8.ai"],
    "or8": ["xfold.p_or8", "xfold.n_or8"],
    "driver": ["xfold.xpout.mid", "xfold.xnout.mid"],
    "rail": ["fold_p", "fold_n"],
}


class FoldError(ValueError):
    pass


# WAVEFORMS

def _checked(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise FoldError("time must increase and hold at least two points")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise FoldError("waveform missing, misshapen or not finite")
        arrays.append(value)
    return time, arrays


def signal(signals, name):
    if name not in signals:
        raise FoldError(f"signal {name} was not saved")
    return signals[name]


def level_times(time, value, level, rising):
    """Times at which value passes level in one direction, by linear interpolation."""
    time, (value,) = _checked(time, value)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (level - value[index]) / slope


def crossings(time, first, second):
    """Times and levels at which two waveforms cross, either way."""
    time, (first, second) = _checked(time, first, second)
    difference = first - second
    # Points where the two are equal take the sign before them, so a stretch where both rails sit
    # at one level counts once, at its start.
    sign = np.sign(difference)
    for position in np.nonzero(sign == 0)[0]:
        sign[position] = sign[position - 1] if position else 1.0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    times = time[index] + share * (time[index + 1] - time[index])
    levels = first[index] + share * (first[index + 1] - first[index])
    return times, levels


def worst_edge(time, value, vdd, start, stop):
    """Longest 20 to 80% transition, either way, that starts between start and stop."""
    low, high = 0.2 * vdd, 0.8 * vdd
    durations = []
    for begin, end, rising in ((low, high, True), (high, low, False)):
        starts = level_times(time, value, begin, rising)
        ends = level_times(time, value, end, rising)
        for moment in starts[(starts >= start) & (starts < stop)]:
            later = ends[ends > moment]
            if later.size:
                durations.append(later[0] - moment)
    if not durations:
        raise FoldError("no complete transition in the window")
    return max(durations)


def period_power(time, current, vdd, start, periods=1):
    """Mean power that a supply of vdd delivers over whole periods; ngspice counts current into its + node."""
    time, (current,) = _checked(time, current)
    stop = start + periods * PERIOD
    if start < time[0] or stop > time[-1]:
        raise FoldError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return -vdd * charge / (stop - start)


# FIGURES

def period_crossings(time, fold_p, fold_n, tap_edges, period=PERIOD):
    """Crossings caused by the 16 tap edges of one period.

    The window starts half an interval before the first tap edge plus the fold delay, which is
    taken from the first crossing after the run's first tap edge, when the fold leaves a quiet state.
    """
    times, levels = crossings(time, fold_p, fold_n)
    if len(tap_edges) != 16:
        raise FoldError("sixteen tap edges are needed")
    settled = times[times > FIRST_EDGE]
    if settled.size == 0:
        raise FoldError("FOLD_P and FOLD_N never cross")
    delay = settled[0] - FIRST_EDGE
    if not 0 < delay < period:
        raise FoldError(f"fold delay of {delay * 1e12:.0f} ps is out of range")
    start = tap_edges[0] + delay - TAU / 2
    inside = (times >= start) & (times < start + period)
    return times[inside], levels[inside]


def fold_figures(signals):
    time = signal(signals, "time")
    vdd = float(signal(signals, "vdd")[0])
    fold_p, fold_n = signal(signals, "fold_p"), signal(signals, "fold_n")

    # tap edges of the second period
    tap_edges = []
    for k in range(16):
        rises = level_times(time, signal(signals, f"p{k}"), vdd / 2, True)
        moment = FIRST_EDGE + PERIOD + k * TAU
        near = rises[np.abs(rises - moment) < TAU / 2]
        if near.size != 1:
            raise FoldError(f"tap {k} has no single rising edge near {moment * 1e9:.3f} ns")
        tap_edges.append(near[0])
    tap_edges = np.array(tap_edges)

    # crossings in range
    times, levels = period_crossings(time, fold_p, fold_n, tap_edges)
    yield "fold_crossings", int(np.count_nonzero((levels >= CROSS_LOW) & (levels <= CROSS_HIGH)))
    yield "fold_all_crossings", len(times)
    yield "fold_cross_low_v", float(levels.min())
    yield "fold_cross_high_v", float(levels.max())
    if len(times) == 16:
        delays = times - tap_edges
        mean = delays.mean()
        yield "fold_delay_ps", mean * 1e12
        yield "fold_spread_ps", (delays.max() - delays.min()) * 1e12
        for k in range(16):
            yield f"fold_cross_{k}_v", float(levels[k])
            yield f"fold_cross_{k}_ps", (delays[k] - mean) * 1e12

    # replica
    hit = level_times(time, signal(signals, "hit"), vdd / 2, True)
    hit_f = level_times(time, signal(signals, "hit_f"), vdd / 2, True)
    if hit.size != 1 or hit_f.size != 1:
        raise FoldError("HIT and HIT_F must each rise exactly once")
    yield "replica_delay_ps", (hit_f[0] - hit[0]) * 1e12
    if len(times) == 16:
        yield "replica_error_ps", (hit_f[0] - hit[0] - mean) * 1e12

    # edges and swing over the second period
    start = tap_edges[0]
    for level, names in LEVELS.items():
        worst = max(worst_edge(time, signal(signals, name), vdd, start, start + PERIOD) for name in names)
        yield f"fold_edge_{level}_ps", worst * 1e12
    inside = (time >= start) & (time < start + PERIOD)
    rails = np.concatenate((fold_p[inside], fold_n[inside]))
    yield "fold_rail_low_v", float(rails.min())
    yield "fold_rail_high_v", float(rails.max())

    # power
    yield "fold_power_mw", period_power(time, signal(signals, "i(vfold)"), vdd, start) * 1e3


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "fold.raw")
    for name, value in fold_figures(read_raw(path)):
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
