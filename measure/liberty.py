"""Delay and constraint tables of kit cells, read from a Liberty file."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'\s*(?:(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} groups {kind} {name or ''}")
        return found[0]


# PARSER

def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"unreadable text near {text[position:position + 40]!r}")
        position = match.end()
        if match[1]:
            continue
        tokens.append(match[2] or match[3] or match[4])
    return tokens


def _word(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """Groups of a Liberty text, as a list of top-level groups."""
    tokens = _tokens(text)
    root = Group("root", [])
    stack = [root]
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if len(stack) == 1:
                raise LibertyError("unbalanced '}'")
            stack.pop()
            index += 1
            continue
        if index + 1 >= len(tokens):
            raise LibertyError(f"statement {token!r} is cut short")
        following = tokens[index + 1]
        if following == ":":
            end = index + 2
            while end < len(tokens) and tokens[end] != ";":
                end += 1
            if end >= len(tokens):
                raise LibertyError(f"attribute {token} has no ';'")
            stack[-1].attributes[token] = " ".join(_word(value) for value in tokens[index + 2:end])
            index = end + 1
        elif following == "(":
            close = index + 2
            while close < len(tokens) and tokens[close] != ")":
                close += 1
            if close >= len(tokens):
                raise LibertyError(f"{token}( has no ')'")
            args = [_word(value) for value in tokens[index + 2:close] if value != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else ";"
            if after == "{":
                group = Group(token, args)
                stack[-1].groups.append(group)
                stack.append(group)
                index = close + 2
            else:
                stack[-1].attributes.setdefault(token, args)
                index = close + 2 if after == ";" else close + 1
        else:
            raise LibertyError(f"unexpected {following!r} after {token!r}")
    if len(stack) != 1:
        raise LibertyError("a group is not closed")
    return root.groups


def _block(text, start):
    """Text from start to the brace that closes the first brace after it."""
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError("group without a body")
    depth = 0
    for match in re.finditer(r"[{}]", text[opening:]):
        depth += 1 if match[0] == "{" else -1
        if depth == 0:
            return text[start:opening + match.end()]
    raise LibertyError("group is not closed")


class Library:
    """The templates and the named cells of one Liberty file; other cells are never parsed."""

    def __init__(self, text, cells):
        if not re.search(r'time_unit\s*:\s*"1ns"', text):
            raise LibertyError("the Liberty's time unit is not 1 ns")
        if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text):
            raise LibertyError("the Liberty's capacitance unit is not 1 pF")
        self.templates = {}
        for match in re.finditer(r"lu_table_template\s*\(", text):
            group = parse(_block(text, match.start()))[0]
            self.templates[group.args[0]] = [group.attributes.get(f"variable_{n}") for n in (1, 2)]
        self.cells = {}
        for name in cells:
            match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', text)
            if not match:
                raise LibertyError(f"no cell {name}")
            self.cells[name] = parse(_block(text, match.start()))[0]

    @classmethod
    def read(cls, path, cells):
        path = Path(path)
        if not path.is_file():
            raise LibertyError(f"{path} is missing")
        return cls(path.read_text(), cells)

    def pin(self, cell, pin):
        if cell not in self.cells:
            raise LibertyError(f"cell {cell} was not read")
        return self.cells[cell].child("pin", pin)

    def capacitance(self, cell, pin):
        """Input capacitance of a pin in farads."""
        value = self.pin(cell, pin).attributes.get("capacitance")
        if value is None:
            raise LibertyError(f"{cell}/{pin} has no capacitance")
        return float(value) * 1e-12

    def timing(self, cell, pin, related, kind):
        found = [group for group in self.pin(cell, pin).children("timing")
                 if group.attributes.get("related_pin") == related
                 and group.attributes.get("timing_type", "combinational") == kind]
        if len(found) != 1:
            raise LibertyError(f"{cell}/{pin}: {len(found)} {kind} arcs from {related}")
        return found[0]

    def lookup(self, group, table, **variables):
        """One table of a timing group at the given template variables (seconds and farads), linear
        between the table's points and beyond its ends, in seconds."""
        tables = group.children(table)
        if len(tables) != 1:
            raise LibertyError(f"{len(tables)} tables {table}")
        found = tables[0]
        names = self.templates.get(found.args[0] if found.args else None)
        if names is None:
            raise LibertyError(f"table {table} has an unknown template")
        scale = {"input_net_transition": 1e9, "related_pin_transition": 1e9, "constrained_pin_transition": 1e9,
                 "total_output_net_capacitance": 1e12}
        try:
            values = np.array([[float(value) for value in row.split(",")] for row in found.attributes["values"]])
            axes = [np.array([float(value) for value in found.attributes[f"index_{n}"][0].split(",")])
                    for n in (1, 2) if names[n - 1]]
            points = [variables[name] * scale[name] for name in names if name]
        except (KeyError, ValueError) as error:
            raise LibertyError(f"table {table}: {error}") from None
        if len(axes) == 1:
            values = values.reshape(1, -1)
            axes, points = [np.zeros(1)] + axes, [0.0] + points
        if values.shape != (axes[0].size, axes[1].size):
            raise LibertyError(f"table {table} is {values.shape}, its indices {axes[0].size} by {axes[1].size}")
        return 1e-9 * _bilinear(axes[0], axes[1], values, points[0], points[1])


def _weights(axis, point):
    if axis.size == 1:
        return 0, 0, 0.0
    index = int(np.clip(np.searchsorted(axis, point) - 1, 0, axis.size - 2))
    return index, index + 1, (point - axis[index]) / (axis[index + 1] - axis[index])


def _bilinear(first, second, values, x, y):
    i0, i1, u = _weights(first, x)
    j0, j1, v = _weights(second, y)
    low = values[i0, j0] + v * (values[i0, j1] - values[i0, j0])
    high = values[i1, j0] + v * (values[i1, j1] - values[i1, j0])
    return float(low + u * (high - low))
