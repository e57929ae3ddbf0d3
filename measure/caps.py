"""First-node capacitance of the delay bank, read from an extracted netlist."""

import re

import numpy as np

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?[a-z]*$", re.I)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MeasurementError(ValueError):
    pass


def number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise MeasurementError(f"not a number: {word}")
    return float(match[1]) * SCALES[match[2].lower() if match[2] else None]


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\s*\+", " ", text)
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def devices(text):
    """Count of device lines (X or M cards) in a netlist."""
    found = sum(1 for words in lines(text) if words[0][0] in "XxMm")
    if not found:
        raise MeasurementError("the netlist holds no devices")
    return found


def capacitors(text):
    """Every capacitor as (node, node, farads)."""
    found = []
    for words in lines(text):
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor without a value: {' '.join(words)}")
        found.append((words[1], words[2], number(words[3].split("=")[-1])))
    return found


def piece_of(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def net_capacitance(caps, net):
    """Capacitance of a net and its pieces (NET__*) to every other net, in farads."""
    net = net.lower()
    return sum(farads for a, b, farads in caps if piece_of(a, net) != piece_of(b, net))


def first_nodes(caps, count):
    """Wire capacitance of nets m0 to m<count-1>; a net with no capacitor means no extracted wiring."""
    values = np.array([net_capacitance(caps, f"m{i}") for i in range(count)])
    missing = [f"m{i}" for i in range(count) if not values[i] > 0]
    if missing:
        raise MeasurementError("no wiring capacitance on " + " ".join(missing[:5]) + ", so the netlist is not extracted")
    return values


def wire_fit(values):
    """Fit C = wire + index * strap over the elements: (strap, wire, residuals)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("need three or more finite capacitances")
    index = np.arange(values.size)
    strap, wire = np.polyfit(index, values, 1)
    return float(strap), float(wire), values - (wire + strap * index)


def spread(residual):
    """Worst difference between two elements' wire parts, and the element farthest from the fit."""
    residual = np.asarray(residual, dtype=float)
    return float(residual.max() - residual.min()), int(np.argmax(np.abs(residual)))
