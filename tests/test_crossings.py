import pytest

from measure.crossings import CrossingError, parse, table

LINE = "pfd ss_hot: ir=1.47e-08, reset_ps=172.54, reset_dec_ps=166.01\nNot a sign-off.\n"


def test_parse_known_line():
    figures = parse(LINE, "pfd", "ss_hot")
    assert figures == {"ir": 1.47e-08, "reset_ps": 172.54, "reset_dec_ps": 166.01}


def test_parse_takes_only_its_corner():
    text = LINE + "pfd ff_cold_high: reset_ps=90.5\n"
    assert parse(text, "pfd", "ff_cold_high") == {"reset_ps": 90.5}


@pytest.mark.parametrize("text", [
    "",
    "pfd ss_hot:\n",
    "pfd ss_hot: reset_ps=abc\n",
    "pfd ss_hot: reset_ps 172\n",
    LINE + LINE,
    "fold ss_hot: reset_ps=1\n",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(CrossingError):
        parse(text, "pfd", "ss_hot")


def test_table_shows_errors_and_figures():
    text = table([("pfd", [("ss_hot", {"reset_ps": 172.54}, ""), ("tt_rc_low", {}, "no line")])])
    assert "| pfd | ss_hot | reset_ps = 172.5 |" in text
    assert "| pfd | tt_rc_low | no line |" in text


def test_parse_takes_the_figures_of_a_shortened_line():
    text = "arbiter ss_hot: clock_2=3.0263e-08, arbiter_correct_cm0_7=1, d4_2=1.62 and 20 more\n"
    figures = parse(text, "arbiter", "ss_hot")
    assert figures == {"clock_2": 3.0263e-08, "arbiter_correct_cm0_7": 1.0, "d4_2": 1.62}
