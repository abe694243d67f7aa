#!/usr/bin/env python3
"""Crossed-corner table of doc/crossed_corners.rst, from the runs of make crossed."""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "mahsplitgate_crossed"
BENCHES = ("tone", "sparam", "idle", "stress")
CORNERS = ("sf", "fs", "ss_cold_high", "ff_hot_low")
VERDICT = re.compile(r"^row (\S+), (.*)$")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def bench_rows(bench):
    """Values of each row at each crossed corner, with the line signoff printed for the row."""
    folder = ROOT / "build" / "signoff" / f"{CONFIG}.sim.{bench}" / "spec"
    log = ROOT / "build" / "crossed" / f"{bench}.log"
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing; run make crossed first")
    verdicts = {}
    for line in log.read_text(errors="replace").splitlines():
        match = VERDICT.match(line.strip())
        if match:
            verdicts[match.group(1)] = match.group(2)
    values = {}
    units = {}
    table = folder / "values.csv"
    if table.is_file():
        with open(table, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                if corner in CORNERS:
                    values.setdefault(record["row"], {})[corner] = record["value"]
                    units[record["row"]] = record["unit"]
    rows = []
    for row in sorted(set(values) | set(verdicts)):
        cells = [f"{values.get(row, {}).get(corner, 'no figure')} {units.get(row, '')}".strip()
                 for corner in CORNERS]
        rows.append((row, cells, verdicts.get(row, "no line printed")))
    if not rows:
        rows.append(("(bench)", ["no figure"] * len(CORNERS), "the run failed, see its log"))
    return rows


def printed_figures(bench):
    """What each run printed, or why it printed nothing, by corner."""
    log = ROOT / "build" / "crossed" / f"{bench}.log"
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split(" ", 2)
        if len(words) == 3 and words[0] == bench and words[1].rstrip(":") in CORNERS:
            printed[words[1].rstrip(":")] = words[2].strip()
    return [(corner, printed.get(corner, "nothing printed")) for corner in CORNERS]


def main():
    lines = [
        "Crossed corners",
        "===============",
        "",
        "The crossings run outside CI, from ``make crossed``, which calls ``signoff sim``",
        f"on ``signoff/crossed/{CONFIG}.toml`` for each bench at every crossed corner.",
        "The corners are sf and fs at 3.3 V and 27 C, ss at 3.6 V and -20 C with",
        "best-case passives (ss_cold_high), and ff at 3.0 V and 85 C with worst-case",
        "passives (ff_hot_low). The device-voltage row runs at 3.6 V everywhere.",
        "The last column is the line that ``signoff sim`` printed for the row, which",
        "names the worst of the four corners.",
        "",
        f"This table was written by ``scripts/crossed_table.py`` from the runs on commit {commit()}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Row",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - Line printed by signoff sim"]
    for bench in BENCHES:
        print(f"reading {bench}", flush=True)
        for row, cells, verdict in bench_rows(bench):
            lines += [f"   * - {bench}", f"     - {row}"] + [f"     - {cell}" for cell in cells] + [f"     - {verdict}"]
    lines += [
        "",
        "Each run printed these figures, or the reason it printed none.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Printed",
    ]
    for bench in BENCHES:
        for corner, text in printed_figures(bench):
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {text}"]
    target = ROOT / "doc" / "crossed_corners.rst"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
