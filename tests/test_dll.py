import numpy as np
import pytest

from measure import dll

T = dll.PERIOD
STEP = 1e-12


def square(time, delay, high=1.0, duty=0.5, edge=20e-12):
    """Clock of period T delayed by delay, with linear edges."""
    phase = np.mod(time - delay, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * T) / edge, 0, 1)
    return high * (rise - fall)


def edge_list(delays):
    """Waveform with one rising edge per period, each delayed by its own amount."""
    time = np.arange(0, len(delays) * T, STEP)
    value = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = index * T + delay
        value += np.clip((time - start) / 20e-12, 0, 1) - np.clip((time - start - T / 2) / 20e-12, 0, 1)
    return time, value


# EDGES

def test_crossings_rising_and_falling():
    time = np.arange(0, 3 * T, STEP)
    wave = square(time, 100e-12)
    rises = dll.crossings(time, wave, 0.5)
    falls = dll.crossings(time, wave, 0.5, rising=False)
    assert rises[0] == pytest.approx(110e-12, abs=0.01e-12)
    assert falls[0] == pytest.approx(110e-12 + T / 2, abs=0.01e-12)


def test_crossings_rejects_garbled_input():
    with pytest.raises(dll.MeasureError):
        dll.crossings([0.0], [1.0], 0.5)
    with pytest.raises(dll.MeasureError):
        dll.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_phase_error_sign_and_size():
    time = np.arange(0, 6 * T, STEP)
    ref = square(time, 0.0)
    late = square(time, T + 40e-12)
    early = square(time, T - 40e-12)
    _, errors = dll.phase_errors(time, ref, late, 0.5, T)
    assert np.all(np.abs(errors - 40e-12) < 0.05e-12)
    _, errors = dll.phase_errors(time, ref, early, 0.5, T)
    assert np.all(np.abs(errors + 40e-12) < 0.05e-12)


def test_phase_error_without_feedback_fails():
    time = np.arange(0, 4 * T, STEP)
    with pytest.raises(dll.MeasureError):
        dll.phase_errors(time, square(time, 0.0), np.zeros_like(time), 0.5, 0.0)


# LOCK

def test_lock_time_is_first_edge_of_final_run():
    edges = np.arange(30) * T
    errors = np.full(30, 5e-12)
    errors[:12] = -300e-12
    errors[14] = 20e-12
    assert dll.lock_time(edges, errors) == pytest.approx(15 * T)


def test_lock_time_fails_when_not_settled():
    edges = np.arange(30) * T
    errors = np.full(30, 5e-12)
    errors[25] = -16e-12
    with pytest.raises(dll.MeasureError):
        dll.lock_time(edges, errors)


def test_line_delay_follows_one_edge():
    time = np.arange(0, 4 * T, STEP)
    taps = [square(time, k * 0.3 * T) for k in range(5)]
    assert dll.line_delay(time, taps, 0.5, 0.5 * T) / T == pytest.approx(1.2, abs=1e-3)


def test_line_delay_of_two_periods_is_not_folded():
    time = np.arange(0, 6 * T, STEP)
    taps = [square(time, k * 0.5 * T) for k in range(5)]
    assert dll.line_delay(time, taps, 0.5, 0.5 * T) / T == pytest.approx(2.0, abs=1e-3)


def test_fall_errors_and_worst_in_both_orders():
    time = np.arange(0, 4 * T, STEP)
    short = square(time, 0.0, duty=0.5 - 3e-12 / T)
    long = square(time, 0.0, duty=0.5 + 1e-12 / T)
    errors = dll.fall_errors(time, [short, long], 0.5, 0.5 * T)
    assert errors == pytest.approx([-3e-12, 1e-12], abs=0.05e-12)
    assert dll.worst(errors) == pytest.approx(-3e-12, abs=0.05e-12)
    assert dll.worst(errors[::-1]) == pytest.approx(-3e-12, abs=0.05e-12)
    with pytest.raises(dll.MeasureError):
        dll.worst([])


# STEP

def first_order(count, step_at, gain, ring=0.0):
    """Phase errors of a loop after a REF step of 30 ps, with optional ringing."""
    errors = np.zeros(count)
    errors[step_at] = -30e-12
    value = gain * 30e-12
    for index in range(step_at + 1, count):
        errors[index] = value
        value *= (1 - gain)
    if ring:
        errors[step_at + 4] = -ring * 30e-12
    return errors


def test_step_detected_from_ref_spacing():
    edges = np.arange(40) * T
    edges[20:] += 30e-12
    errors = first_order(40, 20, 0.2)
    step, baseline, index = dll.step_response(edges - 0.2 * T, edges, errors)
    assert step == pytest.approx(30e-12)
    assert index == 20
    assert baseline == pytest.approx(0.0)


def test_step_found_on_ref_while_p0_wanders():
    clock = np.arange(40) * T
    clock[20:] += 30e-12
    p0 = clock + 0.2 * T
    p0[3:8] += np.array([15e-12, 30e-12, 40e-12, 45e-12, 47e-12])
    p0[8:] += 47e-12
    errors = first_order(40, 20, 0.2)
    assert dll.step_response(clock, p0, errors)[2] == 20


def test_step_from_unsettled_baseline_fails():
    edges = np.arange(40) * T
    edges[20:] += 30e-12
    errors = first_order(40, 20, 0.2)
    errors[15] += 1.5e-12
    with pytest.raises(dll.MeasureError):
        dll.step_response(edges, edges, errors)
    errors[15] -= 1.0e-12
    assert dll.step_response(edges, edges, errors)[2] == 20


def test_first_order_loop_has_no_overshoot():
    errors = first_order(60, 19, 0.2) + 2e-12
    percent, gain = dll.overshoot(errors, 30e-12, 2e-12, 19)
    assert percent == pytest.approx(0.0)
    assert gain == pytest.approx(0.2)


def test_ringing_counts_as_overshoot():
    errors = first_order(60, 19, 0.3, ring=0.12)
    percent, gain = dll.overshoot(errors, 30e-12, 0.0, 19)
    assert percent == pytest.approx(12.0)
    assert gain == pytest.approx(0.3)


def test_step_missing_or_doubled_fails():
    edges = np.arange(40) * T
    with pytest.raises(dll.MeasureError):
        dll.step_response(edges, edges, np.zeros(40))
    edges[20:] += 30e-12
    edges[30:] += 30e-12
    with pytest.raises(dll.MeasureError):
        dll.step_response(edges, edges, np.zeros(40))


def test_step_absent_from_phase_error_fails():
    with pytest.raises(dll.MeasureError):
        dll.overshoot(np.zeros(60), 30e-12, 0.0, 19)


# RAW FILE

def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "x.raw"
    values = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(ref)\tvoltage\n\t2\tv(vdd)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + values.astype(np.float64).tobytes())
    signals = dll.read_raw(path)
    assert signals["ref"][1] == 1.5
    assert dll.half_supply(signals) == pytest.approx(1.25)


def test_read_raw_truncated_fails(tmp_path):
    path = tmp_path / "x.raw"
    header = ("No. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(ref)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.zeros(3).tobytes())
    with pytest.raises(dll.MeasureError):
        dll.read_raw(path)
    with pytest.raises(dll.MeasureError):
        dll.signal({"time": np.zeros(2)}, "p16")


# RELEASE AND STAGES

def test_release_time_is_the_falling_edge():
    time = np.arange(0, 200e-12, STEP)
    reset = np.clip((120e-12 - time) / 20e-12, 0, 1) * 1.8
    assert dll.release_time(time, reset, 0.9) == pytest.approx(110e-12, abs=0.01e-12)
    with pytest.raises(dll.MeasureError):
        dll.release_time(time, np.full_like(time, 1.8), 0.9)


def test_stage_delays_find_the_slow_stage_in_both_orders():
    time = np.arange(0, 4 * T, STEP)
    spacing = np.array([260e-12, 260e-12, 263e-12, 260e-12])
    for order in (spacing, spacing[::-1]):
        starts = np.concatenate([[0.0], np.cumsum(order)])
        taps = [square(time, start + 0.2 * T) for start in starts]
        delays = dll.stage_delays(time, taps, 0.5, 0.1 * T, edges=2)
        assert delays == pytest.approx(order, abs=0.05e-12)
        spread = dll.worst(delays - np.mean(delays))
        assert spread == pytest.approx(2.25e-12, abs=0.05e-12)


def test_period_movement_takes_the_largest_change():
    edges = np.arange(12) * T
    edges[6:] += 1.5e-12
    assert dll.period_movement(edges) == pytest.approx(1.5e-12)
    assert dll.period_movement(edges[::-1] * -1) == pytest.approx(1.5e-12)
    with pytest.raises(dll.MeasureError):
        dll.period_movement(edges[:2])


# WHOLE BENCH

def acquiring_line(periods=60, release_period=3, gain_ps_per_mv=6.0, final=-5e-12):
    """A line released from a short delay whose phase error decays to final, with VCN moving
    as the error does, every stage taking a sixteenth of the line delay."""
    time = np.arange(0, (periods + 1) * T, 1e-12)
    errors = np.full(periods, -150e-12)
    for index in range(release_period, periods):
        errors[index] = final + (errors[index - 1] - final) * 0.8
    starts = 0.3 * T + np.arange(periods) * T
    signals = {"time": time, "vdd": np.full_like(time, 1.8)}
    release = release_period * T
    signals["rst"] = np.clip((release - time) / 20e-12 + 0.5, 0, 1) * 1.8
    control = 0.8 - errors / (gain_ps_per_mv * 1e-9)
    held = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, periods - 1)
    signals["vcn"] = control[held]
    for tap in range(17):
        value = np.zeros_like(time)
        for start, error in zip(starts, errors):
            edge = start + tap * (T + error) / 16
            value += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - T / 2) / 20e-12, 0, 1)
        signals[f"p{tap}"] = 1.8 * value
    return signals, errors, starts


def test_lock_figures_known_answers():
    signals, errors, starts = acquiring_line()
    figures = dict(dll.lock_figures(signals))
    assert figures["delay_reset_periods"] == pytest.approx(1 - 150e-12 / T, abs=1e-4)
    assert figures["phase_error_signed_ps"] == pytest.approx(-5.0, abs=0.1)
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["delay_periods"] == pytest.approx(1 - 5e-12 / T, abs=1e-4)
    assert figures["vcn_lock_v"] == pytest.approx(0.8 + 5 / 6.0 * 1e-3, abs=2e-4)
    assert figures["stage_spread_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["stage1_ps"] == pytest.approx((T - 5e-12) / 16 * 1e12, abs=0.05)
    assert figures["fall_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["p16_movement_ps"] < 0.1
    # The error read at a P0 edge belongs to the edge one period earlier.
    settled = np.nonzero(np.abs(errors) <= dll.LOCK_BAND)[0][0] + 1
    assert figures["lock_ns"] == pytest.approx(starts[settled] * 1e9 + 0.01, abs=0.01)


def test_lock_figures_without_reset_signal_fail():
    signals, _, _ = acquiring_line(periods=25)
    del signals["rst"]
    with pytest.raises(dll.MeasureError):
        list(dll.lock_figures(signals))


def test_lock_figures_on_an_unlocked_line_fail():
    signals, _, _ = acquiring_line(final=-40e-12)
    with pytest.raises(dll.MeasureError):
        dict(dll.lock_figures(signals))


def stepped_line(periods=45, step_at=25, gain=0.2, ring=0.0, step=30e-12):
    """A locked line whose REF, and P0 with it, moves late by step at period step_at, after which the
    line's delay follows a first-order loop. The error read at P0 edge k belongs to the edge launched
    one period earlier, so the delay launched at edge k is the error read at edge k + 1."""
    errors = first_order(periods + 1, step_at, gain, ring) * step / 30e-12
    extra = np.zeros(periods)
    extra[step_at:] = errors[step_at + 1:periods + 1]
    starts = 0.3 * T + np.arange(periods) * T + np.where(np.arange(periods) >= step_at, step, 0.0)
    time = np.arange(0, (periods + 1.5) * T, 1e-12)
    signals = {"time": time, "vdd": np.full_like(time, 1.8)}

    def train(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - T / 2) / 20e-12, 0, 1)
        return 1.8 * value

    signals["ref"] = train(starts - 100e-12)
    for tap in range(17):
        signals[f"p{tap}"] = train(starts + tap * (T + extra) / 16)
    return signals


def test_step_figures_known_answers():
    figures = dict(dll.step_figures(stepped_line(), 1e-9))
    assert figures["step_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["baseline_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["loop_gain"] == pytest.approx(0.2, abs=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["delay_periods"] == pytest.approx(1.0, abs=1e-4)
    ringing = dict(dll.step_figures(stepped_line(ring=0.15, gain=0.4), 1e-9))
    assert ringing["overshoot_pct"] == pytest.approx(15.0, abs=0.3)
    assert ringing["loop_gain"] == pytest.approx(0.4, abs=0.005)


def test_step_figures_fail_without_a_step_after_start():
    signals = stepped_line()
    with pytest.raises(dll.MeasureError):
        dict(dll.step_figures(signals, 30 * T))
    del signals["ref"]
    with pytest.raises(dll.MeasureError):
        dict(dll.step_figures(signals, 1e-9))
