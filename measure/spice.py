"""Simulations run by command benches: decks on the corner's header and netlist, and their printed figures."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(Error|ERROR)\b|\berror\b.*\b(line|card|model)\b|simulation\(s\) aborted|doAnalyses:", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_FE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + " ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def head(levels=()):
    """Include lines for the corner's models and cells, and the levels above the cells."""
    env = environment()
    root = Path.cwd()
    lines = [".include " + env["SIGNOFF_HEADER"], ".include " + env["SIGNOFF_NETLIST"]]
    # A level that the corner's netlist already holds, such as a drawn block's extraction, is not
    # included again from its schematic.
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(env["SIGNOFF_NETLIST"]).read_text(), re.M | re.I))
    lines += [".include " + str(root / "spice" / f"{level}.spice") for level in levels if level.lower() not in
              {name.lower() for name in defined}]
    lines += [f".param vdd={env['SIGNOFF_VDD']}", f".param vdd_fe={env['SIGNOFF_VDD_FE']}"]
    # KLU factors these netlists three to four times faster than the default solver.
    # It breaks .noise, so noise decks must not use this head.
    lines += [".option klu"]
    return "\n".join(lines) + "\n"


def figures(text, wanted):
    """The 'name = number' lines of an ngspice log; every wanted name must be there, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError("figures not printed: " + " ".join(missing))
    bad = [name for name in wanted if found[name] != found[name] or abs(found[name]) == float("inf")]
    if bad:
        raise SimulationError("figures not finite: " + " ".join(bad))
    return found


def failed(log):
    """Whether an ngspice log reports an error."""
    return bool(ERROR.search(log))


def run(deck, name, wanted, folder=None):
    """Run one deck in the bench's folder, or in a folder of its own, and return its figures."""
    folder = Path(folder or environment()["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or failed(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{name}: ngspice failed\n{tail}")
    return figures(log, wanted)
