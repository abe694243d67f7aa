#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device each."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines, names=None):
    """Lines of a netlist with each group of parallel MOS fingers as one device.

    A group whose model and nodes match a device in `names` takes its name, so
    that probes such as @n.xout.xmab_p reach the extracted device too.
    """
    names = names or {}
    used = set()
    merged = OrderedDict()
    output = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5] in MOS_MODELS:
            drain, gate, source, bulk = words[1:5]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise NetlistError(f"line {number}: unexpected word {word!r}")
                key, text = word.split("=", 1)
                params[key] = text

            # name the terminal tied to the bulk as source, so both orientations merge
            if drain == bulk and source != bulk:
                drain, source = source, drain
            elif drain != bulk and source != bulk and drain < source:
                drain, source = source, drain
            others = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED + ("ng",)))
            key = (words[5], drain, gate, source, bulk, others)
            fingers = int(params.get("ng", "1"))
            group = merged.get(key)
            if group is None:
                group = {"fingers": 0, **{name: 0.0 for name in SUMMED}}
                merged[key] = group
                output.append(key)
            group["fingers"] += fingers
            for name in SUMMED:
                if name not in params:
                    raise NetlistError(f"line {number}: {words[0]} has no {name}")
                group[name] += value(params[name], f"line {number}")
        else:
            output.append(line.rstrip("\n"))

    # write each group where its first finger stood
    result = []
    for count, entry in enumerate(output):
        if isinstance(entry, str):
            result.append(entry)
            continue
        model, drain, gate, source, bulk, others = entry
        group = merged[entry]
        text = " ".join(f"{key}={item}" for key, item in others)
        name = names.get((model, drain, gate, source, bulk))
        if name is None or name in used:
            name = f"XM{count}"
        used.add(name)
        result.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
            f"ng={group['fingers']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {text}".rstrip()
        )
    return result, merged


def schematic_names(path):
    """Schematic MOS names by model and nodes, with drain and source in either order."""
    names = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5] in MOS_MODELS:
            drain, gate, source, bulk = words[1:5]
            for first, second in ((drain, source), (source, drain)):
                names[(words[5], first, gate, second, bulk)] = words[0]
    return names


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    schematic = Path(argv[3]) if len(argv) == 4 else None
    if schematic is not None and not schematic.is_file():
        print(f"error: {schematic} is missing", file=sys.stderr)
        return 1
    if not source.is_file():
        print(f"error: {source} is missing", file=sys.stderr)
        return 1
    try:
        names = schematic_names(schematic) if schematic is not None else {}
        result, merged = merge(source.read_text().splitlines(), names)
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    fingers = sum(group["fingers"] for group in merged.values())
    if not merged:
        print(f"error: {source} holds no MOS finger", file=sys.stderr)
        return 1
    target.write_text("* written by scripts/merge_fingers.py from " + source.name + "\n" + "\n".join(result) + "\n")
    print(f"merged {fingers} fingers into {len(merged)} devices: {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
