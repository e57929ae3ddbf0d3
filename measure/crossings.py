"""Figures of the block benches at the crossed corners, gathered from `signoff sim` runs."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/cunal_crossings.toml"
CORNERS = ["ss_hot", "ff_hot_low", "ff_cold_high", "tt_rc_high", "tt_rc_low", "ss_rc_low", "ff_rc_high"]


class CrossingError(RuntimeError):
    pass


def parse(text, bench, corner):
    """The 'name=value' figures of the line that signoff sim prints for one bench at one corner."""
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise CrossingError(f"{bench} at {corner}: {len(lines)} result lines")
    figures = {}
    # signoff sim shortens a long line to its first figures and "and N more"
    body = re.sub(r" and \d+ more$", "", lines[0][len(head):].rstrip())
    for item in body.split(","):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)=(\S+)\s*", item)
        if not match:
            raise CrossingError(f"{bench} at {corner}: unreadable figure '{item.strip()}'")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise CrossingError(f"{bench} at {corner}: {match[1]} is not a number") from None
    if not figures:
        raise CrossingError(f"{bench} at {corner}: no figures")
    return figures


def run_bench(bench, folder):
    """One bench at every crossed corner, one after another, because the runs of a bench share a folder."""
    rows = []
    for corner in CORNERS:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / f"{bench}.{corner}.log").write_text(text)
        try:
            rows.append((corner, parse(text, bench, corner), ""))
        except CrossingError as error:
            rows.append((corner, {}, str(error)))
    return bench, rows


def table(results):
    lines = ["| bench | corner | figures |", "|---|---|---|"]
    for bench, rows in results:
        for corner, figures, error in rows:
            shown = error or ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
            lines.append(f"| {bench} | {corner} | {shown} |")
    return "\n".join(lines) + "\n"


def main(benches, workers=4):
    folder = Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda bench: run_bench(bench, folder), benches))
    text = table(results)
    (folder / "table.md").write_text(text)
    print(text, end="")
    return 1 if any(error for _, rows in results for _, _, error in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
