import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.caps import MeasurementError, capacitors, devices, first_nodes, net_capacitance, number, spread, wire_fit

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


def test_merged_lines_draw_mismatch_as_separate_devices():
    tool = merge_tool()
    text = tool.rewrite(MERGED, ["HIT", "m3", "VSS"])
    assert ".subckt fine_bank HIT m3 VSS" in text
    assert "mult=3 m=3" in text and "M=3" not in text
    assert ".ends fine_bank" in text
    with pytest.raises(SystemExit):
        tool.rewrite(MERGED, ["HIT", "VSS"])
