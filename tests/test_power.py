import numpy as np
import pytest

from measure import power
from measure.power import PERIOD, PowerError

KIT = """* header
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
R1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""

LIBERTY = """library (kit) {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.0023000000;
            rise_capacitance : 0.0024000000;
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            capacitance : 0.0015000000;
        }
        pin ("B") {
            capacitance : 0.0016000000;
        }
    }
}
"""


def design(cells=None, ports=None):
    """Two inverters in a row from IN[0] to OUT, and IN[1] into a NAND with the first output."""
    return {"modules": {"top": {
        "ports": ports or {"IN": {"direction": "input", "bits": [2, 3]},
                           "OUT": {"direction": "output", "bits": [5]}},
        "cells": cells or {
            "a": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                  "connections": {"A": [2], "Y": [4]}},
            "b": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                  "connections": {"A": [4], "Y": [5]}},
            "c": {"type": "sky130_fd_sc_hd__nand2_1",
                  "port_directions": {"A": "input", "B": "input", "Y": "output"},
                  "connections": {"A": [4], "B": [3], "Y": [6]}},
        },
        "netnames": {},
    }}}


# AVERAGES

def test_period_average_of_a_pulse_train():
    # One 1 mA pulse of a quarter period in each period, sampled unevenly.
    time = np.sort(np.concatenate([np.linspace(0, 10 * PERIOD, 4001), np.linspace(0, 10 * PERIOD, 777)[1:-1]]))
    time = np.unique(time)
    current = np.where((time % PERIOD) < PERIOD / 4, 1e-3, 0.0)
    assert power.period_average(time, current, 2 * PERIOD, 4) == pytest.approx(0.25e-3, rel=0.01)


def test_period_average_needs_whole_periods():
    time = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(PowerError):
        power.period_average(time, np.ones_like(time), 0, 1.5)
    with pytest.raises(PowerError):
        power.period_average(time, np.ones_like(time), 0, 0)


def test_integral_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert power.integral(time, value, 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(PowerError):
        power.integral(time, np.ones_like(time), 0, 2e-9)
    with pytest.raises(PowerError):
        power.integral(time, np.ones_like(time), 0.5e-9, 0.5e-9)


def test_garbled_samples_fail():
    time = np.linspace(0, 1e-9, 11)
    value = np.ones_like(time)
    value[4] = np.nan
    with pytest.raises(PowerError):
        power.integral(time, value, 0, 1e-9)
    with pytest.raises(PowerError):
        power.integral(time[::-1], np.ones_like(time), 0, 1e-9)
    with pytest.raises(PowerError):
        power.integral(time, value[:5], 0, 1e-9)


def test_crossings_of_a_square_wave():
    time = np.linspace(0, 4 * PERIOD, 8001)
    fold = np.where(((time + PERIOD / 32) // (PERIOD / 16)) % 2 == 0, 0.0, 1.8)
    assert power.crossings(time, fold, 0.9, PERIOD, 2 * PERIOD) == 16
    assert power.crossings(time, np.full_like(time, 1.8), 0.9, PERIOD, 2 * PERIOD) == 0
    with pytest.raises(PowerError):
        power.crossings(time, fold, 0.9, PERIOD, 5 * PERIOD)


def test_locked_window_needs_sixteen_in_every_period():
    assert power.locked_window([16, 16]) == 16
    assert power.locked_window(iter([16, 16, 16])) == 16
    for counts in ([16, 15], [15, 16], [16, 32], [32, 16], [0, 0]):
        with pytest.raises(PowerError):
            power.locked_window(counts)
    with pytest.raises(PowerError):
        power.locked_window([])


def test_locked_window_on_a_fold_that_stops():
    # Sixteen crossings in the first period, then the fold sticks at one rail.
    time = np.linspace(0, 2 * PERIOD, 16001)
    fold = np.where(((time + PERIOD / 32) // (PERIOD / 16)) % 2 == 0, 0.0, 1.8)
    fold[time >= PERIOD] = 1.8
    counts = [power.crossings(time, fold, 0.9, k * PERIOD, (k + 1) * PERIOD) for k in range(2)]
    assert counts[0] == 16
    with pytest.raises(PowerError):
        power.locked_window(counts)


def test_supply_power_sign():
    # A source that delivers 2 mA shows -2 mA in ngspice.
    assert power.supply_power(1.8, np.array([-2e-3]))[0] == pytest.approx(3.6e-3)


def test_extra_energy_above_steady():
    time = np.linspace(0, 4e-9, 401)
    draw = np.full_like(time, 1e-3)
    draw[(time >= 1e-9) & (time < 2e-9)] += 2e-3
    assert power.extra_energy(time, draw, 0, 4e-9, 1e-3) == pytest.approx(2e-12, rel=0.02)


def test_period_spread_in_both_orders():
    time = np.linspace(0, 2 * PERIOD, 2001)
    rising = np.where(time < PERIOD, 1.0, 1.5)
    falling = np.where(time < PERIOD, 1.5, 1.0)
    for value in (rising, falling):
        assert power.period_spread(time, value, 0, 2) == pytest.approx(0.4, rel=0.01)


def test_shot_energy_and_total():
    energy = power.shot_energy(0.1e-3, 138, [2e-12, 3e-12])
    assert energy == pytest.approx(0.1e-3 * 138 * PERIOD + 5e-12)
    assert power.total_power(1e-3, energy, 250e3) == pytest.approx(1e-3 + energy * 250e3)
    with pytest.raises(PowerError):
        power.shot_energy(float("nan"), 138, [])


# LOGIC AS KIT CELLS

def test_kit_cells_join_continuations():
    cells = power.kit_cells(KIT)
    assert cells["sky130_fd_sc_hd__nand2_1"][0] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(cells["sky130_fd_sc_hd__inv_1"][1]) == 2


def test_kit_cells_unterminated_fails():
    with pytest.raises(PowerError):
        power.kit_cells(".subckt x A\nX0 A A A A sky130_fd_pr__nfet_01v8 w=1u l=1u\n")
    with pytest.raises(PowerError):
        power.kit_cells("* nothing\n")


def test_junction_areas():
    line = power.with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert "ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in line
    resistor = "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"
    assert power.with_junctions(resistor) == resistor


def test_wire_capacitance_grows_with_fanout():
    assert power.wire_capacitance(0) == 0
    assert power.wire_capacitance(1) == pytest.approx(23.2746 * 84.743e-18, rel=1e-3)
    assert power.wire_capacitance(10) == pytest.approx((84.2649 + 4 * 8.3631) * 84.743e-18, rel=1e-3)


def test_logic_netlist_maps_pins_in_kit_order():
    text = power.logic_netlist(design(), power.kit_cells(KIT), "top", ["sky130_fd_sc_hd__nand2_1"])
    assert ".subckt top IN0 IN1 OUT VDD VSS" in text
    assert "x0 IN0 VSS VSS VDD VDD n4 sky130_fd_sc_hd__inv_1" in text
    assert "x1 n4 VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1" in text
    assert "x2 n4 IN1 VSS VSS VDD VDD n6 sky130_fd_sc_hd__nand2_1" in text
    assert "ad=" in text
    # n4 drives two pins, OUT leaves the block, n6 drives nothing.
    assert f"cw4 n4 VSS {power.wire_capacitance(2) * 1e15:.3f}f" in text
    assert "cw6" not in text


def test_logic_netlist_rejects_bad_designs():
    kit = power.kit_cells(KIT)
    unknown = design({"a": {"type": "sky130_fd_sc_hd__xor2_1", "port_directions": {"A": "input"},
                            "connections": {"A": [2]}}})
    with pytest.raises(PowerError):
        power.logic_netlist(unknown, kit, "top")
    open_pin = design({"a": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                             "connections": {"A": [2]}}})
    with pytest.raises(PowerError):
        power.logic_netlist(open_pin, kit, "top")
    # A tie cell may leave its other side open; a cell with inputs may not.
    tie = {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output"},
           "connections": {"HI": [3]}}
    text = power.logic_netlist(design({"t": tie}), kit, "top")
    assert "x0 VSS VSS VDD VDD IN1 open0_LO sky130_fd_sc_hd__conb_1" in text
    constant = design(ports={"IN": {"direction": "input", "bits": ["0", 3]},
                             "OUT": {"direction": "output", "bits": [5]}})
    with pytest.raises(PowerError):
        power.logic_netlist(constant, kit, "top")
    with pytest.raises(PowerError):
        power.logic_netlist(design(), kit, "other")


def test_pin_capacitances_and_input_loads():
    capacitances = power.pin_capacitances(LIBERTY)
    assert capacitances[("sky130_fd_sc_hd__inv_1", "A")] == pytest.approx(2.3e-15)
    loads = power.input_loads(design(), "top", capacitances)
    assert loads["IN0"] == pytest.approx(2.3e-15 + power.wire_capacitance(1))
    assert loads["IN1"] == pytest.approx(1.6e-15 + power.wire_capacitance(1))


def test_pin_capacitances_need_picofarads():
    with pytest.raises(PowerError):
        power.pin_capacitances(LIBERTY.replace('"pf"', '"ff"'))
    with pytest.raises(PowerError):
        power.pin_capacitances('capacitive_load_unit(1, "pf");\n')
