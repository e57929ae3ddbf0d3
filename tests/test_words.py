import os
import re
import subprocess
from pathlib import Path

import pytest

from measure import liberty, words
from measure.liberty import LibertyError
from measure.words import LSB, TAU, WordError
from test_logic import build

SMALL = Path(__file__).resolve().parent / "cases" / "small.lib"


# LIBERTY TABLES

def small():
    return liberty.Library.read(SMALL, ["buffer", "flop"])


def test_delay_table_known_points():
    library = small()
    arc = library.timing("buffer", "X", "A", "combinational")
    assert library.lookup(arc, "cell_rise", input_net_transition=0.1e-9,
                          total_output_net_capacitance=0.02e-12) == pytest.approx(0.2e-9)
    # Halfway along both axes: the mean of 0.3 and 0.5 ns.
    assert library.lookup(arc, "cell_rise", input_net_transition=0.2e-9,
                          total_output_net_capacitance=0.03e-12) == pytest.approx(0.4e-9)
    assert library.lookup(arc, "rise_transition", input_net_transition=0.3e-9,
                          total_output_net_capacitance=0.04e-12) == pytest.approx(0.1e-9)


def test_constraint_axes_follow_the_template():
    library = small()
    setup = library.timing("flop", "D", "CLK", "setup_rising")
    assert library.lookup(setup, "rise_constraint", related_pin_transition=0.1e-9,
                          constrained_pin_transition=0.5e-9) == pytest.approx(0.25e-9)
    assert library.lookup(setup, "rise_constraint", related_pin_transition=0.5e-9,
                          constrained_pin_transition=0.1e-9) == pytest.approx(0.01e-9)


def test_capacitance_in_farads():
    assert small().capacitance("buffer", "A") == pytest.approx(2e-15)


def test_missing_cell_arc_or_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty.Library.read(SMALL, ["buffer", "inverter"])
    with pytest.raises(LibertyError):
        small().timing("buffer", "X", "B", "combinational")
    with pytest.raises(LibertyError):
        small().timing("flop", "D", "CLK", "hold_rising")
    with pytest.raises(LibertyError):
        liberty.Library.read(tmp_path / "none.lib", ["buffer"])


def test_garbled_library_fails():
    text = SMALL.read_text()
    for broken in (text.replace('"0.3000000000, 0.4000000000, 0.6000000000"', '"0.3, 0.4"'),
                   text.replace('"0.3000000000, 0.4000000000, 0.6000000000"', '"0.3, x, 0.6"'),
                   text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
                   text.replace("                }\n            }\n        }\n    }\n    cell", "    cell", 1)):
        with pytest.raises(LibertyError):
            library = liberty.Library(broken, ["buffer", "flop"])
            arc = library.timing("buffer", "X", "A", "combinational")
            library.lookup(arc, "cell_rise", input_net_transition=0.1e-9, total_output_net_capacitance=0.02e-12)


# COUNT DELAYS

def constant_cell(name, pins):
    """A cell whose every table holds one value; pins maps a pin to (capacitance, arcs), each arc
    (related pin, timing type, {table: value in ns})."""
    text = [f'cell ("{name}") {{']
    for pin, (capacitance, arcs) in pins.items():
        text.append(f'pin ("{pin}") {{ capacitance : {capacitance}; direction : "input";')
        for related, kind, tables in arcs:
            text.append(f'timing () {{ related_pin : "{related}"; timing_type : "{kind}";')
            for table, value in tables.items():
                template = "check_2_2" if "constraint" in table else "delay_2_3"
                columns = 2 if "constraint" in table else 3
                row = ", ".join([str(value)] * columns)
                second = "0.1, 0.5" if columns == 2 else "0.01, 0.02, 0.04"
                text.append(f'{table} ("{template}") {{ index_1("0.1, 0.5"); index_2("{second}"); '
                            f'values("{row}", "{row}"); }}')
            text.append("}")
        text.append("}")
    text.append("}")
    return "\n".join(text)


def kit_like(gate=(0.10, 0.13), buffer=(0.07, 0.08), rising_q=(0.30, 0.30), falling_q=(0.28, 0.28), setup=0.11,
             hold=-0.03):
    """Kit cells of constant delays, each a (rising, falling) pair in ns."""
    def delay(values):
        return {"cell_rise": values[0], "cell_fall": values[1], "rise_transition": 0.05, "fall_transition": 0.05}

    checks = [("CLK", "setup_rising", {"rise_constraint": setup, "fall_constraint": setup}),
              ("CLK", "hold_rising", {"rise_constraint": hold, "fall_constraint": hold})]
    cells = [
        constant_cell(words.GATE, {"CLK": (0.002, []), "GCLK": (0, [("CLK", "combinational", delay(gate))])}),
        constant_cell(words.BUFFER, {"A": (0.003, []), "X": (0, [("A", "combinational", delay(buffer))])}),
        constant_cell(words.RISING_FLOP, {"CLK": (0.0018, []), "Q": (0, [("CLK", "rising_edge", delay(rising_q))]),
                                          "D": (0.002, checks)}),
        constant_cell(words.FALLING_FLOP, {"CLK_N": (0.0018, []),
                                           "Q": (0, [("CLK_N", "falling_edge", delay(falling_q))])}),
    ]
    header = SMALL.read_text().split("/*")[0]
    return liberty.Library(header + "\n".join(cells) + "\n}\n", words.CELLS)


def test_count_delays_add_every_stage():
    found = words.count_delays(kit_like())
    # The count branch and HIT's replica of it cancel for the rising count, which changes at its flop's
    # delay with the capture setup (late) or less the capture hold of -0.03 ns (early).
    assert found["late"]["rise"] == pytest.approx((0.30 + 0.11) * 1e-9)
    assert found["early"]["rise"] == pytest.approx((0.30 + 0.03) * 1e-9)
    # The falling count is clocked by the branch's falling edge, 0.04 ns slower than HIT's rising one.
    assert found["late"]["fall"] == pytest.approx((0.04 + 0.28 + 0.11) * 1e-9)
    assert found["early"]["fall"] == pytest.approx((0.04 + 0.28 + 0.03) * 1e-9)


def test_count_delays_take_the_slower_edge_late_and_the_faster_early():
    for rising_q in ((0.40, 0.20), (0.20, 0.40)):
        found = words.count_delays(kit_like(rising_q=rising_q, hold=0.05))
        assert found["late"]["rise"] == pytest.approx((0.40 + 0.11) * 1e-9)
        assert found["early"]["rise"] == pytest.approx((0.20 - 0.05) * 1e-9)


def test_count_delays_without_a_hold_table_fail():
    library = kit_like()
    pin = library.cells[words.RISING_FLOP].child("pin", "D")
    pin.groups = [group for group in pin.groups if group.attributes.get("timing_type") != "hold_rising"]
    with pytest.raises(LibertyError):
        words.count_delays(library)


def test_count_delays_on_the_kit_follow_the_corner():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    found = {corner: words.count_delays(liberty.Library.read(folder / f"sky130_fd_sc_hd__{corner}.lib", words.CELLS))
             for corner in ("ff_100C_1v95", "tt_025C_1v80", "ss_n40C_1v60")}
    for end in ("early", "late"):
        for edge in ("rise", "fall"):
            delays = [found[corner][end][edge] for corner in ("ff_100C_1v95", "tt_025C_1v80", "ss_n40C_1v60")]
            assert 0.1e-9 < delays[0] < delays[1] < delays[2] < 4e-9
            assert found["tt_025C_1v80"]["early"][edge] < found["tt_025C_1v80"]["late"][edge]


# SWEEP OUTPUT

def sweep_text(lines, count=None):
    body = "\n".join(lines)
    return f"x_rise = 5\nfine_offset = 44\n{body}\nphotons = {len(lines) if count is None else count}\n"


def test_read_sweep_known():
    figures, photons = words.read_sweep(sweep_text(["photon -2.083333 1 0 -1", "photon 268.750000 1 1 33146"]))
    assert figures["x_rise"] == 5 and figures["fine_offset"] == 44
    assert photons[1] == (pytest.approx(268.75e-9), True, 1, 33146)
    assert photons[0][1:] == (True, 0, -1)


def test_read_sweep_fails_on_errors_and_short_output():
    with pytest.raises(WordError):
        words.read_sweep(sweep_text(["photon 1.0 1 1 12", "ERROR fire edge 0.010 ns off the planned one"]))
    with pytest.raises(WordError):
        words.read_sweep(sweep_text(["photon 1.0 1 1 12", "photon 2.0 1"]))
    with pytest.raises(WordError):
        words.read_sweep(sweep_text(["photon 1.0 1 1 12"], count=2))
    with pytest.raises(WordError):
        words.read_sweep("x_rise = 5\n")


# JUDGE

def photon(lsb, word=None, armed=True, valids=None):
    """A photon lsb LSB after the fire edge with the given word (None: no word)."""
    if valids is None:
        valids = 0 if word is None else 1
    return (lsb * LSB, armed, valids, -1 if word is None else word)


def test_judge_right_words_and_window_ends():
    # Ideal words 110.3, 33010.7, -590, -2 twice, 65534, 65550 and 70010.
    photons = [photon(100.3, 110), photon(33000.7, 33010), photon(-600, None), photon(-12, None), photon(-12, 0),
               photon(65524, 65534), photon(65540, None), photon(70000, None, armed=False)]
    assert words.judge(photons, 10.0) == {"early_words": 0, "missing_words": 0, "wrong_words": 0}


def test_judge_counts_each_fault():
    photons = [photon(100, 100 + 512), photon(-10, 3), photon(5000, None), photon(7000, None, armed=False),
               photon(9000, 9000, valids=2), photon(9500, 9500, armed=False)]
    assert words.judge(photons, 0.0) == {"early_words": 1, "missing_words": 1, "wrong_words": 3}


def test_judge_offset_sign():
    # The ideal word is the time plus the offset, so the time less it is 200 LSB wrong.
    assert words.judge([photon(1000, 1100)], 100.0)["wrong_words"] == 0
    assert words.judge([photon(1000, 900)], 100.0)["wrong_words"] == 1
    assert words.judge([photon(-50, 50)], 100.0) == {"early_words": 0, "missing_words": 0, "wrong_words": 0}
    assert words.judge([photon(-150, 3)], 100.0)["early_words"] == 1


def test_mean_offset():
    assert words.mean_offset([photon(100, 110), photon(200, 230), photon(300, None)]) == pytest.approx(20.0)
    with pytest.raises(WordError):
        words.mean_offset([photon(300, None)])


# DECODE WINDOW

def test_count_delay_range():
    low, high = words.count_delay_range(5, 0.85e-9, 0.25e-9, 0.25)
    # The rising count changes at the delay plus 0.6 ns in P0's frame, within 3.75 intervals of 5.
    assert low == pytest.approx(5 * TAU - 0.6e-9 - 3.75 * TAU)
    assert high == pytest.approx(5 * TAU - 0.6e-9 + 3.75 * TAU)
    assert high - low == pytest.approx(7.5 * TAU)
    later, _ = words.count_delay_range(6, 0.85e-9, 0.25e-9, 0.25)
    assert later - low == pytest.approx(TAU)


def test_count_delay_margin_takes_the_nearer_end_in_both_orders():
    # Earliest changes 0.3 and 0.2 ns above a low end of 0.1 ns, latest 0.9 and 0.5 ns below 1.0 ns.
    count = {"early": {"rise": 0.3e-9, "fall": 0.2e-9}, "late": {"rise": 0.9e-9, "fall": 0.5e-9}}
    assert words.count_delay_margin(count, 0.1e-9, 1.0e-9) == pytest.approx(0.1e-9)
    swapped = {"early": {"rise": 0.2e-9, "fall": 0.3e-9}, "late": {"rise": 0.5e-9, "fall": 0.9e-9}}
    assert words.count_delay_margin(swapped, 0.1e-9, 1.0e-9) == pytest.approx(0.1e-9)
    # The low end nearer: 0.05 ns from it, and an earliest change below it reads negative.
    assert words.count_delay_margin(count, 0.15e-9, 1.5e-9) == pytest.approx(0.05e-9)
    assert words.count_delay_margin(count, 0.25e-9, 1.5e-9) == pytest.approx(-0.05e-9)


def test_count_delay_margin_without_both_ends_fails():
    with pytest.raises(WordError):
        words.count_delay_margin({"late": {"rise": 0.9e-9}}, 0.1e-9, 1.0e-9)
    with pytest.raises(WordError):
        words.count_delay_margin({"early": {}, "late": {"rise": 0.9e-9}}, 0.1e-9, 1.0e-9)


# THE SWEEP BENCH ON THE SHIPPED LOGIC

# Delays of the tt and ff_hot block runs (ns): CLK_BUF to P0, photon to DET and to HIT, HIT to the
# coarse sampling instant, window start behind it, and the kit's count delays at their latest change
# plus setup.
TT = {"clock_to_p0": 0.2745, "det_delay": 0.1663, "hit_delay": 0.4687, "sample_delay": 0.8371,
      "window_offset": 0.1496, "rise_delay": 0.609, "fall_delay": 0.450}
FF = {"clock_to_p0": 0.2853, "det_delay": 0.1573, "hit_delay": 0.3991, "sample_delay": 0.7875,
      "window_offset": 0.1800, "rise_delay": 0.405, "fall_delay": 0.295}


def sweep(tmp_path, parameters=(), delays=TT, shots=48):
    target = tmp_path / "word_timing.vvp"
    build(["rtl/cunal_pkg.sv", "rtl/cunal_decode.sv", "rtl/cunal_logic.sv", "benches/word_timing.sv"],
          "word_timing", target, parameters)
    result = subprocess.run(["vvp", "-n", str(target), *[f"+{name}={value}" for name, value in delays.items()],
                             f"+shots={shots}"], capture_output=True, text=True, timeout=300)
    figures, photons = words.read_sweep(result.stdout)
    latency = (delays["hit_delay"] + delays["sample_delay"] - delays["window_offset"] - delays["clock_to_p0"]) * 1e-9
    return words.judge(photons, latency / LSB - figures["fine_offset"]), words.mean_offset(photons)


def shipped():
    text = (Path(__file__).resolve().parent.parent / "mk" / "logic.mk").read_text()
    return [(name, int(re.search(rf"^LOGIC_{name} \?= (-?\d+)$", text, re.M)[1])) for name in ("X_RISE", "FINE_OFFSET")]


def test_sweep_of_the_shipped_logic_at_tt(tmp_path):
    faults, offset = sweep(tmp_path, shipped())
    assert faults == {"early_words": 0, "missing_words": 0, "wrong_words": 0}
    assert abs(offset) < 2


def test_sweep_of_the_shipped_logic_at_the_earliest_changes(tmp_path):
    # Each count at its earliest change less the capture hold, at tt and at ff_hot.
    for delays in (dict(TT, rise_delay=0.532, fall_delay=0.371), dict(FF, rise_delay=0.349, fall_delay=0.240)):
        faults, _ = sweep(tmp_path, shipped(), delays, shots=96)
        assert faults == {"early_words": 0, "missing_words": 0, "wrong_words": 0}


def test_sweep_finds_the_old_change_interval(tmp_path):
    faults, offset = sweep(tmp_path, [("X_RISE", 15), ("FINE_OFFSET", -39)])
    assert faults["wrong_words"] > 20
    assert offset > 400


def test_sweep_finds_a_falling_count_read_at_its_change(tmp_path):
    # X_RISE = 8 with the counts behind the whole clock tree at ff_hot: the falling count's earliest
    # change less hold, 0.465 ns, lies inside the decode's read window, its latest, 0.592 ns, does not.
    parameters = [("X_RISE", 8), ("FINE_OFFSET", 108)]
    faults, _ = sweep(tmp_path, parameters, dict(FF, rise_delay=0.579, fall_delay=0.465), shots=192)
    assert sum(faults.values()) > 0
    faults, _ = sweep(tmp_path, parameters, dict(FF, rise_delay=0.676, fall_delay=0.592), shots=192)
    assert sum(faults.values()) == 0


def test_sweep_finds_a_count_delay_past_the_range(tmp_path):
    # The decode with X_RISE = 5 tolerates -0.28 to 1.76 ns at tt.
    late = dict(TT, rise_delay=2.0, fall_delay=2.0)
    faults, _ = sweep(tmp_path, shipped(), late, shots=96)
    assert faults["wrong_words"] > 0


def test_sweep_bench_with_missing_delay_fails(tmp_path):
    delays = {name: value for name, value in TT.items() if name != "hit_delay"}
    with pytest.raises(WordError):
        sweep(tmp_path, shipped(), delays)
