import pytest

from measure.crossings import CrossingError, corners, misses, narrowed_rows, parse, table

LINE = "pfd ss_hot temp=85.0: ir=1.47e-08, reset_ps=172.54, reset_dec_ps=166.01\n"
ROWS = ("row detector_reset, met on the schematic: 172.54 ps (at most 200) at ss_hot temp=85.0\n"
        "row pump_net_charge, missed on the schematic: 7.06569 ps (at most 4) at ss_hot temp=85.0\n"
        "Not a sign-off.\n")


def test_parse_known_lines():
    results, rows = parse(LINE + ROWS, "pfd", "ss_hot")
    assert results == {"pfd ss_hot temp=85.0": {"ir": 1.47e-08, "reset_ps": 172.54, "reset_dec_ps": 166.01}}
    assert rows == [("detector_reset", "met on the schematic", "172.54 ps (at most 200) at ss_hot temp=85.0"),
                    ("pump_net_charge", "missed on the schematic", "7.06569 ps (at most 4) at ss_hot temp=85.0")]


def test_parse_keeps_each_setting_of_a_sweep():
    text = LINE + "pfd ss_hot rst_phase=0.05 temp=85.0: lock_ns=367.5\n"
    results, _ = parse(text, "pfd", "ss_hot")
    assert results["pfd ss_hot rst_phase=0.05 temp=85.0"] == {"lock_ns": 367.5}
    assert len(results) == 2


def test_parse_takes_only_its_corner():
    text = LINE + "pfd ss_hot_low temp=85.0: reset_ps=90.5\npfd ff_cold_high temp=-20.0: reset_ps=80\n"
    results, _ = parse(text, "pfd", "ff_cold_high")
    assert results == {"pfd ff_cold_high temp=-20.0": {"reset_ps": 80.0}}


@pytest.mark.parametrize("text", [
    "",
    "pfd ss_hot temp=85.0: \n",
    "pfd ss_hot temp=85.0: reset_ps=abc\n",
    "pfd ss_hot temp=85.0: reset_ps 172\n",
    LINE + LINE,
    "fold ss_hot temp=85.0: reset_ps=1\n",
    ROWS,
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(CrossingError):
        parse(text, "pfd", "ss_hot")


def test_parse_takes_the_figures_of_a_shortened_line():
    text = "arbiter ss_hot temp=85.0: clock_2=3.0263e-08, arbiter_correct_cm0_7=1, d4_2=1.62 and 20 more\n"
    results, _ = parse(text, "arbiter", "ss_hot")
    assert results["arbiter ss_hot temp=85.0"] == {"clock_2": 3.0263e-08, "arbiter_correct_cm0_7": 1.0, "d4_2": 1.62}


def test_misses_and_table_in_both_orders():
    met = ("cp", "ss_hot", "ss", [("pump_current_match", "met on the schematic", "0.8 %")], "")
    missed = ("cp", "ff_cold_high", "ff", [("pump_net_charge", "missed on the schematic", "7.07 ps")], "")
    failed = ("fold", "ss_rc_low", "ss", [], "fold at ss_rc_low: no result line")
    for runs in ([met, missed, failed], [failed, missed, met]):
        assert misses(runs, {}) == [("cp", "ff_cold_high", "pump_net_charge")]
        text = table(runs, {})
        assert "| cp | ff_cold_high | pump_net_charge | missed on the schematic | 7.07 ps |" in text
        assert "| fold | ss_rc_low | - | no result | fold at ss_rc_low: no result line |" in text


def test_a_row_of_fewer_corners_counts_at_its_own_process_only():
    at_ss = ("word_timing", "ss_hot", "ss", [("word_zero", "missed on the schematic", "36 LSB")], "")
    at_tt = ("word_timing", "tt_rc_low", "tt", [("word_zero", "missed on the schematic", "5 LSB")], "")
    narrowed = {"word_zero": {"tt"}}
    for runs in ([at_ss, at_tt], [at_tt, at_ss]):
        assert misses(runs, narrowed) == [("word_timing", "tt_rc_low", "word_zero")]
        text = table(runs, narrowed)
        assert "| word_timing | ss_hot | word_zero | missed on the schematic; a row of tt alone | 36 LSB |" in text
        assert "| word_timing | tt_rc_low | word_zero | missed on the schematic | 5 LSB |" in text


def test_corners_of_the_crossings_configuration():
    found = {name: (temp, process) for name, temp, process in corners()}
    assert found["ss_hot"] == (85, "ss") and found["ff_cold_high"] == (-20, "ff")
    assert found["ss_rc_low"] == (-20, "ss") and len(found) == 7


def test_narrowed_rows_follow_the_included_files():
    narrowed = narrowed_rows()
    assert narrowed["word_zero"] == {"tt"}
    assert narrowed["lock_release_phase"] == {"tt"}
    assert narrowed["stage_sigma"] == {"tt", "ss"}
    assert "pump_net_charge" not in narrowed


def test_corners_refuse_a_configuration_without_crossings(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "signoff/cunal.toml"\n')
    with pytest.raises(CrossingError):
        corners(path)
    with pytest.raises(FileNotFoundError):
        corners(tmp_path / "missing.toml")


def test_parse_takes_ranges_and_missing_measures():
    text = "startup ss_hot temp=85.0: settle_ns=0..75.065, t_hi=none, ib_cp_ua=11.241\n"
    results, _ = parse(text, "startup", "ss_hot")
    assert results["startup ss_hot temp=85.0"] == {"settle_ns": (0.0, 75.065), "t_hi": None, "ib_cp_ua": 11.241}


@pytest.mark.parametrize("value", ["75..0", "1..2..3", "..", "nan..x", "None"])
def test_parse_refuses_garbled_ranges(value):
    with pytest.raises(CrossingError):
        parse(f"startup ss_hot temp=85.0: settle_ns={value}\n", "startup", "ss_hot")
