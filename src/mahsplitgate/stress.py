"""Device terminal voltage scan"""

import re
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import MeasurementError

KIT_TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "isolbox": ("isosub", "nwell", "bn"),
}

PRIMITIVE_TERMINALS = {
    "r": ("plus", "minus"),
    "c": ("plus", "minus"),
    "l": ("plus", "minus"),
    "m": ("d", "g", "s", "b"),
}

# Sources, behavioural and controlled sources belong to the testbench, and a
# coupling element has no nodes of its own.
SKIPPED = set("vibefghk")

GROUND = {"0", "gnd"}
MAX_DEPTH = 50


class Device(NamedTuple):
    name: str
    kind: str
    nodes: dict


class _Subckt(NamedTuple):
    name: str
    ports: tuple
    body: list


def flatten(netlist_path):
    """Leaf devices of a deck, with nodes named as ngspice names them.

    The first line of the deck is its title, as in ngspice. `.include` files
    are read relative to the including file; `.lib` is not followed, so the
    PDK cells are recognised by name.
    """
    path = Path(netlist_path)
    lines = _read_deck(path, [], top=True)
    subckts, top, global_nodes = _structure(lines)
    devices = []
    _expand(top, "", {}, subckts, global_nodes | {"0"}, devices, 0)
    return devices


def _read_deck(path, stack, top=False):
    path = path.resolve()
    if path in stack:
        chain = " -> ".join(str(item) for item in stack + [path])
        raise MeasurementError(f"include loop: {chain}")
    if not path.is_file():
        where = f" (included from {stack[-1]})" if stack else ""
        raise MeasurementError(f"{path}: no such netlist{where}")
    raw = path.read_text(errors="replace").splitlines()

    # drop the title, comments and blank lines
    if top and raw:
        raw = [""] + raw[1:]
    logical = []
    for number, line in enumerate(raw, 1):
        line = re.sub(r"(^|\s)[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise MeasurementError(f"{path}:{number}: continuation without a line to continue")
            where, text = logical[-1]
            logical[-1] = (where, f"{text} {line[1:].strip()}")
        else:
            logical.append((f"{path.name}:{number}", line))

    # splice in included files
    result = []
    for where, text in logical:
        words = text.split(None, 1)
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise MeasurementError(f"{where}: .include without a file name")
            name = Path(words[1].strip().strip("\"'")).expanduser()
            if not name.is_absolute():
                name = path.parent / name
            result.extend(_read_deck(name, stack + [path]))
        else:
            result.append((where, text))
    return result


def _structure(lines):
    subckts = {}
    top = []
    open_subckts = []
    global_nodes = set()
    in_control = False
    for where, text in lines:
        lower = text.lower()
        command = lower.split()[0]
        if in_control:
            in_control = command != ".endc"
            continue
        if command == ".control":
            in_control = True
        elif command == ".end":
            break
        elif command == ".subckt":
            words = _tokens(lower)
            if len(words) < 2:
                raise MeasurementError(f"{where}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            subckt = _Subckt(words[1], ports, [])
            subckts[subckt.name] = subckt
            open_subckts.append(subckt)
        elif command == ".ends":
            if not open_subckts:
                raise MeasurementError(f"{where}: .ends without .subckt")
            open_subckts.pop()
        elif command == ".global":
            global_nodes.update(name for name in lower.split()[1:] if name not in GROUND)
        else:
            (open_subckts[-1].body if open_subckts else top).append((where, lower))
    if open_subckts:
        raise MeasurementError(f".subckt {open_subckts[-1].name} has no .ends")
    return subckts, top, global_nodes


def _tokens(text):
    # Join "name = value" and keep braces, parentheses and quotes whole, so a
    # parameter expression with spaces stays one token.
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth = max(depth - 1, 0)
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
    if current:
        tokens.append(current)
    return tokens


def _expand(lines, prefix, port_map, subckts, global_nodes, devices, depth):
    if depth > MAX_DEPTH:
        raise MeasurementError(f"subcircuit nesting deeper than {MAX_DEPTH} at {prefix}")

    def net(node):
        if node in GROUND:
            return "0"
        if node in global_nodes:
            return node
        if node in port_map:
            return port_map[node]
        return prefix + node

    for where, text in lines:
        words = _tokens(text)
        name = words[0]
        letter = name[0]
        if letter == "." or letter in SKIPPED:
            continue

        # expand subcircuit instances
        if letter == "x":
            fields = [word for word in words[1:] if "=" not in word and word != "params:"]
            if not fields:
                raise MeasurementError(f"{where}: instance {name} names no subcircuit")
            cell, nodes = fields[-1], fields[:-1]
            if cell in KIT_TERMINALS:
                terminals = KIT_TERMINALS[cell]
                if len(nodes) != len(terminals):
                    raise MeasurementError(
                        f"{where}: {name} has {len(nodes)} nodes, {cell} has {len(terminals)}"
                    )
                devices.append(Device(prefix + name, cell, dict(zip(terminals, map(net, nodes)))))
            elif cell in subckts:
                subckt = subckts[cell]
                if len(nodes) != len(subckt.ports):
                    raise MeasurementError(
                        f"{where}: {name} has {len(nodes)} nodes, {cell} has {len(subckt.ports)} ports"
                    )
                inner_map = dict(zip(subckt.ports, map(net, nodes)))
                _expand(subckt.body, f"{prefix}{name}.", inner_map, subckts,
                        global_nodes, devices, depth + 1)
            else:
                raise MeasurementError(f"{where}: {name} uses unknown subcircuit {cell}")
            continue

        # add primitive devices
        if letter not in PRIMITIVE_TERMINALS:
            raise MeasurementError(f"{where}: element {name} is of a type the scan does not handle")
        terminals = PRIMITIVE_TERMINALS[letter]
        if len(words) <= len(terminals):
            raise MeasurementError(f"{where}: {name} needs {len(terminals)} nodes")
        nodes = words[1 : 1 + len(terminals)]
        devices.append(Device(prefix + name, letter, dict(zip(terminals, map(net, nodes)))))


def _select(devices, kinds):
    if kinds is None:
        return list(devices)
    kinds = {kinds} if isinstance(kinds, str) else set(kinds)
    return [device for device in devices if device.kind in kinds]


def save_vectors(source, kinds=None):
    """Sorted `v(node)` names that a scan of the deck (or device list) needs."""
    devices = flatten(source) if isinstance(source, (str, Path)) else source
    nodes = {node for device in _select(devices, kinds) for node in device.nodes.values()}
    return [f"v({node})" for node in sorted(nodes - {"0"})]


def save_line(source, kinds=None, width=100):
    """A `.save` card for the scan vectors, folded with `+` continuation lines."""
    lines = [".save"]
    for vector in save_vectors(source, kinds):
        if len(lines[-1]) + 1 + len(vector) > width and lines[-1] != "+":
            lines.append("+")
        lines[-1] += " " + vector
    return "\n".join(lines)


def worst_pair(devices, table, kinds=None, min_swing=None):
    """Largest |v(a) - v(b)| over time, across every terminal pair of every device.

    Returns (vmax, device name, (terminal a, terminal b)). Equal peaks go to
    the lower device name and, within a device, to the first pair in terminal
    order, so the answer does not depend on the device order. With min_swing,
    only pairs whose voltage moves by more than min_swing (maximum minus
    minimum) are scanned, which leaves out devices that sit across the supply.
    """
    selected = _select(devices, kinds)
    if not selected:
        raise MeasurementError("no devices to scan")
    columns = {str(key).lower(): value for key, value in table.items()}

    # check every node is in the table
    missing = {}
    for device in selected:
        for node in device.nodes.values():
            if node != "0" and f"v({node})" not in columns:
                missing.setdefault(node, device.name)
    if missing:
        listed = ", ".join(f"v({node}) for {name}" for node, name in sorted(missing.items()))
        raise MeasurementError(f"table lacks {listed}")

    # gather node voltages
    voltages = {}
    length = None
    for node in {node for device in selected for node in device.nodes.values()} - {"0"}:
        vector = np.asarray(columns[f"v({node})"])
        if vector.ndim != 1 or (length is not None and vector.size != length):
            raise MeasurementError(f"v({node}) has {vector.size} points, other vectors {length}")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"v({node}) contains NaN or infinite values")
        length = vector.size
        voltages[node] = vector
    if length is None:
        raise MeasurementError("every scanned terminal is grounded")
    voltages["0"] = np.zeros(length)

    # scan every terminal pair
    best = None
    for device in selected:
        for (term_a, node_a), (term_b, node_b) in combinations(device.nodes.items(), 2):
            difference = voltages[node_a] - voltages[node_b]
            if min_swing is not None and np.ptp(difference) <= min_swing:
                continue
            peak = float(np.max(np.abs(difference)))
            if best is None or peak > best[0] or (peak == best[0] and device.name < best[1]):
                best = (peak, device.name, (term_a, term_b))
    if best is None:
        raise MeasurementError(f"no terminal pair moves by more than {min_swing:.6g} V")
    return best
