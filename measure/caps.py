"""First-node capacitance and unit counts of the delay bank, read from a netlist."""

import re

import numpy as np

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?[a-z]*$", re.I)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
UNIT_W, UNIT_L = 0.42, 0.15


class MeasurementError(ValueError):
    pass


def number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise MeasurementError(f"not a number: {word}")
    return float(match[1]) * SCALES[match[2].lower() if match[2] else None]


def microns(word):
    """A size in um, whether written in um or in metres."""
    size = number(word)
    return size * 1e6 if 0 < size < 1e-3 else size


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\s*\+", " ", text)
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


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


def unit_halves(text, net, ground="vss"):
    """Half devices on a net: kit nfets of the unit size with the net on the gate and the rest grounded."""
    count = 0
    for words in lines(text):
        if words[0][0] not in "XxMm" or len(words) < 6:
            continue
        nodes = [word.lower() for word in words[1:5]]
        model = next((word for word in words[5:] if "=" not in word), words[5])
        if "nfet_01v8" not in model.lower() or nodes[1] != net.lower():
            continue
        values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        width, length = (microns(values.get(key, "0")) for key in "wl")
        sized = abs(width - UNIT_W) < 1e-3 and abs(length - UNIT_L) < 1e-3
        if sized and {nodes[0], nodes[2], nodes[3]} == {ground}:
            count += int(round(number(values.get("m", "1"))))
    return count
