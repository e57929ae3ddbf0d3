import os
import sys

import numpy as np

PERIOD = 1 / 240e6
LOCK_BAND = 15e-12
SETTLED_PERIODS = 10
STAGES = 16
TAPS = [f"p{k}" for k in range(STAGES + 1)]


class MeasureError(RuntimeError):
    pass


# RAW FILE

def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:index + 1 + (count or 0)]]
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: garbled header")
    body = np.frombuffer(data, dtype=np.float64, offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count * points}")
    table = body[:count * points].reshape(points, count)
    signals = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        signals[name] = table[:, column]
    return signals


def signal(signals, name):
    if name not in signals:
        raise MeasureError(f"signal {name} was not saved")
    return signals[name]


# EDGES

def crossings(time, value, level, rising=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform too short or misshapen")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (level - value[index]) / slope


def first_after(edges, moment):
    later = edges[edges >= moment]
    if later.size == 0:
        raise MeasureError(f"no edge after {moment * 1e9:.3f} ns")
    return later[0]


def release_time(time, reset, level):
    """The falling edge of DLL_RST."""
    falls = crossings(time, reset, level, rising=False)
    if falls.size != 1:
        raise MeasureError(f"expected one release of DLL_RST, found {falls.size}")
    return falls[0]


def phase_errors(time, ref, feedback, level, start, period=PERIOD):
    """P16 rising edge against each P0 rising edge after start, as (P0 time, error)."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, feedback, level)
    ref_edges = ref_edges[ref_edges >= start]
    ref_edges = ref_edges[ref_edges + period / 2 <= time[-1]]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no P0 or P16 edges")
    errors = np.array([first_after(fb_edges, edge - period / 2) - edge for edge in ref_edges])
    return ref_edges, errors


def lock_time(ref_edges, errors, band=LOCK_BAND, settled=SETTLED_PERIODS):
    """First P0 edge after which every phase error stays within the band."""
    outside = np.nonzero(np.abs(errors) > band)[0]
    last = outside[-1] if outside.size else -1
    if len(errors) - (last + 1) < settled:
        raise MeasureError("phase error still outside the band at the end of the run")
    return ref_edges[last + 1]


def line_delay(time, taps, level, start):
    """Follows one rising edge from the first tap to the last, returns the total delay."""
    moment = first_after(crossings(time, taps[0], level), start)
    origin = moment
    for wave in taps[1:]:
        moment = first_after(crossings(time, wave, level), moment)
    return moment - origin


def stage_delays(time, taps, level, start, edges=4):
    """Delay of every stage, averaged over a few edges that enter after start."""
    rows = []
    moment = start
    for _ in range(edges):
        times = [first_after(crossings(time, taps[0], level), moment)]
        for wave in taps[1:]:
            times.append(first_after(crossings(time, wave, level), times[-1]))
        rows.append(np.diff(times))
        moment = times[0] + PERIOD / 2
    return np.mean(rows, axis=0)


def fall_errors(time, taps, level, start, period=PERIOD):
    """Falling edge of every tap against its rising edge plus half a period."""
    errors = []
    for wave in taps:
        rise = first_after(crossings(time, wave, level), start)
        fall = first_after(crossings(time, wave, level, rising=False), rise)
        errors.append(fall - rise - period / 2)
    return np.array(errors)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to compare")
    return values[np.argmax(np.abs(values))]


def period_movement(edges, period=PERIOD):
    """Largest change of one period against the clock period, over the edges given."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("too few edges for the period movement")
    return float(np.max(np.abs(np.diff(edges) - period)))


# STEP RESPONSE

def step_response(clock_edges, ref_edges, errors, period=PERIOD, least_step=10e-12):
    """Returns (step size, baseline, index of the step among the P0 edges).

    The step is found on REF, whose edges the loop cannot move; P0 moves with the bias
    during acquisition."""
    spacing = np.diff(clock_edges) - period
    jumps = np.nonzero(np.abs(spacing) > least_step)[0]
    if jumps.size != 1:
        raise MeasureError(f"expected one phase step, found {jumps.size}")
    moved = clock_edges[jumps[0] + 1]
    later = np.nonzero(ref_edges >= moved)[0]
    if later.size == 0:
        raise MeasureError("no P0 edge after the step")
    index = later[0]  # the first P0 edge that moved
    if index < SETTLED_PERIODS:
        raise MeasureError("too few periods before the step")
    before = errors[index - SETTLED_PERIODS:index]
    baseline = np.mean(before)
    if np.max(np.abs(before - baseline)) > 1e-12:
        raise MeasureError("the loop was not settled before the step")
    return spacing[index - 1], baseline, index


def overshoot(errors, step, baseline, index):
    """Swing of the phase error back past its baseline, as a share of the step.

    The step shows up once as an error of -step in the period that holds it.
    A first-order loop then leaves an error of the other sign that decays
    without crossing the baseline, so any later error on the step's side is
    ringing, which is what the overshoot measures.  The first error after the
    step gives the loop gain per cycle."""
    deviation = errors - baseline
    if index + 3 >= len(errors):
        raise MeasureError("too few periods after the step")
    kick = deviation[index]
    if kick * step >= 0 or abs(abs(kick) - abs(step)) > 0.5 * abs(step):
        raise MeasureError("the step does not appear in the phase error")
    gain = -deviation[index + 1] / kick
    tail = deviation[index + 2:] * np.sign(kick)
    return 100 * max(0.0, np.max(tail)) / abs(step), gain


# BENCHES

def half_supply(signals):
    return signal(signals, "vdd")[-1] / 2


def lock_figures(signals):
    """Yields the figures one by one, so those before a failure still print."""
    time = signal(signals, "time")
    level = half_supply(signals)
    taps = [signal(signals, name) for name in TAPS]
    release = release_time(time, signal(signals, "rst"), level)

    # delay at reset, on an edge that leaves P16 before DLL_RST falls
    yield "delay_reset_periods", line_delay(time, taps, level, release - 2 * PERIOD) / PERIOD

    ref_edges, errors = phase_errors(time, taps[0], taps[STAGES], level, release)
    if len(errors) < 2 * SETTLED_PERIODS:
        raise MeasureError("run too short")
    end = ref_edges[-SETTLED_PERIODS]
    yield "delay_periods", line_delay(time, taps, level, end) / PERIOD
    yield "vcn_lock_v", float(np.mean(signal(signals, "vcn")[time >= end]))

    stages = stage_delays(time, taps, level, end) * 1e12
    for number, delay in enumerate(stages, start=1):
        yield f"stage{number}_ps", delay
    yield "stage_spread_ps", abs(worst(stages - np.mean(stages)))

    # The rows bound magnitudes, so the signed values print apart.
    fall = worst(fall_errors(time, taps[:STAGES], level, end)) * 1e12
    yield "fall_error_ps", abs(fall)
    yield "fall_error_signed_ps", fall
    fb_edges = crossings(time, taps[STAGES], level)
    yield "p16_movement_ps", period_movement(fb_edges[fb_edges >= end - PERIOD]) * 1e12
    phase = float(np.mean(errors[-SETTLED_PERIODS:])) * 1e12
    yield "phase_error_ps", abs(phase)
    yield "phase_error_signed_ps", phase
    yield "lock_ns", lock_time(ref_edges, errors) * 1e9


def step_figures(signals, start):
    """The step's figures in a run that begins closed-loop at start."""
    time = signal(signals, "time")
    level = half_supply(signals)
    taps = [signal(signals, name) for name in TAPS]
    ref_edges, errors = phase_errors(time, taps[0], taps[STAGES], level, start)
    clock_edges = crossings(time, signal(signals, "ref"), level)
    step, baseline, index = step_response(clock_edges[clock_edges >= start], ref_edges, errors)
    yield "delay_periods", line_delay(time, taps, level, ref_edges[index - SETTLED_PERIODS]) / PERIOD
    yield "baseline_ps", baseline * 1e12
    percent, gain = overshoot(errors, step, baseline, index)
    yield "overshoot_pct", percent
    yield "loop_gain", gain
    yield "step_ps", step * 1e12


def main(argv):
    if len(argv) != 2 or argv[1] != "lock":
        print("usage: dll.py lock", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    signals = read_raw(os.path.join(folder, "dll_lock.raw"))
    for name, value in lock_figures(signals):
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
