import numpy as np
import pytest

from measure import fold

VDD = 1.8
T = fold.PERIOD
TAU = fold.TAU
STEP = 0.5e-12
TIME = np.arange(0, 10.2e-9, STEP)


def ramp_wave(edges, start_high, edge=100e-12, time=TIME):
    """Full-swing waveform that toggles at each edge time (50% point), with linear ramps."""
    points, values = [time[0]], [VDD if start_high else 0.0]
    level = start_high
    for moment in sorted(edges):
        points += [moment - edge / 2, moment + edge / 2]
        values += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points.append(time[-1])
    values.append(VDD if level else 0.0)
    return np.interp(time, points, values)


def tap_edges(k, first=fold.FIRST_EDGE, stop=10.2e-9):
    rise = first + k * TAU
    edges = []
    moment = rise if k < 8 else first + (k - 8) * TAU
    while moment < stop - 100e-12:
        edges.append(moment)
        moment += T / 2
    return edges


def synthetic(delay=300e-12, rail_edge=40e-12, shifts=None, touch=None):
    """Ideal taps, fold rails that toggle a delay after each tap edge, and the other saved nodes."""
    signals = {"time": TIME, "vdd": np.full(TIME.size, VDD)}
    for k in range(16):
        signals[f"p{k}"] = ramp_wave(tap_edges(k), start_high=k >= 8)
    edges = []
    moment, index = fold.FIRST_EDGE, 0
    while moment + delay < TIME[-1] - 100e-12:
        edges.append(moment + delay + (shifts or {}).get(index, 0.0))
        moment += TAU
        index += 1
    signals["fold_p"] = ramp_wave(edges, start_high=False, edge=rail_edge)
    signals["fold_n"] = ramp_wave(edges, start_high=True, edge=rail_edge)
    if touch is not None:
        # FOLD_N falls one interval late at this edge, so both rails sit low for a while
        late = [e + (TAU * 0.6 if i == touch else 0.0) for i, e in enumerate(edges)]
        signals["fold_n"] = ramp_wave(late, start_high=True, edge=rail_edge)
    for names in fold.LEVELS.values():
        for name in names:
            if name not in signals:
                signals[name] = signals["fold_p"]
    signals["hit"] = ramp_wave([2.05e-9], start_high=False)
    signals["hit_f"] = ramp_wave([2.05e-9 + 310e-12], start_high=False)
    signals["i(vfold)"] = np.full(TIME.size, -1e-3)
    return signals


def figures(signals):
    return dict(fold.fold_figures(signals))


# KNOWN ANSWERS

def test_crossings_of_two_ramps():
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.4e-9) / 0.2e-9, 0, 1) * VDD
    falling = VDD - np.clip((time - 0.3e-9) / 0.2e-9, 0, 1) * VDD
    for first, second in ((rising, falling), (falling, rising)):
        times, levels = fold.crossings(time, first, second)
        assert times == pytest.approx([0.45e-9], abs=1e-13)
        assert levels == pytest.approx([0.25 * VDD], abs=1e-3)


def test_worst_edge_either_order():
    rise_100 = np.interp(TIME, [0, 1e-9, 1.1e-9, 2e-9, 2.05e-9, 10.2e-9], [0, 0, VDD, VDD, 0, 0])
    fall_100 = np.interp(TIME, [0, 1e-9, 1.05e-9, 2e-9, 2.1e-9, 10.2e-9], [0, 0, VDD, VDD, 0, 0])
    assert fold.worst_edge(TIME, rise_100, VDD, 0, 5e-9) == pytest.approx(60e-12, abs=1e-12)
    assert fold.worst_edge(TIME, fall_100, VDD, 0, 5e-9) == pytest.approx(60e-12, abs=1e-12)
    assert fold.worst_edge(TIME, rise_100, VDD, 1.5e-9, 5e-9) == pytest.approx(30e-12, abs=1e-12)


def test_period_power_sign_and_size():
    current = np.full(TIME.size, -2e-3)
    assert fold.period_power(TIME, current, VDD, 1e-9) == pytest.approx(3.6e-3)


def test_fold_figures_of_an_ideal_fold():
    found = figures(synthetic())
    assert found["fold_crossings"] == 16
    assert found["fold_all_crossings"] == 16
    assert found["fold_delay_ps"] == pytest.approx(300, abs=1)
    assert found["fold_spread_ps"] < 0.5
    assert found["fold_cross_low_v"] == pytest.approx(VDD / 2, abs=0.01)
    assert found["fold_cross_high_v"] == pytest.approx(VDD / 2, abs=0.01)
    assert found["replica_delay_ps"] == pytest.approx(310, abs=1)
    assert found["replica_error_ps"] == pytest.approx(10, abs=1)
    assert found["fold_edge_rail_ps"] == pytest.approx(24, abs=1)
    assert found["fold_power_mw"] == pytest.approx(1.8)


def test_crossing_times_follow_their_own_edges():
    # crossing 21 is 6 ps late, crossing 26 is 4 ps early: both show, with their own sign
    found = figures(synthetic(shifts={21: 6e-12, 26: -4e-12}))
    assert found["fold_cross_5_ps"] - found["fold_cross_0_ps"] == pytest.approx(6, abs=0.3)
    assert found["fold_cross_10_ps"] - found["fold_cross_0_ps"] == pytest.approx(-4, abs=0.3)
    assert found["fold_spread_ps"] == pytest.approx(10, abs=0.3)


def test_long_delay_is_not_taken_for_the_next_edge():
    found = figures(synthetic(delay=1.5 * TAU))
    assert found["fold_crossings"] == 16
    assert found["fold_delay_ps"] == pytest.approx(1.5 * TAU * 1e12, abs=1)


# FAILURES

def test_rail_touch_is_not_counted():
    # FOLD_N rises late after edge 21, so both rails sit low; after edge 20 it falls late, so both sit high
    low = figures(synthetic(touch=21))
    assert low["fold_cross_low_v"] < 0.2
    assert low["fold_crossings"] == 15
    high = figures(synthetic(touch=20))
    assert high["fold_cross_high_v"] > 1.6
    assert high["fold_crossings"] == 15


def test_missing_signal_fails():
    signals = synthetic()
    del signals["hit_f"]
    with pytest.raises(fold.FoldError):
        figures(signals)


def test_garbled_waveform_fails():
    signals = synthetic()
    signals["fold_p"] = signals["fold_p"].copy()
    signals["fold_p"][100] = np.nan
    with pytest.raises(fold.FoldError):
        figures(signals)


def test_quiet_rails_fail():
    signals = synthetic()
    signals["fold_p"] = np.zeros(TIME.size)
    signals["fold_n"] = np.full(TIME.size, VDD)
    with pytest.raises(fold.FoldError):
        figures(signals)
