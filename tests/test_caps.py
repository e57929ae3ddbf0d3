import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.caps import (MeasurementError, between, capacitors, devices, first_nodes, fold_rails, net_capacitance, number, spread,
                          wire_fit)

NETLIST = """* extracted
.subckt fine_bank m0 m1 VSS
Cw0 m0 VSS 2e-15
Cw1 VSS m0 1f
Cw2 m0 m1 0.5f
Cw3 m1__1 VSS
+ 3e-15
Cw4 m1 m1__1 7e-15
* Cw5 m0 VSS 9e-15
C6 m10 VSS 4f
.ends
"""


def test_numbers():
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("2p") == pytest.approx(2e-12)
    assert number("3fF") == pytest.approx(3e-15)
    assert number("4meg") == pytest.approx(4e6)
    with pytest.raises(MeasurementError):
        number("f2")


def test_net_capacitance_known():
    found = capacitors(NETLIST)
    assert net_capacitance(found, "m0") == pytest.approx(3.5e-15)
    # m1 with its piece m1__1, leaving out the capacitor between the two pieces
    assert net_capacitance(found, "m1") == pytest.approx(3.5e-15)
    assert net_capacitance(found, "M1") == pytest.approx(3.5e-15)


def test_first_nodes_missing_net_fails():
    found = capacitors(NETLIST)
    assert list(first_nodes(found, 2)) == pytest.approx([3.5e-15, 3.5e-15])
    with pytest.raises(MeasurementError):
        first_nodes(found, 3)


def test_devices_counted():
    text = NETLIST.replace("Cw0", "X1 m0 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=3 m=3\nCw0")
    assert devices(text) == 1
    assert devices(text + "X2 a b c d sky130_fd_pr__pfet_01v8 w=1 l=0.15\n* X3 a b c d nfet\n") == 2
    with pytest.raises(MeasurementError):
        devices(NETLIST)


def test_capacitor_without_value_fails():
    with pytest.raises(MeasurementError):
        capacitors("C1 a b\n")


def test_wire_fit_known_answer():
    values = 50e-15 + 2e-15 * np.arange(32)
    values[7] += 0.6e-15
    strap, wire, residual = wire_fit(values)
    assert strap == pytest.approx(2e-15, rel=0.01)
    assert wire == pytest.approx(50e-15, rel=0.01)
    width, worst = spread(residual)
    assert width == pytest.approx(0.6e-15, rel=0.1)
    assert worst == 7


def test_wire_fit_both_orders_and_scale():
    values = 50e-15 + 2e-15 * np.arange(32)
    values[25] -= 0.8e-15
    strap, _, residual = wire_fit(values)
    strap_back, _, residual_back = wire_fit(values[::-1])
    assert strap_back == pytest.approx(-strap)
    assert spread(residual)[1] == 25
    assert spread(residual_back)[1] == 31 - 25
    assert spread(residual)[0] == pytest.approx(spread(residual_back)[0])
    assert wire_fit(2 * values)[0] == pytest.approx(2 * strap)


def test_wire_fit_garbled_fails():
    with pytest.raises(MeasurementError):
        wire_fit([1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        wire_fit([1e-15, float("nan"), 3e-15, 4e-15])


# MERGED EXTRACTION
def merge_tool():
    path = Path(__file__).resolve().parents[1] / "layout" / "netlist.py"
    spec = importlib.util.spec_from_file_location("netlist", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


UNMERGED = """.subckt fine_bank_flat VSS m3 HIT
X0 VSS m3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.07 as=0.1218 ps=1.07 w=0.42 l=0.15
X1 VSS m3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.07 as=0.1218 ps=1.07 w=0.42 l=0.15
X2 VSS m3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.07 as=0.1218 ps=1.07 w=0.42 l=0.15
X3 m3 HIT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
C0 m3 VSS 1.5f
.ends
"""
MERGED = """.subckt fine_bank_flat VSS m3 HIT
X0 VSS m3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.07 as=0.1218 ps=1.07 w=0.42 l=0.15 M=3
X3 VSS HIT m3 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
C0 m3 VSS 1.5f
.ends
"""


def test_merge_keeps_widths_and_junctions():
    tool = merge_tool()
    tool.compare(tool.devices(MERGED), tool.devices(UNMERGED))
    lumped = MERGED.replace("ad=0.1218 pd=1.07 as=0.1218", "ad=0.1218 pd=1.07 as=0.3654")
    with pytest.raises(SystemExit):
        tool.compare(tool.devices(lumped), tool.devices(UNMERGED))
    with pytest.raises(SystemExit):
        tool.compare(tool.devices(MERGED.replace("M=3", "M=2")), tool.devices(UNMERGED))


def test_floating_node_fails():
    tool = merge_tool()
    tool.floating(MERGED)
    with pytest.raises(SystemExit, match="1 floating"):
        tool.floating(MERGED.replace("C0 m3 VSS 1.5f", "C0 m3 VSS 1.5f\nC1 m4_77_360# VSS 0.4f $ **FLOATING"))


def test_merged_lines_draw_mismatch_as_separate_devices():
    tool = merge_tool()
    text = tool.rewrite(MERGED, ["HIT", "m3", "VSS"])
    assert ".subckt fine_bank HIT m3 VSS" in text
    assert "mult=3 m=3" in text and "M=3" not in text
    assert ".ends fine_bank" in text
    with pytest.raises(SystemExit):
        tool.rewrite(MERGED, ["HIT", "VSS"])


# FOLD PAIR
FOLD = """.subckt fine_bank FOLD_P FOLD_N VSS
C0 FOLD_P VSS 40f
C1 FOLD_N VSS 50f
C2 FOLD_P FOLD_N 2f
C3 FOLD_P__1 k3 1.5f
C4 k12 FOLD_P 0.5f
C5 FOLD_N ARBF7 3f
C6 FOLD_N xa7_out_n 4f
C7 FOLD_P__1 FOLD_P 9f
C8 kx FOLD_N 6f
.ends
"""


def test_fold_rails_known():
    found = capacitors(FOLD)
    figures = fold_rails(found)
    assert figures["fold_p"] == pytest.approx(44e-15)
    assert figures["fold_n"] == pytest.approx(65e-15)
    assert figures["fold_pair"] == pytest.approx(2e-15)
    assert figures["fold_mismatch"] == pytest.approx(21e-15)
    # k3 and k12 on FOLD_P; kx is no arbiter clock
    assert figures["fold_k"] == pytest.approx(2e-15)
    assert figures["fold_arbf"] == pytest.approx(3e-15)


def test_fold_worst_rail_in_both_orders():
    swapped = FOLD.replace("FOLD_P", "TEMP").replace("FOLD_N", "FOLD_P").replace("TEMP", "FOLD_N")
    figures = fold_rails(capacitors(FOLD))
    back = fold_rails(capacitors(swapped))
    assert back["fold_p"] == pytest.approx(figures["fold_n"])
    assert back["fold_n"] == pytest.approx(figures["fold_p"])
    for name in ("fold_pair", "fold_mismatch", "fold_k", "fold_arbf"):
        assert back[name] == pytest.approx(figures[name])


def test_between_both_orders_and_pieces():
    found = capacitors(FOLD)
    assert between(found, "FOLD_N", "FOLD_P") == pytest.approx(between(found, "FOLD_P", "FOLD_N"))
    assert between(found, "fold_p", r"k\d+") == pytest.approx(2e-15)
    assert between(found, "FOLD_P", "VSS") == pytest.approx(40e-15)


def test_fold_missing_rail_fails():
    with pytest.raises(MeasurementError):
        fold_rails(capacitors(FOLD.replace("FOLD_N", "OTHER")))
    with pytest.raises(MeasurementError):
        fold_rails(capacitors("C0 a b 1f\n"))
