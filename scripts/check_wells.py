#!/usr/bin/env python3
"""Floating well check of an extracted netlist"""

import re
import sys
from pathlib import Path

WELL_SUFFIX = "_dw"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def floating_nodes(lines):
    # Magic leaves a node with no path to any port tied to ground through Rfloat
    nodes = []
    for line in lines:
        words = line.split()
        if re.match(r"rfloat", words[0], re.IGNORECASE):
            if len(words) < 4:
                raise ValueError(f"unreadable line: {line}")
            nodes += [node for node in words[1:3] if node != "0"]
    return nodes


def check(path):
    path = Path(path)
    if not path.is_file():
        print(f"FAIL {path}: no such netlist")
        return 2
    lines = logical_lines(path.read_text())
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"FAIL {path}: no .subckt, so this is not an extracted netlist")
        return 2
    devices = [line for line in lines if line[0] in "xXmM"]
    if not devices:
        print(f"FAIL {path}: the netlist holds no device")
        return 2
    try:
        floating = floating_nodes(lines)
    except ValueError as error:
        print(f"FAIL {path}: {error}")
        return 2

    print(f"checking {path}: {len(devices)} devices, {len(floating)} floating nodes")
    wells = [node for node in floating if node.endswith(WELL_SUFFIX)]
    for node in floating:
        if node not in wells:
            print(f"  note: {node} floats but is not a well (a resistor body, for example)")
    for node in wells:
        print(f"  floating well: {node}, whose ring or tap misses its NWell")
    if wells:
        print(f"FAIL {path}: {len(wells)} floating well nodes")
        return 1
    print(f"PASS {path}: every well is tied")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_wells.py EXTRACTED.spice")
    sys.exit(check(sys.argv[1]))
