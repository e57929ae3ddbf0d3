"""Kit devices of a SPICE netlist, flattened as ngspice names them, and the devices that drive a node."""

import re
from collections import namedtuple
from pathlib import Path

KIT = "sky130_fd_pr__"
Device = namedtuple("Device", "path model nodes")


class NetlistError(ValueError):
    pass


def statements(text):
    """Lines of a netlist as lower-case words, with continuations joined and comments dropped."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    found = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            found.append(line.lower().split())
    return found


def subcircuits(text):
    """Every .subckt of a netlist as {name: (ports, statements)}."""
    found = {}
    current = None
    for words in statements(text):
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def top_level(text):
    """Element lines of a deck outside its subcircuits and its control block; the first line is the title."""
    found = []
    depth = 0
    control = False
    for words in statements(text.partition("\n")[2]):
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif not control and depth == 0 and not words[0].startswith("."):
            found.append(words)
    return found


def instance(words):
    """Nodes and subcircuit name of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance without nodes: {' '.join(words)}")
    return plain[:-1], plain[-1]


class Circuit:
    """The kit devices of a deck, with every subcircuit expanded, and the nodes that sources hold."""

    def __init__(self, deck, library):
        self.library = library
        self.devices = []
        self.held = {"0"}
        self.named = set()
        for words in top_level(deck):
            self._element(words, "", {})
        inner = {node for node in self.named if "." in node} - self.nodes()
        if inner:
            raise NetlistError("the deck names inner nodes that no device has: " + " ".join(sorted(inner)))

    def _node(self, node, prefix, mapping):
        if node == "0" or not prefix:
            return node
        return mapping.get(node, f"{prefix}{node}")

    def _element(self, words, prefix, mapping):
        kind = words[0][0]
        if not prefix and kind in "rlcvibeg":
            self.named.update(words[1:5] if kind in "eg" else words[1:3])
        if kind == "v":
            self.held.update(self._node(node, prefix, mapping) for node in words[1:3])
        if kind != "x":
            return
        nodes, name = instance(words)
        nodes = [self._node(node, prefix, mapping) for node in nodes]
        path = f"{prefix}{words[0]}"
        if name.startswith(KIT):
            self.devices.append(Device(path, name[len(KIT):], tuple(nodes)))
            return
        if name not in self.library:
            raise NetlistError(f"{path}: no subcircuit {name}")
        ports, body = self.library[name]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
        inner = dict(zip(ports, nodes))
        for words in body:
            self._element(words, f"{path}.", inner)

    def nodes(self):
        return {node for device in self.devices for node in device.nodes}

    def resolve(self, name):
        """A node by its schematic name, or by the name that extraction gives it (x1/n becomes x1_n)."""
        name = name.lower()
        known = self.nodes() | self.held
        if name in known:
            return name
        head, _, tail = name.partition(".")
        flat = f"{head}.{tail.replace('.', '_')}" if tail else name
        if flat in known:
            return flat
        raise NetlistError(f"no node {name}")

    def under(self, prefix):
        """Every device inside an instance."""
        found = [device for device in self.devices if device.path.startswith(prefix.lower() + ".")]
        if not found:
            raise NetlistError(f"no devices under {prefix}")
        return found

    def drivers(self, node):
        """Devices whose channels reach a node without passing a gate or a held node.

        The search runs through the channels of transistors and through resistors, and stops at
        any node that is a transistor gate or is held by a source, so a stack and its starving
        devices count with the node, while the stage before it does not.
        """
        node = self.resolve(node)
        gates = {device.nodes[1] for device in self.devices if "fet" in device.model}
        found, seen, frontier = [], {node}, [node]
        while frontier:
            current = frontier.pop()
            for device in self.devices:
                ends = channel(device)
                if current not in ends or device in found:
                    continue
                found.append(device)
                for other in ends:
                    if other not in seen and other not in gates and other not in self.held:
                        seen.add(other)
                        frontier.append(other)
        if not found:
            raise NetlistError(f"nothing drives {node}")
        return sorted(found)


def channel(device):
    if "fet" in device.model:
        return device.nodes[0], device.nodes[2]
    if device.model.startswith("res"):
        return device.nodes[0], device.nodes[1]
    return ()


def noise_vectors(devices):
    """Names of the vectors in which ngspice's noise analysis gives each device's own output noise."""
    names = []
    for device in devices:
        if "fet" in device.model:
            names.append(f"onoise.m.{device.path}.m{KIT}{device.model}")
        elif device.model.startswith("res"):
            names += [f"onoise_r.{device.path}.x0.{part}" for part in ("rbody", "rhead")]
    if not names:
        raise NetlistError("no noisy devices in " + " ".join(device.path for device in devices))
    return names


def library(paths):
    """Subcircuits of several netlist files; a name defined twice is an error."""
    found = {}
    for path in paths:
        for name, body in subcircuits(Path(path).read_text()).items():
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = body
    return found
