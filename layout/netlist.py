"""The merged extraction of the bank, checked against the unmerged one and given the schematic's ports."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TERMINALS = ("ad", "as", "pd", "ps")


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([kmunpf]?)", word, re.I)
    if not match:
        raise SystemExit(f"not a number: {word}")
    scale = {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2].lower()]
    return float(match[1]) * scale


def devices(text):
    """Totals of width and junctions over the devices of each kind and connection."""
    totals = defaultdict(lambda: defaultdict(float))
    for line in joined(text):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.lower().split("=", 1) for word in words[6:])
        count = number(values.get("m", "1"))
        key = (model, gate, body, tuple(sorted((drain, source))), values["l"])
        totals[key]["count"] += count
        totals[key]["w"] += count * number(values["w"])
        for name in TERMINALS:
            totals[key][name] += count * number(values[name])
    return totals


def compare(merged, unmerged):
    """Every kind and connection must keep its width and junctions through the merge."""
    if set(merged) != set(unmerged):
        raise SystemExit("merging changed which devices there are")
    for key, values in unmerged.items():
        for name, value in values.items():
            if abs(merged[key][name] - value) > 1e-6 * max(1.0, abs(value)):
                raise SystemExit(f"merging changed {name} of {key}: {value} against {merged[key][name]}")


def ports(schematic):
    match = re.search(r"^\.subckt\s+fine_bank\s+(.*)$", schematic, re.M | re.I)
    if not match:
        raise SystemExit("the schematic holds no fine_bank")
    return match[1].split()


def capacitors(lines):
    """Magic writes the parasitic capacitors in an order that changes from run to run, and ngspice's
    sums, so its time steps and the channel's figures, follow that order. Each capacitor's nodes are
    put in order, the capacitors sorted by nodes and value and numbered anew, in the place of the
    first."""
    found = [index for index, line in enumerate(lines) if line[:1] and line[0] in "Cc"]
    if not found:
        return lines
    kept = []
    for index in found:
        words = lines[index].split()
        if len(words) != 4:
            raise SystemExit(f"not a two-node capacitor: {lines[index]}")
        kept.append((*sorted(words[1:3]), number(words[3]), words[3]))
    kept.sort()
    ordered = [f"C{index} {first} {second} {value}" for index, (first, second, _, value) in enumerate(kept)]
    skipped = set(found)
    rest = [line for index, line in enumerate(lines) if index not in skipped]
    return rest[:found[0]] + ordered + rest[found[0]:]


def rewrite(text, names):
    """The schematic's port order, each merged count as the kit's mult as well as m, and the
    capacitors in a fixed order."""
    header = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
    lines = []
    for line in joined(text):
        match = header.match(line)
        if match:
            found = set(match[2].split())
            if found != set(names):
                raise SystemExit(f"ports differ from the schematic: {sorted(found ^ set(names))}")
            line = ".subckt fine_bank " + " ".join(names)
        elif line.lower().startswith(".ends"):
            line = ".ends fine_bank"
        elif line[:1] in "Xx":
            line = re.sub(r"\bM=(\d+)", r"mult=\1 m=\1", line)
        lines.append(line)
    return "\n".join(capacitors(lines)) + "\n"


def floating(text):
    """Nodes that Magic marks as floating: metal joined to nothing but capacitors, which leaves
    the operating point of the netlist singular."""
    found = sorted({line.split()[1] for line in joined(text) if line.rstrip().endswith("**FLOATING")})
    if found:
        raise SystemExit(f"{len(found)} floating nodes in the extraction, first {found[0]}")


def main(schematic, raw, unmerged, target):
    merged_text = Path(raw).read_text()
    floating(merged_text)
    compare(devices(merged_text), devices(Path(unmerged).read_text()))
    text = rewrite(merged_text, ports(Path(schematic).read_text()))
    Path(target).write_text("* fine_bank, extracted with parallel devices merged\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: netlist.py SCHEMATIC MERGED UNMERGED TARGET")
    main(*sys.argv[1:])
