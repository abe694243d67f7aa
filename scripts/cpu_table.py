#!/usr/bin/env python3
"""CPU time of every bench run of a sign-off, as a table for the README."""

import re
import sys
from collections import defaultdict
from pathlib import Path

from results_table import replace_between

CONFIGS = ("mahsplitgate", "pa_output")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOGS = ("run.log", "command.log")
CPU = re.compile(r"^cpu_s = (\S+)$", re.M)
WHERE = re.compile(r"^(tt|ss_hot|ss_cold|ff_cold)(_vdd_[0-9.]+)?(_sample_\d+)?$")
BEGIN = "<!-- cpu table: begin -->"
END = "<!-- cpu table: end -->"


class TableError(Exception):
    pass


def run_seconds(folder):
    """CPU seconds that one run folder's log reports."""
    for name in LOGS:
        log = folder / name
        if log.is_file():
            found = CPU.findall(log.read_text(errors="replace"))
            if not found:
                raise TableError(f"{log}: no cpu_s line")
            try:
                return float(found[-1])
            except ValueError as error:
                raise TableError(f"{log}: cpu_s is not a number ({found[-1]!r})") from error
    raise TableError(f"{folder}: no run log")


def bench_seconds(spec, label):
    """CPU seconds by (row label, corner) of the benches under one spec folder."""
    seconds = defaultdict(float)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = WHERE.match(run.name)
            if not match:
                raise TableError(f"{run}: not a corner's run folder")
            seconds[(label.format(bench=bench.name), match.group(1))] += run_seconds(run)
    return seconds


def collect(signoff):
    """CPU seconds of every bench and fault run of the sign-off folders."""
    seconds = defaultdict(float)
    for config in CONFIGS:
        spec = signoff / config / "spec"
        if not spec.is_dir():
            raise TableError(f"{spec}: no such folder")
        print(f"{config}: reading {spec}", flush=True)
        for key, value in bench_seconds(spec, "{bench}").items():
            seconds[key] += value
        faults = signoff / config / "faults"
        for fault in sorted(faults.iterdir()) if faults.is_dir() else ():
            if (fault / "run" / "spec").is_dir():
                print(f"{config}: reading fault {fault.name}", flush=True)
                for key, value in bench_seconds(fault / "run" / "spec", f"fault {fault.name} ({{bench}})").items():
                    seconds[key] += value
    if not seconds:
        raise TableError(f"{signoff}: no bench runs")
    return seconds


def table(seconds):
    """Markdown table in CPU minutes, a row a bench and a total row."""
    labels = sorted({label for label, _ in seconds}, key=lambda label: (label.startswith("fault"), label))
    lines = ["| bench | " + " | ".join(CORNERS) + " | all corners |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for label in labels:
        cells = [f"{seconds[(label, corner)] / 60:.1f}" if (label, corner) in seconds else "" for corner in CORNERS]
        total = sum(seconds[(label, corner)] for corner in CORNERS if (label, corner) in seconds)
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {total / 60:.1f} |")
    corner_totals = [sum(value for (_, corner), value in seconds.items() if corner == name) for name in CORNERS]
    lines.append("| total | " + " | ".join(f"{value / 60:.1f}" for value in corner_totals)
                 + f" | {sum(seconds.values()) / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: cpu_table.py SIGNOFF_FOLDER README CAPTION", file=sys.stderr)
        return 2
    signoff, readme, caption = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        body = table(collect(signoff))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    replace_between(readme, BEGIN, END, f"{BEGIN}\n{caption}\n\n{body}\n{END}")
    print(f"wrote {len(body.splitlines()) - 3} benches into {readme}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
