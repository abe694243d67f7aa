# pa_output floor plan
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "pa_output.spice")
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
CUT = {  # size, space, enclosure by the metals on both sides
    "cont": (0.16, 0.20, 0.07), "via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05),
    "via3": (0.19, 0.29, 0.05), "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable value {text!r} in {SCHEMATIC}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0][1:]] = {"model": nodes[-1], "nodes": nodes[:-1],
                                     "params": {key: value(text) for key, text in params.items()}}
    return devices


def um(metres):
    return round(metres * 1e6 / GRID) * GRID


def snap(x):
    return round(x / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pin_index = {key: self.layout.layer(*pair) for key, pair in PIN.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        shapes = self.top.shapes(self.pin_index[layer])
        shapes.insert(db.DBox(x1, y1, x2, y2))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))

    def pcell(self, name, x, y, mirror=False, rotate=0, **params):
        # build the kit's PCells one at a time
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(val) for key, val in params.items()})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = db.DTrans(rotate, mirror, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def cuts(self, layer, x1, y1, x2, y2):
        size, space, margin = CUT[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        count_x = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
        count_y = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
        if count_x < 1 or count_y < 1:
            raise RuntimeError(f"no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
        start_x = snap((x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2)
        start_y = snap((y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        # pad every level from low to high and join them with via arrays
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(VIAS[metal], x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(path)


class Side:
    # u grows away from the centre line on either side, so one drawing serves both halves

    def __init__(self, canvas, sign):
        self.canvas = canvas
        self.sign = sign

    def x(self, u):
        return self.sign * u

    def box(self, layer, u1, y1, u2, y2):
        return self.canvas.box(layer, self.x(u1), y1, self.x(u2), y2)

    def label(self, layer, text, u1, y1, u2, y2):
        self.canvas.label(layer, text, self.x(u1), y1, self.x(u2), y2)

    def cuts(self, layer, u1, y1, u2, y2):
        self.canvas.cuts(layer, self.x(u1), y1, self.x(u2), y2)

    def stack(self, low, high, u1, y1, u2, y2):
        self.canvas.stack(low, high, self.x(u1), y1, self.x(u2), y2)

    def pcell(self, name, u, y, **params):
        # mirror the cell on the left so that it grows outward
        return self.canvas.pcell(name, self.x(u), y, mirror=self.sign < 0, rotate=2 if self.sign < 0 else 0,
                                 **params)


def finger_pitch(length):
    return snap(0.38 + length)


def common_centroid(units):
    segments = sorted({segment for segment, _ in units})
    total = sum(units.values())
    if total % 2:
        raise RuntimeError("the common-centroid row needs an even number of units")
    places = {key: [] for key in units}
    free = list(range(1, total // 2 + 1))

    # give a segment with an odd count of units a triple a, b, -(a + b), mirrored on the other side
    for segment in segments:
        if units[(segment, "p")] != units[(segment, "n")]:
            raise RuntimeError(f"segment {segment} differs between the sides")
        if units[(segment, "p")] % 2:
            a, b = free[0], free[1]
            if a + b not in free:
                raise RuntimeError("no free triple for the common-centroid row")
            for taken in (a, b, a + b):
                free.remove(taken)
            places[(segment, "p")] += [a, b, -(a + b)]
            places[(segment, "n")] += [-a, -b, a + b]

    # deal the remaining offsets in mirrored pairs, evenly along the row
    need = {key: (units[key] - len(places[key])) // 2 for key in units}
    dealt = {key: 0 for key in units}
    for step, magnitude in enumerate(free, start=1):
        key = max(sorted(need), key=lambda item: need[item] * step / len(free) - dealt[item])
        dealt[key] += 1
        places[key] += [magnitude, -magnitude]

    # check every centroid
    for key in units:
        if len(places[key]) != units[key] or sum(places[key]) != 0:
            raise RuntimeError(f"common-centroid assignment failed for {key}")
    return places


class FloorPlan:
    def __init__(self, devices):
        self.devices = devices
        self.canvas = Canvas("pa_output")
        self.sides = {"p": Side(self.canvas, -1), "n": Side(self.canvas, 1)}

    def nodes(self, name):
        return self.devices[name]["nodes"]

    def mos(self, name):
        params = self.devices[name]["params"]
        fingers = int(round(params["ng"]))
        if fingers % 2:
            raise RuntimeError(f"{name} needs an even finger count, so that both ends are sources")
        return {"width": um(params["w"] / fingers), "length": um(params["l"]), "fingers": fingers}

    def size(self, name):
        params = self.devices[name]["params"]
        return um(params["w"]), um(params["l"])

    def mim(self, side, name, u, y):
        width, length = self.size(name)
        side.pcell("cmim", u, y, w=f"{width:.3f}u", l=f"{length:.3f}u")
        return width, length

    def common_source_row(self):
        canvas = self.canvas
        segments = {(segment, side): self.mos(f"M{segment}_{side}") for segment in ("ab", "c") for side in "pn"}
        widths = {spec["width"] for spec in segments.values()}
        lengths = {spec["length"] for spec in segments.values()}
        if len(widths) != 1 or len(lengths) != 1:
            raise RuntimeError("the AB and C segments share one row, so they need one finger width and one length")
        finger, length = widths.pop(), lengths.pop()
        pitch = finger_pitch(length)
        self.finger = finger

        # place the pairs of fingers: dummies, left half, centre dummies, right half, dummies
        places = common_centroid({key: spec["fingers"] // 2 for key, spec in segments.items()})
        strips = 2 * (sum(len(offsets) for offsets in places.values()) + 3)
        centre = strips // 2
        pair_of = {}
        for (segment, side), offsets in places.items():
            drain, gate = self.nodes(f"M{segment}_{side}")[:2]
            for offset in offsets:
                pair_of[centre + 2 * offset] = (gate, drain)
        x0 = -(strips * pitch + 0.3) / 2

        def strip_x(i):
            return snap(x0 + i * pitch)

        print(f"common-source row: {strips} fingers of {finger} um, {len(pair_of)} pairs in common centroid")
        canvas.pcell("nmosHV", x0, 0.0, w=f"{finger * strips:.3f}u", l=f"{length:.3f}u", ng=strips)
        left, right = strip_x(0), strip_x(strips) + 0.3
        self.row = (left, right)

        # widen the strips on Metal1 to hold Via1
        for i in range(strips + 1):
            canvas.box("m1", strip_x(i), 0.0, strip_x(i) + 0.3, finger)
            canvas.cuts("via1", strip_x(i), 0.2, strip_x(i) + 0.3, finger - 0.2)

        # lay the gate buses under the row
        gates = [self.nodes(f"M{segment}_{side}")[1] for segment, side in
                 (("ab", "p"), ("c", "p"), ("c", "n"), ("ab", "n"))]
        self.bus_height = 1.6
        self.bus_top = {name: -1.8 - k * (self.bus_height + 0.8) for k, name in enumerate(gates)}
        for name, top in self.bus_top.items():
            canvas.box("m2", left - 1.0, top - self.bus_height, right + 1.0, top)
            canvas.box("m3", left - 1.0, top - self.bus_height, right + 1.0, top)
            span = (right - left + 2.0) / 8
            for k in range(8):
                start = left - 1.0 + k * span
                canvas.cuts("via2", start + 0.5, top - self.bus_height, start + span - 0.5, top)
            canvas.label("m3", name, left - 1.0, top - self.bus_height, left + 1.0, top)
        self.gates_bottom = min(self.bus_top.values()) - self.bus_height

        # stack the two drain bands over the row
        height = 6.0
        lower = (finger + 2.6, finger + 2.6 + height)
        upper = (lower[1] + 2.0, lower[1] + 2.0 + height)
        drains = [self.nodes(f"Mab_{side}")[0] for side in "pn"]
        self.band = {drains[0]: lower, drains[1]: upper, "height": height}

        # bridge each pair's gates, tie dummies to their VSS strip, run drains up to their band
        for j in range(1, strips, 2):
            x = strip_x(j)
            poly = (strip_x(j - 1) + 0.34, strip_x(j) + 0.34 + length)
            canvas.box("poly", poly[0], -0.8, poly[1], -0.18)
            canvas.cuts("cont", poly[0], -0.72, poly[1], -0.26)
            canvas.box("m1", poly[0], -0.8, poly[1], -0.24)
            if j not in pair_of:
                canvas.box("m1", x, -0.3, x + 0.3, 0.05)
                continue
            gate, drain = pair_of[j]
            top = self.bus_top[gate]
            canvas.box("m1", x - 0.05, top - self.bus_height, x + 0.35, -0.5)
            canvas.cuts("via1", x - 0.05, top - self.bus_height, x + 0.35, top)
            band = self.band[drain]
            canvas.box("m2", x, 0.1, x + 0.3, band[1] - 0.1)
            canvas.box("m2", x - 0.35, finger + 0.3, x + 0.65, lower[0] - 0.3)
            canvas.box("m2", x - 0.35, band[0] - 0.3, x + 0.65, band[1] - 0.1)
            canvas.cuts("via2", x - 0.35, band[0] + 0.2, x + 0.65, band[1] - 0.2)

        # join the source strips under a VSS sheet
        for i in range(strips + 1):
            if i not in pair_of:
                canvas.box("m2", strip_x(i), 0.1, strip_x(i) + 0.3, finger - 0.1)
                canvas.cuts("via2", strip_x(i), 0.2, strip_x(i) + 0.3, finger - 0.2)
        self.vss = (0.2, finger - 0.2)
        canvas.box("m3", left - 1.0, self.vss[0], right + 1.0, self.vss[1])
        canvas.box("m4", left - 1.0, self.vss[0], right + 1.0, self.vss[1])
        span = (right - left) / 16
        for k in range(16):
            canvas.cuts("via3", left + k * span + 0.3, self.vss[0], left + (k + 1) * span - 0.3, self.vss[1])
        canvas.label("m4", "VSS", -2.0, self.vss[0], 2.0, self.vss[1])

        # tie the substrate along the top of the row, fed from the end strips
        tie = finger + 0.8
        canvas.pcell("ptap1", right, tie, rotate=1, w="0.78u", l=f"{right - left:.3f}u")
        for i in (0, strips):
            canvas.box("m1", strip_x(i), finger - 0.1, strip_x(i) + 0.3, tie + 0.64)

        # fill the bands, keeping the upper one off Metal4 where the left stack crosses it
        canvas.box("m3", left, lower[0], right, lower[1])
        canvas.box("m4", left, lower[0], right, lower[1])
        canvas.box("m3", left, upper[0], right, upper[1])
        canvas.box("m4", 2.0, upper[0], right, upper[1])
        for k in range(16):
            start = left + k * span + 0.3
            canvas.cuts("via3", start, lower[0], start + span - 0.6, lower[1])
            if start > 2.5:
                canvas.cuts("via3", start, upper[0], start + span - 0.6, upper[1])
        canvas.label("m3", drains[0], left, lower[0], left + 2.0, lower[1])
        canvas.label("m3", drains[1], right - 2.0, upper[0], right, upper[1])

    def common_gate_device(self, side, name, y_iso):
        canvas = self.canvas
        spec = self.mos(name)
        width, length, fingers = spec["width"], spec["length"], spec["fingers"]
        pitch = finger_pitch(length)
        margin = 1.6
        drain, _, source, body = self.nodes(name)[:4]
        isolated = body == source
        if not isolated and body != "VSS":
            raise RuntimeError(f"{name} needs its body on its source or on VSS")

        # fit the isolbox hole around the device, and keep the same room on the substrate
        hole_u = (3.05, 3.05 + 2 * margin + fingers * pitch + 0.3)
        hole_y = (y_iso + 1.05, y_iso + 1.05 + 2.8 + width + 2.78)
        hole_x = sorted((side.x(hole_u[0]), side.x(hole_u[1])))
        if isolated:
            canvas.pcell("isolbox", hole_x[0], hole_y[0], l=f"{hole_x[1] - hole_x[0] + 2.1:.3f}u",
                         w=f"{hole_y[1] - hole_y[0] + 2.1:.3f}u", cont_ring="t")
        y_a = hole_y[0] + 2.8
        u_a = hole_u[0] + margin
        side.pcell("nmosHV", u_a, y_a, w=f"{width * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        place = "in an isolated well" if isolated else "on the substrate"
        print(f"{name}: {fingers} fingers of {width} um {place}")

        def su(i):
            return snap(u_a + i * pitch)

        # widen the strips and bridge the gates onto one strap
        for i in range(fingers + 1):
            side.box("m1", su(i), y_a, su(i) + 0.3, y_a + width)
            side.cuts("via1", su(i), y_a + 0.2, su(i) + 0.3, y_a + width - 0.2)
        for j in range(1, fingers, 2):
            side.box("poly", su(j - 1) + 0.34, y_a - 0.8, su(j) + 0.34 + length, y_a - 0.18)
            side.cuts("cont", su(j - 1) + 0.34, y_a - 0.72, su(j) + 0.34 + length, y_a - 0.26)
        strap = (y_a - 1.6, y_a - 0.24)
        side.box("m1", su(0) - 1.2, strap[0], su(fingers) + 1.34, strap[1])
        side.cuts("via1", su(fingers) + 0.34, strap[0], su(fingers) + 1.34, strap[1])

        # join the sources under a sheet on Metal3 and Metal4
        for i in range(0, fingers + 1, 2):
            side.box("m2", su(i), y_a + 0.1, su(i) + 0.3, y_a + width - 0.1)
            side.cuts("via2", su(i), y_a + 0.2, su(i) + 0.3, y_a + width - 0.2)
        sheet = (u_a - 0.5, su(fingers) + 0.8)
        side.box("m3", sheet[0], y_a + 0.2, sheet[1], y_a + width - 0.2)
        side.box("m4", sheet[0], y_a + 0.2, sheet[1], y_a + width - 0.2)
        side.cuts("via3", sheet[0], y_a + 0.2, sheet[1], y_a + width - 0.2)

        # tie the body along the top
        # A tap on the substrate gets no wire, because the row's tie already holds the substrate at VSS.
        tie = y_a + width + 0.8
        tie_x = sorted((side.x(su(0) - 0.3), side.x(su(fingers) + 0.6)))
        canvas.pcell("ptap1", tie_x[1], tie, rotate=1, w="0.78u", l=f"{tie_x[1] - tie_x[0]:.3f}u")
        if isolated:
            for i in (0, fingers):
                side.box("m1", su(i), y_a + width - 0.1, su(i) + 0.3, tie + 0.64)

            # contact the ring's top side, which the kit's cell leaves bare and LU.d refuses
            side.box("m1", hole_u[0] - 0.68, hole_y[1] + 0.39, hole_u[1] + 0.68, hole_y[1] + 0.69)
            side.cuts("cont", hole_u[0] - 0.3, hole_y[1] + 0.39, hole_u[1] + 0.3, hole_y[1] + 0.69)

        drains = [su(j) for j in range(1, fingers, 2)]
        return {"name": name, "y_a": y_a, "width": width, "drains": drains, "sheet": sheet, "strap": strap,
                "strap_end": su(fingers) + 1.34, "hole_u": hole_u, "top": hole_y[1] + 1.05,
                "outer": hole_u[1] + 1.05, "isolated": isolated}

    def bus(self, side, device, net):
        # run the drains up to a bus over the well
        bottom = device["top"] + 1.5
        bus = (bottom, bottom + self.band["height"])
        left, right = device["sheet"]
        side.box("m3", left, bus[0], right, bus[1])
        side.box("m4", left, bus[0], right, bus[1])
        span = (right - left) / 8
        for k in range(8):
            side.cuts("via3", left + k * span + 0.3, bus[0], left + (k + 1) * span - 0.3, bus[1])
        side.label("m3", net, left, bus[0], left + 2.0, bus[1])
        y_a, width = device["y_a"], device["width"]
        for u in device["drains"]:
            side.box("m2", u, y_a + 0.1, u + 0.3, y_a + width + 0.3)
            side.box("m2", u - 0.35, y_a + width + 0.3, u + 0.65, bus[1] - 0.1)
            side.cuts("via2", u - 0.35, bus[0] + 0.2, u + 0.65, bus[1] - 0.2)
        return bus

    def stacks(self):
        self.stack = {}
        self.out_top = 0.0
        upper = max(band for key, band in self.band.items() if key != "height")
        for side_name, side in self.sides.items():
            first = self.common_gate_device(side, f"Mg1_{side_name}", upper[1] + 2.5)
            drain, gate, source = self.nodes(f"Mg1_{side_name}")[:3]
            middle = self.bus(side, first, drain)
            second = self.common_gate_device(side, f"Mg2_{side_name}", middle[1] + 2.5)
            out = self.bus(side, second, self.nodes(f"Mg2_{side_name}")[0])
            self.out_top = max(self.out_top, out[1])

            # feed the second device's sources from the middle bus
            side.box("m3", second["sheet"][0], middle[0] + 0.2, second["sheet"][1], second["y_a"] + 0.5)
            side.box("m4", second["sheet"][0], middle[0] + 0.2, second["sheet"][1], second["y_a"] + 0.5)

            # feed the first device's sources from its band, on Metal4 across the upper band
            band = self.band[source]
            reach = (first["sheet"][0], min(first["sheet"][1], (self.row[1] - self.row[0]) / 2 - 0.2))
            if band == upper:
                side.box("m3", reach[0], band[0] + 0.2, reach[1], first["y_a"] + 0.5)
                side.box("m4", reach[0], band[0] + 0.2, reach[1], first["y_a"] + 0.5)
            else:
                # cross the upper band on narrow fingers to keep the two drains' coupling small
                side.box("m3", reach[0], upper[1] + 2.0, reach[1], first["y_a"] + 0.5)
                side.box("m4", reach[0], upper[1] + 2.0, reach[1], first["y_a"] + 0.5)
                side.box("m4", reach[0], band[0] + 0.2, reach[1], band[1] - 0.2)
                side.cuts("via3", reach[0], upper[1] + 2.0, reach[1], first["y_a"] + 0.2)
                count = int((reach[1] - reach[0]) // 18.0) + 1
                step = (reach[1] - reach[0] - 2.0) / max(count - 1, 1)
                for k in range(count):
                    start = reach[0] + k * step
                    side.box("m4", start, band[1] - 1.0, start + 2.0, upper[1] + 2.2)
            self.stack[side_name] = {"1": first, "2": second}

    def neutralization(self):
        canvas = self.canvas

        # centre the ring decoupling under the gate buses, its bottom plate up to the VSS sheet
        self.cap_top = self.gates_bottom - 3.6
        ring_size = self.size("Cdr")
        canvas.pcell("cmim", -ring_size[0] / 2, self.cap_top - ring_size[1], w=f"{ring_size[0]:.3f}u",
                     l=f"{ring_size[1]:.3f}u")
        canvas.stack("m4", "m5", -2.0, self.vss[0], 2.0, self.vss[1])
        canvas.box("m5", -2.0, self.vss[0], 2.0, self.cap_top - 1.0)
        self.ring_cap_bottom = self.cap_top - ring_size[1]

        # flank it with the neutralization capacitors, each side's group on its own drain band
        for side_name, side in self.sides.items():
            drain = self.nodes(f"Mab_{side_name}")[0]
            group = [name for name in self.devices if name.startswith("Cn") and self.nodes(name)[1] == drain]
            u = ring_size[0] / 2 + 4.2
            first = u - 0.6
            deepest = 0.0
            for name in sorted(group):
                gate = self.nodes(name)[0]
                width, length = self.mim(side, name, u, self.cap_top - self.size(name)[1])
                deepest = max(deepest, length)
                top = self.bus_top[gate]
                centre = u + width / 2
                side.box("tm1", centre - 1.2, self.cap_top - length + 1.0, centre + 1.2, top)
                side.stack("m3", "tm1", centre - 1.2, top - self.bus_height, centre + 1.2, top)
                u += width + 3.2
            last = u - 2.6
            side.box("m5", first, self.cap_top - deepest - 0.6, last, self.cap_top + 0.6)
            band = self.band[drain]
            side.box("m5", last - 3.0, self.cap_top, last, band[1] - 0.2)
            side.cuts("via4", last - 3.0, band[0] + 0.2, last, band[1] - 0.2)

    def bias(self):
        canvas = self.canvas

        # place the bias straps beyond the wells, nested so that the channel under the cell crosses none
        names = ["ring", "gb1", "gb2", "VDD"]
        outer = max(device["outer"] for devices in self.stack.values() for device in devices.values())

        # keep the straps off the row, whose VSS sheet and drain bands are on Metal4 too
        outer = max(outer, (self.row[1] - self.row[0]) / 2 + 1.0)
        strap = {name: (outer + 3.0 + 3.0 * k, outer + 5.0 + 3.0 * k) for k, name in enumerate(names)}
        y_top = self.out_top + 1.0
        channel_top = self.ring_cap_bottom - 2.6
        for k, name in enumerate(names):
            top = channel_top - 3.0 * k
            canvas.box("m4", -strap[name][1], top - 2.0, strap[name][1], top)
            for sign in (-1, 1):
                canvas.box("m4", sign * strap[name][0], top - 2.0, sign * strap[name][1], y_top)
            canvas.label("m4", name, -strap[name][1], top - 2.0, -strap[name][0], top)
        ring_net = self.nodes("Cdr")[0]
        canvas.box("tm1", -1.2, channel_top - 2.0, 1.2, self.ring_cap_bottom + 1.0)
        canvas.stack("m4", "tm1", -1.2, channel_top - 2.0, 1.2, channel_top)
        if ring_net != "ring":
            raise RuntimeError("Cdr is expected on the ring net")

        resistor_u = strap["VDD"][1] + 3.5
        resistor_width = max(self.size(f"Rf{level}_{side}")[0] for level in "12" for side in "pn")
        mim_u = resistor_u + resistor_width + 9.2
        for side_name, side in self.sides.items():
            devices = self.stack[side_name]

            # tap the ring of every isolated well onto the ring strap
            for device in devices.values():
                if not device["isolated"]:
                    continue
                y_mid = device["y_a"] + device["width"] / 2
                side.box("m1", device["hole_u"][1] + 0.4, y_mid - 1.0, strap["ring"][1], y_mid + 1.0)
                side.stack("m1", "m4", strap["ring"][0], y_mid - 1.0, strap["ring"][1], y_mid + 1.0)

            column_top = y_top
            caps = {}
            for level in ("2", "1"):
                device = devices[level]
                gate = self.nodes(device["name"])[1]
                low, high = device["strap"]
                y_gate = (low + high) / 2

                # run the gate line out over the straps on Metal2
                side.box("m2", device["strap_end"] - 1.0, low, mim_u - 1.8, high)
                side.label("m2", gate, device["strap_end"] - 1.0, low, device["strap_end"] + 1.0, high)

                # hang the feed resistor from the gate line and take its far end to its strap
                resistor = next(name for name in self.devices if name.startswith("Rf") and gate in self.nodes(name))
                feed, _, well = self.nodes(resistor)
                width, length = self.size(resistor)
                y_res = y_gate - length - 0.28
                x_res = sorted((side.x(resistor_u), side.x(resistor_u + width)))
                canvas.pcell("rppd", x_res[0], y_res, w=f"{width:.3f}u", l=f"{length:.3f}u")
                side.cuts("via1", resistor_u + 0.02, y_gate - 0.15, resistor_u + width - 0.02, y_gate + 0.15)
                y_far = y_res - 0.28
                side.stack("m1", "m3", resistor_u + 0.02, y_far - 0.15, resistor_u + width - 0.02, y_far + 0.15)
                side.box("m3", strap[feed][0], y_far - 0.6, resistor_u + width - 0.02, y_far + 0.15)
                side.cuts("via3", strap[feed][0], y_far - 0.6, strap[feed][1], y_far + 0.15)
                if well != "VSS":
                    # put the resistor in an nwell tapped to its strap
                    side.box("nwell", resistor_u - 2.2, y_res - 1.3, resistor_u + width + 0.8, y_res + length + 1.3)
                    side.box("activ", resistor_u - 1.6, y_res, resistor_u - 1.0, y_res + length)
                    side.cuts("cont", resistor_u - 1.6, y_res, resistor_u - 1.0, y_res + length)
                    side.box("m1", resistor_u - 1.6, y_res, resistor_u - 1.0, y_res + length)
                    mid = y_res + length / 2
                    side.box("m1", strap[well][0], mid - 0.6, resistor_u - 1.0, mid + 0.6)
                    side.stack("m1", "m4", strap[well][0], mid - 0.6, strap[well][1], mid + 0.6)

                # set the gate capacitor beside its well, top plate on the gate line
                capacitor = next(name for name in self.devices if name.startswith("Cg") and self.nodes(name)[0] == gate)
                size = self.size(capacitor)
                returns = self.nodes(capacitor)[1]
                y_cap = min(column_top - size[1] - 0.6, y_gate - 2.0)

                # hang a capacitor that returns to VSS low enough to land on the row's sheet
                if returns == "VSS":
                    y_cap = min(y_cap, self.vss[0] - 1.0)
                if y_cap + size[1] < y_gate + 1.8:
                    raise RuntimeError(f"{capacitor} does not reach the gate line of {device['name']}")
                self.mim(side, capacitor, mim_u, y_cap)
                side.stack("m2", "tm1", mim_u - 4.2, y_gate - 1.2, mim_u - 1.8, y_gate + 1.2)
                side.box("tm1", mim_u - 4.2, y_gate - 1.2, mim_u + 2.0, y_gate + 1.2)
                column_top = y_cap - 4.2
                caps[level] = (y_cap, size, returns)

            # return the gate capacitors: VDD over the resistor column, VSS from the row's sheet
            for level, (y_cap, size, returns) in caps.items():
                if returns == "VSS":
                    if y_cap > self.vss[0] - 0.6:
                        raise RuntimeError(f"the gate capacitor of {devices[level]['name']} misses the VSS sheet")
                    side.box("m3", (self.row[1] - self.row[0]) / 2 + 1.0, self.vss[0], mim_u + 3.0, self.vss[1])
                    side.stack("m3", "m5", mim_u, self.vss[0], mim_u + 3.0, self.vss[1])
                else:
                    y = y_cap + size[1] - 3.0
                    side.box("m5", strap[returns][0], y, mim_u, y + 2.5)
                    side.cuts("via4", strap[returns][0], y, strap[returns][1], y + 2.5)

            # set this side's reference decoupling under the gate capacitors
            name = "Cdb1" if side_name == "p" else "Cdb2"
            feed, returns = self.nodes(name)
            size = self.size(name)
            low_cap = caps["1"]
            y_cap = low_cap[0] - 4.2 - size[1]
            if y_cap - 0.6 < channel_top + 1.0:
                raise RuntimeError(f"{name} runs into the bias channel")
            self.mim(side, name, mim_u, y_cap)
            y = y_cap + size[1] / 2
            side.box("tm1", strap[feed][0], y - 1.2, mim_u + 2.0, y + 1.2)
            side.stack("m4", "tm1", strap[feed][0], y - 1.2, strap[feed][1], y + 1.2)
            if returns == low_cap[2]:
                side.box("m5", mim_u - 0.6, y_cap + size[1], mim_u + size[0] + 0.6, low_cap[0])
            else:
                side.box("m5", strap[returns][0], y_cap + 1.0, mim_u, y_cap + 3.5)
                side.cuts("via4", strap[returns][0], y_cap + 1.0, strap[returns][1], y_cap + 3.5)


def main(out_path):
    print(f"reading {SCHEMATIC}")
    plan = FloorPlan(read_devices(SCHEMATIC))
    plan.common_source_row()
    plan.stacks()
    plan.neutralization()
    plan.bias()
    plan.canvas.write(out_path)
    box = plan.canvas.top.dbbox()
    print(f"wrote {out_path}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pa_output.py OUT.gds")
    main(sys.argv[1])
