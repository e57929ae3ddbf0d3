import numpy as np
import pytest

from measure import channel
from measure.channel import LSB, MeasurementError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def synthetic(times_and_words, vdd=1.8, end=400e-9, step=10e-12):
    time = np.arange(0, end, step)
    table = {"time": time, "valid": np.zeros_like(time)}
    for bit in range(16):
        table[f"word{bit}"] = np.zeros_like(time)
    for start, word in times_and_words:
        table["valid"][(time >= start) & (time < start + 4e-9)] = vdd
        for bit in range(16):
            if word >> bit & 1:
                table[f"word{bit}"][(time >= start - 1e-9) & (time < start + 8e-9)] = vdd
    return table


def test_words_known():
    table = synthetic([(20e-9, 0x1234), (100e-9, 0x8001), (250e-9, 511)])
    found = channel.words(table, 1.8)
    assert [word for _, word in found] == [0x1234, 0x8001, 511]
    assert found[0][0] == pytest.approx(20e-9, abs=20e-12)


def test_words_missing_bit_fails():
    table = synthetic([(20e-9, 3)])
    del table["word7"]
    with pytest.raises(MeasurementError):
        channel.words(table, 1.8)


def test_words_cut_short_fails():
    table = synthetic([(399.5e-9, 3)])
    with pytest.raises(MeasurementError):
        channel.words(table, 1.8)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "words.txt"
    write_table(path, {"time": np.array([0.0, 1e-9, 2e-9]), "valid": np.array([0.0, 1.8, 0.0])})
    table = channel.read_table(path)
    assert table["valid"][1] == pytest.approx(1.8)


def test_read_table_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("time valid\n0 0\n1e-9 0.2\n1e-9 1.8\n2e-9 0\n")
    table = channel.read_table(path)
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["valid"]) == [0.0, 1.8, 0.0]


@pytest.mark.parametrize("text", ["", "time valid\n", "time valid\n0 1\n1e-9\n", "time valid\n0 1\n1e-9 nan\n", "time valid\n1e-9 0\n0 1\n", "time valid\n0 x\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        channel.read_table(path)


def test_assign_counts_and_strays():
    stops = [10e-9, 60e-9, 110e-9]
    found = [(15e-9, 1), (70e-9, 2), (72e-9, 3), (300e-9, 4)]
    per_stop, stray = channel.assign(stops, found)
    assert [len(words) for words in per_stop] == [1, 2, 0]
    assert stray == [4]


def test_assign_word_before_stop_is_stray():
    per_stop, stray = channel.assign([10e-9, 60e-9], [(9e-9, 5)])
    assert per_stop == [[], []] and stray == [5]


def test_assign_bad_stops_fail():
    with pytest.raises(MeasurementError):
        channel.assign([10e-9, 20e-9], [])
    with pytest.raises(MeasurementError):
        channel.assign([], [])


def test_code_error_known():
    stops = np.array([1e-9, 51e-9, 101e-9, 151e-9])
    codes = np.round(stops / LSB) + 100
    codes[2] += 3
    # mean offset moves by 0.75, so the worst is 2.25 on the third stop
    assert channel.code_error(stops, codes) == pytest.approx(2.25, abs=0.51)
    assert channel.code_error(stops, codes) > 1.5


def test_code_error_catches_half_scale():
    stops = np.array([1e-9, 51e-9, 101e-9])
    codes = stops / (2 * LSB)
    assert channel.code_error(stops, codes) > 1000


def test_code_error_sign_and_order():
    stops = np.array([0.0, 50e-9, 100e-9])
    base = stops / LSB
    high = channel.code_error(stops, base + np.array([0, 6, 0]))
    low = channel.code_error(stops, base + np.array([0, -6, 0]))
    assert high == pytest.approx(4) and low == pytest.approx(4)
    first = channel.code_error(stops, base + np.array([5, 0, -1]))
    last = channel.code_error(stops, base + np.array([-1, 0, 5]))
    assert first == pytest.approx(last) == pytest.approx(11 / 3)


def test_code_error_mismatch_fails():
    with pytest.raises(MeasurementError):
        channel.code_error([0.0, 1e-9], [1.0])
    with pytest.raises(MeasurementError):
        channel.code_error([0.0], [1.0])


def test_start_figures_flat_and_drifting():
    offset, drift = channel.start_figures([3e-12] * 6, 1e-12)
    assert offset == pytest.approx(2e-12) and drift == pytest.approx(0, abs=1e-18)
    offset, drift = channel.start_figures([0, 1e-13, 2e-13, 3e-13, 4e-13], 0)
    assert drift == pytest.approx(4e-13) and offset == pytest.approx(2e-13)
    _, falling = channel.start_figures([4e-13, 3e-13, 2e-13, 1e-13, 0], 0)
    assert falling == pytest.approx(-4e-13)


def test_start_figures_refuse_few_or_bad():
    with pytest.raises(MeasurementError):
        channel.start_figures([1e-12, 2e-12, 3e-12], 0)
    with pytest.raises(MeasurementError):
        channel.start_figures([1e-12, np.nan, 3e-12, 4e-12], 0)


def coarse_taps(cross, clock, step=1e-12, end=20e-9):
    time = np.arange(0, end, step)
    c8 = np.clip((time - cross) / 40e-12 + 0.5, 0, 1) * 1.8
    return {"time": time, "xc.c8": c8, "xc.c0": 1.8 - c8,
            "xc.cck": np.clip((time - clock) / 40e-12 + 0.5, 0, 1) * 1.8}


def test_wrap_distance_known():
    taps = coarse_taps(cross=12e-9, clock=11.94e-9)
    assert channel.wrap_distance(taps, 10e-9, 1.8, 60e-12) == pytest.approx(0, abs=1e-12)
    assert channel.wrap_distance(taps, 10e-9, 1.8, 63e-12) == pytest.approx(3e-12, abs=1e-12)
    early = coarse_taps(cross=12e-9, clock=11.90e-9)
    assert channel.wrap_distance(early, 10e-9, 1.8, 60e-12) == pytest.approx(-40e-12, abs=1e-12)


def test_wrap_distance_needs_a_clock_and_a_crossing():
    taps = coarse_taps(cross=12e-9, clock=11.94e-9)
    with pytest.raises(MeasurementError):
        channel.wrap_distance(taps, 15e-9, 1.8, 60e-12)
    flat = dict(taps, **{"xc.c8": np.zeros_like(taps["time"]), "xc.c0": np.ones_like(taps["time"])})
    with pytest.raises(MeasurementError):
        channel.wrap_distance(flat, 10e-9, 1.8, 60e-12)
