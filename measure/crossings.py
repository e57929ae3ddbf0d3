import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/cunal_crossings.toml"
FOLDER = Path("build/crossings")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")


class CrossingError(RuntimeError):
    pass


def load(config):
    """The [[corner]] and [[spec]] entries of a configuration and of every file that it includes."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    entries = {"corner": list(data.get("corner", [])), "spec": list(data.get("spec", []))}
    for path in [included] if isinstance(included, str) else included:
        for key, found in load(path).items():
            entries[key] += found
    return entries


def corners(config=CONFIG):
    """(name, temperature, process) of every crossing that the configuration declares itself."""
    data = tomllib.loads(Path(config).read_text())
    found = [(corner["name"], corner["temp"], corner["process"]) for corner in data.get("corner", [])]
    if not found:
        raise CrossingError(f"{config} declares no crossing")
    return found


def narrowed_rows(config=CONFIG):
    """{row: processes} of the rows that name fewer corners, such as those held at tt alone."""
    entries = load(config)
    process = {corner["name"]: corner["process"] for corner in entries["corner"]}
    return {row["name"]: {process[name] for name in row["corners"]} for row in entries["spec"] if "corners" in row}


def value_of(text, where):
    """A printed value: a number, "none" for a measure that found nothing, or "LOW..HIGH" over runs."""
    if text == "none":
        return None
    try:
        parts = [float(part) for part in text.split("..")]
    except ValueError:
        raise CrossingError(f"{where} is not a number") from None
    if len(parts) > 2 or (len(parts) == 2 and parts[0] > parts[1]):
        raise CrossingError(f"{where} is not a number")
    return parts[0] if len(parts) == 1 else tuple(parts)


def figures_of(body, where):
    """The 'name=value' figures of one result line."""
    figures = {}
    # signoff sim shortens a long line to its first figures and "and N more"
    body = re.sub(r" and \d+ more$", "", body.rstrip())
    for item in body.split(","):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)=(\S+)\s*", item)
        if not match:
            raise CrossingError(f"{where}: unreadable figure '{item.strip()}'")
        figures[match[1]] = value_of(match[2], f"{where}: {match[1]}")
    if not figures:
        raise CrossingError(f"{where}: no figures")
    return figures


def parse(text, bench, corner):
    """Result lines of one bench at one crossing: {label: figures}, and its rows [(row, status, text)].

    A result line is "BENCH CORNER[ SETTINGS]: figures"; the label is CORNER with its settings.
    """
    head = f"{bench} {corner}"
    results = {}
    for line in text.splitlines():
        label, colon, body = line.partition(": ")
        if not colon or not (label == head or label.startswith(head + " ")):
            continue
        if label in results:
            raise CrossingError(f"{label}: two result lines")
        results[label] = figures_of(body, label)
    if not results:
        raise CrossingError(f"{bench} at {corner}: no result line")
    rows = [ROW.fullmatch(line).groups() for line in text.splitlines() if ROW.fullmatch(line)]
    return results, rows


# Each bench runs once at each crossing, in a folder of its own. Setting the crossing's own
# temperature folds the temperature sweeps of rows such as stage_spacing onto it.
def run_one(bench, corner, temp, process):
    folder = FOLDER / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp}",
               "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (FOLDER / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    return read_one(bench, corner, temp, process)


def read_one(bench, corner, temp, process):
    text = (FOLDER / f"{bench}.{corner}.log").read_text()
    try:
        _, rows = parse(text, bench, corner)
        return bench, corner, process, rows, ""
    except CrossingError as error:
        return bench, corner, process, [], str(error)


def table(runs, narrowed):
    lines = ["| bench | crossing | row | status | figure |", "|---|---|---|---|---|"]
    for bench, corner, process, rows, error in runs:
        if error:
            lines.append(f"| {bench} | {corner} | - | no result | {error} |")
        elif not rows:
            lines.append(f"| {bench} | {corner} | - | no row | see {bench}.{corner}.log |")
        for row, status, text in rows:
            if row in narrowed and process not in narrowed[row]:
                status = f"{status}; a row of {', '.join(sorted(narrowed[row]))} alone"
            lines.append(f"| {bench} | {corner} | {row} | {status} | {text} |")
    return "\n".join(lines) + "\n"


def misses(runs, narrowed):
    """(bench, crossing, row) of every row that signoff did not report as met, where the row applies."""
    return [(bench, corner, row) for bench, corner, process, rows, _ in runs
            for row, status, _ in rows
            if not status.startswith("met") and process in narrowed.get(row, {process})]


def main(benches, workers=6):
    FOLDER.mkdir(parents=True, exist_ok=True)
    narrowed = narrowed_rows()
    # With --logs the table is made again from the logs of the last runs.
    step = run_one
    if benches[:1] == ["--logs"]:
        benches, step = benches[1:], read_one
    jobs = [(bench, *crossing) for bench in benches for crossing in corners()]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda job: step(*job), jobs))
    text = table(runs, narrowed)
    missed = misses(runs, narrowed)
    text += "\nRows missed: " + (", ".join(f"{b} {c} {r}" for b, c, r in missed) or "none") + "\n"
    (FOLDER / "table.md").write_text(text)
    print(text, end="")
    return 1 if any(error for *_, error in runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
