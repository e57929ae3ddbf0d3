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


def between(caps, net, other):
    """Capacitance between the pieces of net and every net whose name fully matches the
    pattern other (pieces stripped), in farads."""
    net = net.lower()
    pattern = re.compile(other, re.I)
    total = 0.0
    for a, b, farads in caps:
        for mine, theirs in ((a, b), (b, a)):
            if piece_of(mine, net) and not piece_of(theirs, net):
                if pattern.fullmatch(re.sub(r"__\d+$", "", theirs)):
                    total += farads
    return total


def fold_rails(caps):
    """Loads of the fold pair: each rail's total, the pair's own coupling, the worst rail's
    coupling to the arbiter clocks and to the arbiter outputs, and the rails' mismatch."""
    rails = {net: net_capacitance(caps, net) for net in ("FOLD_P", "FOLD_N")}
    missing = [net for net, value in rails.items() if not value > 0]
    if missing:
        raise MeasurementError("no capacitance on " + " ".join(missing) + ", so the netlist is not extracted")
    return {
        "fold_p": rails["FOLD_P"],
        "fold_n": rails["FOLD_N"],
        "fold_pair": between(caps, "FOLD_P", "FOLD_N"),
        "fold_mismatch": abs(rails["FOLD_P"] - rails["FOLD_N"]),
        "fold_k": max(between(caps, net, r"k\d+") for net in rails),
        "fold_arbf": max(between(caps, net, r"arbf\d+") for net in rails),
    }
