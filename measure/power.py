"""Supply power of the power bench: averages over whole clock periods, and the logic as kit cells."""

import json
import re
import sys

import numpy as np

PERIOD = 1.0 / 240e6

# Wire estimate for the unplaced logic: the kit's Liberty wire-load lengths (model "Small") with the
# capacitance of minimum-width met1 from the kit's nominal tech LEF (area plus both edges).
FANOUT_LENGTH_UM = {1: 23.2746, 2: 32.1136, 3: 48.4862, 4: 64.0974, 5: 86.2649, 6: 84.2649}
LENGTH_SLOPE_UM = 8.3631
WIRE_F_PER_UM = 0.14 * 25.7784e-18 + 2 * 40.567e-18

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")


class PowerError(ValueError):
    pass


# AVERAGES

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise PowerError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise PowerError("time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time does not increase")
    return time, value


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, interpolated at both ends."""
    time, value = _checked(time, value)
    if not stop > start:
        raise PowerError(f"empty interval {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"interval {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def period_average(time, value, start, periods, period=PERIOD):
    """Mean of value over a whole number of clock periods from start."""
    if periods != int(periods) or periods < 1:
        raise PowerError(f"an average needs a whole number of periods, not {periods}")
    return integral(time, value, start, start + periods * period) / (periods * period)


def period_spread(time, value, start, periods, period=PERIOD):
    """Largest difference between the means of single periods, relative to their overall mean."""
    means = [period_average(time, value, start + index * period, 1, period) for index in range(int(periods))]
    overall = float(np.mean(means))
    if overall == 0:
        raise PowerError("mean of zero")
    return (max(means) - min(means)) / abs(overall)


def crossings(time, value, threshold, start, stop):
    """Number of times value crosses threshold, either way, between start and stop."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise PowerError(f"interval {start:.4g} to {stop:.4g} s lies outside the run")
    inside = value[(time >= start) & (time < stop)] > threshold
    return int(np.count_nonzero(inside[1:] != inside[:-1]))


def locked_window(edge_counts, expected=16):
    """Check that FOLD_P crossed mid-supply the expected number of times in every window period.

    A line that is not locked moves the fold edges, which makes every window figure meaningless."""
    counts = [int(count) for count in edge_counts]
    if not counts:
        raise PowerError("no window periods to check")
    if any(count != expected for count in counts):
        raise PowerError(f"FOLD_P crosses {counts} times in the window periods, not {expected}; the line is not locked")
    return expected


def supply_power(voltage, current):
    """Power a supply source delivers; ngspice counts the current into its positive terminal."""
    return -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)


def extra_energy(time, power, start, stop, steady):
    """Energy from start to stop above a steady power drawn all along."""
    return integral(time, power, start, stop) - steady * (stop - start)


def shot_energy(window_extra, periods, events):
    """Energy of one shot: extra power over the window periods, plus the energy of its events."""
    if window_extra != window_extra or periods <= 0:
        raise PowerError("window power missing or no periods")
    return window_extra * periods * PERIOD + sum(events)


def total_power(steady, energy_per_shot, rate):
    return steady + energy_per_shot * rate


# LOGIC AS KIT CELLS

def kit_cells(text):
    """Subcircuits of a kit SPICE library: name to (ports, device lines)."""
    cells = {}
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines = iter(joined)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        name, ports, body = fields[1], fields[2:], []
        for inner in lines:
            if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                break
            if inner.strip() and not inner.startswith("*"):
                body.append(inner)
        else:
            raise PowerError(f"subcircuit {name} has no .ends")
        cells[name] = (ports, body)
    if not cells:
        raise PowerError("no subcircuits in the kit library")
    return cells


def with_junctions(line):
    """A kit transistor line with junction areas for one unshared diffusion on each side."""
    if not re.search(r"\bsky130_fd_pr__\w*fet\w*", line) or re.search(r"\bad=", line):
        return line
    width = re.search(r"\bw=(\S+?)u\b", line)
    if not width:
        raise PowerError(f"no width in: {line}")
    microns = float(width[1]) * 1e-6
    area = 0.29 * microns
    perimeter = 2 * (microns + 0.29)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def wire_capacitance(fanout):
    if fanout < 1:
        return 0.0
    if fanout in FANOUT_LENGTH_UM:
        length = FANOUT_LENGTH_UM[fanout]
    else:
        length = FANOUT_LENGTH_UM[6] + LENGTH_SLOPE_UM * (fanout - 6)
    return length * WIRE_F_PER_UM


def pin_capacitances(liberty):
    """Pin capacitance of every cell pin in a Liberty text, in farads (the kit's unit is 1 pF)."""
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', liberty):
        raise PowerError("the Liberty's capacitance unit is not 1 pF")
    found = {}
    cell = pin = None
    for line in liberty.splitlines():
        text = line.strip()
        match = re.match(r'cell\s*\(\s*"?([\w]+)"?\s*\)', text)
        if match:
            cell, pin = match[1], None
            continue
        match = re.match(r'pin\s*\(\s*"?([\w]+)"?\s*\)', text)
        if match:
            pin = match[1]
            continue
        match = re.match(r"capacitance\s*:\s*([-+0-9.eE]+)\s*;", text)
        if match and cell and pin and (cell, pin) not in found:
            found[(cell, pin)] = float(match[1]) * 1e-12
    if not found:
        raise PowerError("no pin capacitance in the Liberty")
    return found


def input_loads(design, top, capacitances):
    """Load that each input bit of the top module puts on its driver: cell pins and wire estimate."""
    module = design["modules"][top]
    loads, pins = {}, {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] != "input":
                continue
            key = (cell["type"], pin)
            if key not in capacitances:
                raise PowerError(f"no capacitance for pin {pin} of {cell['type']}")
            for bit in bits:
                loads[bit] = loads.get(bit, 0.0) + capacitances[key]
                pins[bit] = pins.get(bit, 0) + 1
    result = {}
    for name, port in module["ports"].items():
        if port["direction"] != "input":
            continue
        for bit, spice_name in zip(port["bits"], _port_names(name, port["bits"])):
            result[spice_name] = loads.get(bit, 0.0) + wire_capacitance(pins.get(bit, 0))
    return result


def _port_names(name, bits):
    return [name] if len(bits) == 1 else [f"{name}{index}" for index in range(len(bits))]


def logic_netlist(design, kit, top, extra_cells=()):
    """SPICE text of a Yosys JSON netlist on kit cells: the cells used, then the top subcircuit.

    Cell supplies go to the top's VDD and VSS, and every net gets its wire-load estimate."""
    if top not in design.get("modules", {}):
        raise PowerError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    names = {}
    ports = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise PowerError(f"port {name} is {port['direction']}")
        for bit, spice_name in zip(port["bits"], _port_names(name, port["bits"])):
            if isinstance(bit, str):
                raise PowerError(f"port {spice_name} is tied to constant {bit}")
            names.setdefault(bit, spice_name)
            ports.append(spice_name)

    # INSTANCES
    instances, fanout, used = [], {}, set(extra_cells)
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in kit:
            raise PowerError(f"cell {kind} is not in the kit library")
        used.add(kind)
        directions = cell.get("port_directions")
        if directions is None:
            raise PowerError(f"cell {kind} has no port directions; read the Liberty first")
        nodes = []
        for pin in kit[kind][0]:
            if pin in GROUND_PINS:
                nodes.append("VSS")
            elif pin in SUPPLY_PINS:
                nodes.append("VDD")
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or isinstance(bits[0], str):
                    raise PowerError(f"pin {pin} of a {kind} is not one net")
                nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
                if directions[pin] == "input":
                    fanout[bits[0]] = fanout.get(bits[0], 0) + 1
            elif "input" not in directions.values():
                nodes.append(f"open{index}_{pin}")      # a tie cell's unused side
            else:
                raise PowerError(f"pin {pin} of a {kind} is unconnected")
        instances.append(f"x{index} {' '.join(nodes)} {kind}")
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for bit in port["bits"]:
                fanout[bit] = fanout.get(bit, 0) + 1

    # WIRES
    wires = [f"cw{bit} {names[bit]} VSS {wire_capacitance(count) * 1e15:.3f}f"
             for bit, count in sorted(fanout.items()) if bit in names]

    cells = []
    for kind in sorted(used):
        pins, body = kit[kind]
        cells.append(f".subckt {kind} {' '.join(pins)}")
        cells += [with_junctions(line) for line in body]
        cells.append(f".ends {kind}")
    top_lines = [f".subckt {top} {' '.join(ports)} VDD VSS", *instances, *wires, f".ends {top}"]
    return "\n".join(cells + [""] + top_lines) + "\n"


def write_netlist(json_path, kit_path, top, output_path, extra_cells=()):
    with open(json_path) as handle:
        design = json.load(handle)
    with open(kit_path) as handle:
        kit = kit_cells(handle.read())
    text = logic_netlist(design, kit, top, extra_cells)
    with open(output_path, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: python3 -m measure.power DESIGN.json KIT.spice TOP OUT.spice [EXTRA_CELL ...]")
    write_netlist(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:])
