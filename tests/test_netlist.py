"""The extracted bank's capacitors come out in one order, whatever order Magic wrote them in."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("netlist", Path(__file__).parents[1] / "layout" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

DEVICES = [".subckt fine_bank A B VSS", "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
CAPS = ["C0 B A 0.5f", "C1 VSS A 2f", "C2 A B 0.25f", "C3 A VSS 0"]


def test_one_order_from_any():
    first = netlist.capacitors(DEVICES + CAPS + [".ends"])
    second = netlist.capacitors(DEVICES + CAPS[::-1] + [".ends"])
    assert first == second
    assert first[:2] == DEVICES and first[-1] == ".ends"
    # nodes in order within a line, then lines by nodes and by value, not by the value's text
    assert first[2:6] == ["C0 A B 0.25f", "C1 A B 0.5f", "C2 A VSS 0", "C3 A VSS 2f"]


def test_placed_where_the_first_stood():
    lines = ["C9 B A 1f"] + DEVICES + ["C8 A B 2f", ".ends"]
    assert netlist.capacitors(lines) == ["C0 A B 1f", "C1 A B 2f"] + DEVICES + [".ends"]


def test_no_capacitors_left_alone():
    assert netlist.capacitors(DEVICES + [".ends"]) == DEVICES + [".ends"]


@pytest.mark.parametrize("line", ["C0 A B", "C0 A B 1f 2f", "C0 A B onef"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(SystemExit):
        netlist.capacitors(DEVICES + [line, ".ends"])
