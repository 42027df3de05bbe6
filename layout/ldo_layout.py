#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from rules import kit_layers  # noqa: E402

GRID = 0.005
LAYERS = {name.rsplit(".", 1)[0]: number for name, number in kit_layers().items() if name.endswith(".drawing")}
TEXT = {name.rsplit(".", 1)[0]: number for name, number in kit_layers().items() if name.endswith(".text")}

# RULES
CONT, CONT_SPACE, CONT_ARRAY_SPACE = 0.16, 0.18, 0.2
VIA, VIA_SPACE, VIA_ARRAY_SPACE = 0.19, 0.22, 0.29
ENCLOSE = 0.05      # metal endcap over a contact or via, taken on every side
ACTIVE_OVER_CONT = 0.07
PSD_OVER_ACTIVE = 0.03


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Kit:
    """The kit's PCells, drawn by KLayout one at a time and kept under build/layout/devices."""

    def __init__(self, folder):
        self.folder = folder
        self.cells = {}
        os.makedirs(folder, exist_ok=True)

    def device(self, pcell, **params):
        params = {key: str(value) for key, value in sorted(params.items())}
        key = pcell + "_" + hashlib.sha1(json.dumps(params).encode()).hexdigest()[:10]
        if key in self.cells:
            return self.cells[key]
        path = os.path.join(self.folder, key + ".gds")
        if not os.path.exists(path):
            python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
            request = json.dumps({"name": key, "pcell": pcell, "params": params})
            done = subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), request, path], capture_output=True, text=True)
            if done.returncode or not os.path.exists(path) or "Traceback" in done.stdout + done.stderr:
                sys.exit(f"PCell {pcell} {params} failed:\n{done.stdout}{done.stderr}")
        cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == key]
        if not cells:
            sys.exit(f"{path} holds no cell {key}")
        self.cells[key] = cells[0]
        return cells[0]


def boxes(cell, layer):
    """Bounding boxes of a cell's shapes on a drawing layer, sorted by x then y."""
    number = LAYERS[layer]
    found = [tuple(v for point in polygon.bounding_box() for v in point) for polygon in cell.get_polygons(layer=number[0], datatype=number[1])]
    return sorted((tuple(snap(v) for v in box) for box in found), key=lambda box: (box[0], box[1]))


def largest(cell, layer):
    return max(boxes(cell, layer), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


def moved(box, x, y):
    return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        number = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number[0], datatype=number[1]))
        return (x0, y0, x1, y1)

    def place(self, device, x, y, rotation=0):
        reference = gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation))
        self.cell.add(reference)
        return reference

    def label(self, metal, text, x, y):
        number = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number[0], texttype=number[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, array_space=None, enclose=0.0):
        """An array of square cuts centred in a box, kept enclose inside it."""
        x0, y0, x1, y1 = x0 + enclose, y0 + enclose, x1 - enclose, y1 - enclose

        def count(span, gap):
            return int(math.floor((span + gap + 1e-9) / (size + gap)))

        nx, ny = count(x1 - x0, space), count(y1 - y0, space)
        gap = space
        if array_space and nx > 3 and ny > 3:
            gap = array_space
            nx, ny = count(x1 - x0, gap), count(y1 - y0, gap)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {layer} cut in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
        pitch = snap(size + gap + GRID / 2) if snap(size + gap) < size + gap - 1e-9 else snap(size + gap)
        start_x = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
        start_y = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, start_x + i * pitch, start_y + j * pitch, start_x + i * pitch + size, start_y + j * pitch + size)
        return nx * ny

    def contacts(self, x0, y0, x1, y1):
        return self.cuts("Cont", x0, y0, x1, y1, CONT, CONT_SPACE, CONT_ARRAY_SPACE)

    def tie(self, x0, y0, x1, y1, well=False):
        """A substrate tie (p+ in the p substrate), or with well=True an n+ tie for an NWell drawn around it."""
        self.box("Activ", x0, y0, x1, y1)
        if not well:
            self.box("pSD", x0 - PSD_OVER_ACTIVE, y0 - PSD_OVER_ACTIVE, x1 + PSD_OVER_ACTIVE, y1 + PSD_OVER_ACTIVE)
        inner = (x0 + ACTIVE_OVER_CONT, y0 + ACTIVE_OVER_CONT, x1 - ACTIVE_OVER_CONT, y1 - ACTIVE_OVER_CONT)
        self.contacts(*inner)
        self.box("Metal1", inner[0] - ENCLOSE, inner[1] - ENCLOSE, inner[2] + ENCLOSE, inner[3] + ENCLOSE)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(path)


# PASS DEVICE

def ldo_pass(kit):
    # 220 fingers of 5 um in 10 rows of 22; a substrate tie runs under every row and over the last one
    top = Drawing("ldo_pass")
    rows, fingers = 10, 22
    row = kit.device("nmos", w=f"{5 * fingers}u", l="0.5u", ng=fingers)
    active = largest(row, "Activ")
    gates = [box for box in boxes(row, "GatPoly") if box[3] - box[1] > 1]
    columns = sorted({(box[0], box[2]) for box in boxes(row, "Metal1")})
    height = active[3]
    pitch = snap(height + 1.55)
    length = active[2]

    # gate bus and ground bars at the sides
    bus = (-1.2, -0.6)
    ground_left, ground_right = (-2.6, -1.9), (snap(length + 0.6), snap(length + 1.3))
    straps = []

    for k in range(rows):
        base = k * pitch
        top.place(row, 0, base)

        # source and drain straps
        for n, (x0, x1) in enumerate(columns):
            middle = (x0 + x1) / 2
            top.box("Metal1", middle - 0.105, base, middle + 0.105, base + height)
            low, high = (base + 0.05, base + 2.25) if n % 2 == 0 else (base + 2.75, base + height - 0.05)
            top.cuts("Via1", middle - 0.095, low, middle + 0.095, high, VIA, VIA_SPACE)
        source = top.box("Metal2", 0, base, length, base + 2.3)
        drain = top.box("Metal2", 0, base + 2.7, length, base + height)
        straps.append((source, drain))

        # gate bar over the row
        top.box("GatPoly", gates[0][0], base + height + 0.18, gates[-1][2], base + height + 0.5)
        for x0, _, x1, _ in gates:
            middle = (x0 + x1) / 2
            top.box("Cont", middle - CONT / 2, base + height + 0.26, middle + CONT / 2, base + height + 0.42)
        last = (gates[-1][0] + gates[-1][2]) / 2 + CONT / 2 + ENCLOSE
        top.box("Metal1", bus[0], base + height + 0.21, last, base + height + 0.47)
        top.cuts("Via1", bus[0] + ENCLOSE, base + height + 0.245, bus[1] - ENCLOSE, base + height + 0.435, VIA, VIA_SPACE)

    # substrate ties under every row and over the last
    for k in range(rows + 1):
        base = k * pitch
        top.tie(ground_left[0], base - 0.8, ground_right[1], base - 0.4)
    bottom, summit = -0.83, rows * pitch - 0.37
    top.box("Metal1", ground_left[0], bottom + 0.1, ground_left[1], summit - 0.1)
    top.box("Metal1", ground_right[0], bottom + 0.1, ground_right[1], summit - 0.1)
    top.box("Metal2", bus[0], 0, bus[1], (rows - 1) * pitch + height + 0.47)

    # Metal3 combs: VOUT from below, VDD from above
    count, gap = 4, 1.0
    width = snap((length - (count - 1) * gap) / count)
    low_spine = top.box("Metal3", 0, bottom - 3.0, length, bottom - 1.0)
    high_spine = top.box("Metal3", 0, summit + 1.0, length, summit + 3.0)
    for n in range(count):
        x0 = snap(n * (width + gap))
        x1 = snap(x0 + width)
        if n % 2 == 0:
            top.box("Metal3", x0, low_spine[3], x1, summit)
        else:
            top.box("Metal3", x0, bottom, x1, high_spine[1])
        for source, drain in straps:
            strap = source if n % 2 == 0 else drain
            top.cuts("Via2", x0, strap[1], x1, strap[3], VIA, VIA_SPACE, VIA_ARRAY_SPACE, enclose=ENCLOSE)

    # PORTS
    top.label("Metal3", "VDD", length / 2, (high_spine[1] + high_spine[3]) / 2)
    top.label("Metal3", "VOUT", length / 2, (low_spine[1] + low_spine[3]) / 2)
    top.label("Metal2", "VG", sum(bus) / 2, pitch / 2)
    top.label("Metal1", "VSS", sum(ground_left) / 2, pitch / 2)
    return top


# MATCHED ARRAYS
# Every finger is a one-gate PCell of its own, so fingers of several devices can be interleaved freely.
# A row has its source and drain tracks (Metal3) below, its gate tracks above, and a tie strip over it;
# each track runs left to its net's Metal4 spine.

TRACK = 0.6  # track pitch
UNIT_GAP = 0.8


class Row:
    def __init__(self, kind, units, dummy, well=None):
        self.kind, self.units, self.dummy, self.well = kind, units, dummy, well

    @property
    def pmos(self):
        return self.kind.startswith("pmos")


def unit(drain, gate, source, width, length):
    return (drain, gate, source, width, length)


def dummy(width, length):
    return (None, None, None, width, length)


class Array:
    def __init__(self, top, kit, x0, spines):
        self.top, self.kit, self.x0 = top, kit, x0
        self.spines = spines  # net: spine x
        self.tracks = {}  # net: [(y, whether a Via3 joins the spine there)]
        self.right = x0

    def track(self, net, y, x_to):
        self.tracks.setdefault(net, []).append((y, True))
        self.top.box("Metal3", self.spines[net] - 0.25, y - 0.15, x_to, y + 0.15)

    def reach(self, net, y):
        # the spine only passes y, where an upper metal takes the net on
        self.tracks.setdefault(net, []).append((y, False))

    def row(self, spec, y):
        """Draw one row from its bottom edge y: (spec, channel bottom, tallest finger, tie strip y, right end)."""
        top = self.top
        units = [(spec.dummy, spec.dummy, spec.dummy, *one[3:]) if one[0] is None else one for one in spec.units]
        ends = list(dict.fromkeys(net for one in units for net in (one[2], one[0])))
        gates = list(dict.fromkeys(one[1] for one in spec.units if one[0] is not None))
        height = max(one[3] for one in units)
        active_y = y + len(ends) * TRACK + 0.45
        sd_y = {net: y + 0.45 + n * TRACK for n, net in enumerate(ends)}
        gate_y = {net: active_y + height + 0.9 + n * TRACK for n, net in enumerate(gates)}
        x = self.x0
        reach = {}
        for original, (drain, gate, source, width, length) in zip(spec.units, units):
            device = self.kit.device(spec.kind, w=f"{width:g}u", l=f"{length:g}u", ng=1)
            top.place(device, x, active_y)
            span = length + 0.68
            left, right, middle = x + 0.15, x + span - 0.15, x + 0.34 + length / 2
            # gate contact over the channel
            top.box("GatPoly", x + 0.34, active_y + width + 0.18, x + 0.34 + length, active_y + width + 0.48)
            top.box("Cont", middle - 0.08, active_y + width + 0.25, middle + 0.08, active_y + width + 0.41)
            top.box("Metal1", middle - 0.13, active_y + width + 0.2, middle + 0.13, active_y + width + 0.55)
            for column, net in ((left, source), (right, drain)):
                top.box("Metal1", column - 0.105, active_y, column + 0.105, active_y + width)
                top.box("Via1", column - 0.095, active_y + 0.05, column + 0.095, active_y + 0.24)
                top.box("Metal2", column - 0.1, sd_y[net] - 0.145, column + 0.1, active_y + 0.29)
                top.box("Via2", column - 0.095, sd_y[net] - 0.095, column + 0.095, sd_y[net] + 0.095)
                reach[net] = max(reach.get(net, x), column + 0.3)
            if original[0] is None:
                # dummy: gate on its source
                top.box("Metal1", left - 0.08, active_y + width, left + 0.08, active_y + width + 0.55)
                top.box("Metal1", left - 0.08, active_y + width + 0.2, middle + 0.13, active_y + width + 0.55)
            else:
                line = gate_y[gate]
                top.box("Via1", middle - 0.095, active_y + width + 0.31, middle + 0.095, active_y + width + 0.5)
                top.box("Metal2", middle - 0.1, active_y + width + 0.26, middle + 0.1, line + 0.145)
                top.box("Via2", middle - 0.095, line - 0.095, middle + 0.095, line + 0.095)
                reach[("gate", gate)] = max(reach.get(("gate", gate), x), middle + 0.3)
            x += span + UNIT_GAP
        self.right = max(self.right, x)
        for net, line in sd_y.items():
            self.track(net, line, reach[net])
        for net, line in gate_y.items():
            self.track(net, line, reach[("gate", net)])
        tie_y = (max(gate_y.values()) if gate_y else active_y + height) + 0.75
        return spec, active_y, height, tie_y, x

    def tie(self, spec, tie_y, right, net):
        """The row's tie strip, p+ for NMOS rows and n+ in the well for PMOS rows, taken to its net's spine."""
        self.top.tie(self.x0 - 0.3, tie_y, right, tie_y + 0.4, well=spec.pmos)
        spine = self.spines[net]
        self.top.box("Metal1", spine - 0.25, tie_y + 0.02, self.x0, tie_y + 0.38)
        middle = tie_y + 0.2
        self.top.box("Via1", spine + 0.505, middle - 0.095, spine + 0.695, middle + 0.095)
        self.top.box("Metal2", spine - 0.25, middle - 0.15, spine + 0.745, middle + 0.15)
        self.top.box("Via2", spine - 0.095, middle - 0.095, spine + 0.095, middle + 0.095)
        self.top.box("Metal3", spine - 0.25, middle - 0.15, spine + 0.25, middle + 0.15)
        self.tracks.setdefault(net, []).append((middle, True))

    def stack(self, rows, below, above, gaps):
        """Rows from y = 0 up, each with its tie; returns the top edge and the wells as (net, y0, y1, right).

        below and above are the well's reach past a PMOS row's channel and tie, and gaps
        the space over a row's tie, for PMOS and NMOS rows.
        """
        y = 0.0
        wells = []
        for spec, tie_net in rows:
            spec, active_y, height, tie_y, right = self.row(spec, y)
            self.tie(spec, tie_y, right, tie_net)
            if spec.pmos:
                wells.append((spec.well, active_y - below, tie_y + above, right))
            y = tie_y + 0.4 + (gaps[0] if spec.pmos else gaps[1])
        return y, wells

    def wells(self, wells, x0, x1):
        """One NWell box a net, over every row of that net."""
        for net in dict.fromkeys(one[0] for one in wells):
            found = [one for one in wells if one[0] == net]
            self.top.box("NWell", x0, min(one[1] for one in found), x1, max(one[2] for one in found))

    def spine_lines(self, width=0.4):
        for net, found in self.tracks.items():
            x = self.spines[net]
            ys = [y for y, _ in found]
            self.top.box("Metal4", x - width / 2, min(ys) - 0.25, x + width / 2, max(ys) + 0.25)
            for y, via in found:
                if via:
                    self.top.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def ldo_ea(kit):
    # input pair in its own well on the tail, ABBA ABBA; mirrors and cascodes interleaved, a dummy at each row end
    top = Drawing("ldo_ea")
    nets = ["VSS", "VDD", "INP", "INN", "OUT", "IB", "tail", "f1", "f2", "nb", "nk", "np", "top", "g1", "g2"]
    spines = {net: -1.0 - n * 1.0 for n, net in enumerate(nets)}
    array = Array(top, kit, 0.0, spines)
    mn1, mn2 = unit("f1", "nb", "VSS", 2, 2), unit("f2", "nb", "VSS", 2, 2)
    mnb, mnp = unit("nb", "nb", "VSS", 2, 2), unit("np", "nb", "VSS", 1, 2)
    mc1, mc2 = unit("top", "nk", "f1", 2, 0.5), unit("OUT", "nk", "f2", 2, 0.5)
    m1, m2 = unit("f1", "INP", "tail", 5, 1), unit("f2", "INN", "tail", 5, 1)
    mq1, mq2 = unit("top", "np", "g1", 2, 0.5), unit("OUT", "np", "g2", 2, 0.5)
    mp1, mp2 = unit("g1", "top", "VDD", 2, 2), unit("g2", "top", "VDD", 2, 2)
    mt, mpb = unit("tail", "IB", "VDD", 2, 2), unit("IB", "IB", "VDD", 2, 2)
    mpn, mpk = unit("nb", "IB", "VDD", 2, 2), unit("nk", "IB", "VDD", 1, 2)
    rows = [
        (Row("nmos", [dummy(2, 2), mn1, mn2, mnb, mnp, mnb, mn2, mn1, dummy(2, 2)], "VSS"), "VSS"),
        (Row("nmos", [dummy(2, 0.5), mc1, mc2, mc2, mc1, dummy(2, 0.5), unit("nk", "nk", "VSS", 0.5, 4)], "VSS"), "VSS"),
        (Row("pmos", [dummy(5, 1), m1, m2, m2, m1, m1, m2, m2, m1, dummy(5, 1)], "tail", well="tail"), "tail"),
        (Row("pmos", [dummy(2, 0.5), mq1, mq2, mq2, mq1, dummy(2, 0.5)], "VDD", well="VDD"), "VDD"),
        (Row("pmos", [dummy(2, 2), mp1, mp2, dummy(2, 2), unit("np", "np", "VDD", 0.5, 8)], "VDD", well="VDD"), "VDD"),
        (Row("pmos", [dummy(2, 2), mt, mpb, mpn, mpk, mpn, mpb, mt, dummy(2, 2)], "VDD", well="VDD"), "VDD"),
    ]
    _, wells = array.stack(rows, 0.6, 0.71, (1.6, 0.6))
    array.wells(wells, -0.6, max(one[3] for one in wells) + 0.3)
    array.spine_lines()
    for net in ("VDD", "VSS", "INP", "INN", "OUT", "IB"):
        ys = [y for y, _ in array.tracks[net]]
        top.label("Metal4", net, spines[net], (min(ys) + max(ys)) / 2)
    return top


def ldo_gd(kit):
    # hv transistors in matched rows on the left, the Miller capacitor Cc and the gate capacitor C_g as MIM arrays
    # on the right; Cc and C_g share VG on their top plates, which a TopMetal2 grid joins
    top = Drawing("ldo_gd")
    nets = ["VSS", "VAUX", "IN", "REF", "VG", "IB", "EN", "tail", "d1", "d2", "p3", "gb", "cz"]
    spines = {net: -1.0 - n * 1.0 for n, net in enumerate(nets)}
    array = Array(top, kit, 0.0, spines)
    mn3, mn4 = unit("p3", "d1", "VSS", 2, 2), unit("VG", "d2", "VSS", 2, 2)
    md1, md2 = unit("d1", "d1", "VSS", 2, 2), unit("d2", "d2", "VSS", 2, 2)
    m1, m2 = unit("d1", "IN", "tail", 5, 1), unit("d2", "REF", "tail", 5, 1)
    mp3, mp4 = unit("p3", "p3", "VAUX", 5, 1), unit("VG", "p3", "VAUX", 5, 1)
    rows = [
        (Row("nmosHV", [dummy(2, 2), mn3, mn4, mn4, mn3, md1, md2, mn3, mn4, mn4, mn3, dummy(2, 2),
                        unit("gb", "EN", "IB", 2, 0.45), dummy(2, 0.45)], "VSS"), "VSS"),
        (Row("pmosHV", [dummy(5, 1), m1, m2, m2, m1, dummy(5, 1)], "tail", well="tail"), "tail"),
        (Row("pmosHV", [dummy(5, 1), mp3, mp4, mp4, mp3, dummy(5, 1)], "VAUX", well="VAUX"), "VAUX"),
        (Row("pmosHV", [dummy(5, 2), unit("gb", "gb", "VAUX", 5, 2), unit("tail", "gb", "VAUX", 6, 2), dummy(5, 2)],
             "VAUX", well="VAUX"), "VAUX"),
    ]
    # thick-oxide well ties need 0.62 um of well around them
    y, wells = array.stack(rows, 0.8, 1.1, (1.8, 0.8))
    width = array.right + 0.4
    array.wells(wells, -1.0, width)
    top.box("ThickGateOx", -1.0, -0.3, width + 0.4, y)

    # ZERO RESISTOR
    # under the array, turned a quarter: IN at its left end, cz at its right end
    resistor = top.place(kit.device("rppd", w="0.5u", l="28u", b=0), 30.0, -3.0, rotation=90)
    left, right = placed(resistor, "Metal1")[0], placed(resistor, "Metal1")[-1]
    for head, net, drop in ((left, "IN", 0.0), (right, "cz", 0.9)):
        x = (head[0] + head[2]) / 2
        middle = (head[1] + head[3]) / 2
        top.box("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        top.box("Metal2", x - 0.15, middle - drop - 0.25, x + 0.15, middle + 0.25)
        top.box("Via2", x - 0.095, middle - drop - 0.095, x + 0.095, middle - drop + 0.095)
        array.track(net, middle - drop, x + 0.25)

    # CAPACITORS
    miller, gate = kit.device("cmim", w="27u", l="27u"), kit.device("cmim", w="40u", l="42u")
    x0 = width + 6.0
    cc = [(x0 + column * 31.2, -2.0 + row * 30.2) for column, count in ((0, 3), (1, 2)) for row in range(count)]
    cg_x = x0 + 2 * 31.2 + 3.0
    cg = [(cg_x + column * 44.2, -2.0 + row * 45.2) for column in range(2) for row in range(2)]
    for x, y0 in cc:
        top.place(miller, x, y0)
    for x, y0 in cg:
        top.place(gate, x, y0)

    # bottom plates: Cc on cz, C_g on VSS, each group joined by Metal5 straps
    def join(places, size, pitch_x, pitch_y):
        for x, y0 in places:
            for other_x, other_y in places:
                if abs(other_x - x - pitch_x) < 0.01 and abs(other_y - y0) < 0.01:
                    top.box("Metal5", x + size[0] - 1.0, y0 + size[1] / 2 - 3.0, other_x + 1.0, y0 + size[1] / 2 + 3.0)
                if abs(other_y - y0 - pitch_y) < 0.01 and abs(other_x - x) < 0.01:
                    top.box("Metal5", x + size[0] / 2 - 3.0, y0 + size[1] - 1.0, x + size[0] / 2 + 3.0, other_y + 1.0)

    join(cc, (27.0, 27.0), 31.2, 30.2)
    join(cg, (40.0, 42.0), 44.2, 45.2)
    summit = max(y0 for _, y0 in cg) + 42.6
    bottom_row = -3.0 + 1.0

    def feed(net, y_line, x_to, layer="Metal5"):
        # the net's spine up to y_line, then a Metal5 line from the spine to x_to
        spine = spines[net]
        top.box("Metal4", spine - 0.2, y_line - 0.3, spine + 0.2, y_line + 0.3)
        top.box("Via4", spine - 0.095, y_line - 0.095, spine + 0.095, y_line + 0.095)
        array.reach(net, y_line)
        top.box("Metal5", spine - 0.3, y_line - 0.3, x_to, y_line + 0.3)

    feed("cz", 14.0, x0 + 1.0)
    feed("VSS", summit + 3.0, cg_x + 40.0 + 0.6)
    for x, y0 in cg:
        if y0 > 0:
            top.box("Metal5", x + 20.0 - 3.0, y0 + 41.0, x + 20.0 + 3.0, summit + 3.3)

    # top plates: a TopMetal2 grid over every capacitor, fed from the VG spine
    spine = spines["VG"]
    riser_y = summit - 8.0
    top.box("Metal4", spine - 0.2, riser_y - 0.3, spine + 0.2, riser_y + 0.3)
    top.box("Via4", spine - 0.095, riser_y - 0.095, spine + 0.095, riser_y + 0.095)
    array.reach("VG", riser_y)
    top.box("Metal5", spine - 0.3, riser_y - 0.6, spine + 1.7, riser_y + 0.6)
    top.box("TopVia1", spine + 0.9, riser_y - 0.21, spine + 1.32, riser_y + 0.21)
    top.box("TopMetal1", spine + 0.48, riser_y - 1.2, spine + 3.9, riser_y + 1.2)
    top.box("TopVia2", spine + 2.5, riser_y - 0.45, spine + 3.4, riser_y + 0.45)
    columns = sorted({x + 13.5 for x, _ in cc} | {x + 20.0 for x, _ in cg})
    top.box("TopMetal2", spine + 2.0, riser_y - 1.5, columns[-1] + 2.0, riser_y + 1.5)
    for middle in columns:
        top.box("TopMetal2", middle - 2.0, bottom_row, middle + 2.0, summit - 1.0)
    for places, size in ((cc, (27.0, 27.0)), (cg, (40.0, 42.0))):
        for x, y0 in places:
            middle = x + size[0] / 2
            top.cuts("TopVia2", middle - 1.5, y0 + 1.5, middle + 1.5, y0 + size[1] - 1.5, 0.9, 1.06)

    array.spine_lines()
    for net in ("VAUX", "VSS", "IN", "REF", "VG", "IB", "EN"):
        ys = [y for y, _ in array.tracks[net]]
        top.label("Metal4", net, spines[net], (min(ys) + max(ys)) / 2)
    return top


# TRIM DIVIDER

def placed(reference, layer):
    number = LAYERS[layer]
    found = [tuple(v for point in polygon.bounding_box() for v in point) for polygon in reference.get_polygons(layer=number[0], datatype=number[1])]
    return sorted((tuple(snap(v) for v in box) for box in found), key=lambda box: (box[0], box[1]))


def switch_tree(path):
    """The divider's switches as (level, drain, gate, source), read from its netlist."""
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].upper().startswith("XMS"):
                found.append((int(words[0][3]), words[1], words[2], words[3]))
    return found


class Switch:
    """An NMOS tap switch (2 um, L = 0.5 um) with its gate brought out below the channel."""

    def __init__(self, top, device, x, y):
        self.top, self.x, self.y = top, x, y
        top.place(device, x - 0.15, y)
        self.source, self.gate, self.drain = x, x + 0.44, x + 0.88
        for column in (self.source, self.drain):
            top.box("Metal1", column - 0.105, y, column + 0.105, y + 2)
        top.box("GatPoly", x + 0.19, y - 0.62, x + 0.69, y - 0.18)
        top.box("Cont", self.gate - 0.08, y - 0.55, self.gate + 0.08, y - 0.39)
        top.box("Metal1", self.gate - 0.13, y - 0.7, self.gate + 0.13, y - 0.34)

    def tied(self, ground):
        # a dummy: source, drain and gate on the tie strip below
        for middle, half in ((self.source, 0.105), (self.drain, 0.105), (self.gate, 0.13)):
            self.top.box("Metal1", middle - half, ground, middle + half, self.y)

    def source_from(self, high):
        self.top.box("Via1", self.source - 0.095, self.y + 1.76, self.source + 0.095, self.y + 1.95)
        self.top.box("Metal2", self.source - 0.1, self.y + 1.71, self.source + 0.1, high)

    def gate_to(self, line):
        self.top.box("Via1", self.gate - 0.095, self.y - 0.58, self.gate + 0.095, self.y - 0.39)
        self.top.box("Metal2", self.gate - 0.1, line - 0.145, self.gate + 0.1, self.y - 0.34)
        self.top.box("Via2", self.gate - 0.095, line - 0.095, self.gate + 0.095, line + 0.095)

    def drain_to(self, line):
        self.top.box("Via1", self.drain - 0.095, self.y + 0.05, self.drain + 0.095, self.y + 0.24)
        self.top.box("Metal2", self.drain - 0.1, line - 0.145, self.drain + 0.1, self.y + 0.29)
        self.top.box("Via2", self.drain - 0.095, line - 0.095, self.drain + 0.095, line + 0.095)


def inverter(top, kit, x, y):
    """A bit inverter with its nmos channel at (x, y): (input riser x, output x). Its well tie reaches left to x - 2."""
    top.place(kit.device("nmos", w="0.5u", l="0.13u", ng=1), x, y)
    top.place(kit.device("pmos", w="1u", l="0.13u", ng=1), x, y + 1.8)
    top.box("GatPoly", x + 0.34, y + 0.68, x + 0.47, y + 1.62)
    top.box("GatPoly", x + 0.17, y + 0.9, x + 0.47, y + 1.2)
    top.box("Cont", x + 0.24, y + 0.97, x + 0.4, y + 1.13)
    top.box("Metal1", x - 0.7, y + 0.92, x + 0.45, y + 1.18)
    top.box("Via1", x - 0.595, y + 0.955, x - 0.405, y + 1.145)
    # output: both drains up to Metal2
    for bottom, height in ((y, 0.5), (y + 1.8, 1.0)):
        top.box("Metal1", x + 0.555, bottom, x + 0.765, bottom + height)
        top.box("Via1", x + 0.565, bottom + 0.1, x + 0.755, bottom + 0.29)
    top.box("Metal2", x + 0.56, y + 0.05, x + 0.76, y + 2.14)
    # supplies: nmos source down to the substrate tie, pmos source up to the well tie
    top.box("Metal1", x + 0.07, y - 0.6, x + 0.23, y + 0.5)
    top.box("Metal1", x + 0.07, y + 1.8, x + 0.23, y + 3.3)
    top.tie(x - 2.0, y + 3.2, x + 1.0, y + 3.6, well=True)
    top.box("NWell", x - 2.31, y + 1.49, x + 1.31, y + 3.91)
    return x - 0.5, x + 0.66


def ldo_div(kit):
    # 33 string segments in one row (two unit widths in parallel for each half segment), one dummy at each end,
    # the two long resistors over the row and the 5-level switch tree under it
    top = Drawing("ldo_div")
    unit = kit.device("rppd", w="4u", l="0.5u", b=0)
    pitch = 4.9
    heads = boxes(unit, "Metal1")
    low_head, high_head = heads[0], heads[-1]

    # STRING ROW
    nodes = [f"tap{k}" for k in range(16)] + ["FB_SENSE"] + [f"tap{k}" for k in range(16, 33)]
    widths = [1] * 15 + [2, 2] + [1] * 16
    spans, x = [], pitch
    for width in widths:
        spans.append([x + n * pitch for n in range(width)])
        x += width * pitch
    dummies = [0.0, x]
    for origin in dummies + [origin for span in spans for origin in span]:
        top.place(unit, origin, 0)

    def head(origin, high):
        return moved(high_head if high else low_head, origin, 0)

    # the heads of one element joined, then the junctions bridged on alternate sides
    for span in spans:
        for high in (False, True):
            first, last = head(span[0], high), head(span[-1], high)
            top.box("Metal1", first[0], first[1], last[2], last[3])
    lines = {}
    for k in range(1, len(spans)):
        high = (k - 1) % 2 == 0
        left, right = head(spans[k - 1][-1], high), head(spans[k][0], high)
        top.box("Metal1", left[0], left[1], right[2], right[3])
        middle = (left[2] + right[0]) / 2
        top.box("Via1", middle - 0.095, left[1] + 0.055, middle + 0.095, left[3] - 0.055)
        lines[nodes[k]] = (middle, left[3] - 0.005)

    # LONG RESISTORS
    # turned a quarter: each body runs along -x from its origin
    first_head, last_head = head(spans[0][0], False), head(spans[-1][-1], True)
    upper_y = high_head[3] + 2.0
    rtop = top.place(kit.device("rppd", w="1u", l="120.3u", b=0), last_head[2] - 0.43, upper_y, rotation=90)
    rtop_heads = placed(rtop, "Metal1")
    long_bottom = kit.device("rppd", w="1u", l="86.54u", b=0)
    body = largest(long_bottom, "PolyRes")
    rbottom = top.place(long_bottom, first_head[0] + 0.3 + body[3] + 0.43, upper_y + 3.5, rotation=90)
    rbottom_heads = placed(rbottom, "Metal1")

    def riser(low_box, high_box, x_at):
        for box in (low_box, high_box):
            middle = (box[1] + box[3]) / 2
            top.box("Via1", x_at - 0.095, middle - 0.095, x_at + 0.095, middle + 0.095)
        top.box("Metal2", x_at - 0.1, (low_box[1] + low_box[3]) / 2 - 0.145, x_at + 0.1, (high_box[1] + high_box[3]) / 2 + 0.145)

    tap0_x = (rbottom_heads[0][0] + rbottom_heads[0][2]) / 2
    riser(first_head, rbottom_heads[0], tap0_x)
    tap32_x = (rtop_heads[-1][0] + rtop_heads[-1][2]) / 2
    riser(last_head, rtop_heads[-1], tap32_x)
    lines["tap32"] = (tap32_x, (last_head[1] + last_head[3]) / 2 + 0.145)

    # ground rail over everything: the dummies and the long bottom resistor's far end
    rail_y = rbottom_heads[0][3] + 1.5
    rail = top.box("Metal3", -2.0, rail_y, x + pitch + 8.0, rail_y + 1.0)
    for origin in dummies:
        bottom_head, top_head = head(origin, False), head(origin, True)
        middle = (bottom_head[0] + bottom_head[2]) / 2
        riser(bottom_head, top_head, middle)
        top.box("Metal2", middle - 0.1, (top_head[1] + top_head[3]) / 2, middle + 0.1, rail_y + 0.5 + 0.145)
        top.box("Via2", middle - 0.095, rail_y + 0.405, middle + 0.095, rail_y + 0.595)
    far = rbottom_heads[-1]
    far_x = (far[0] + far[2]) / 2
    top.box("Via1", far_x - 0.095, (far[1] + far[3]) / 2 - 0.095, far_x + 0.095, (far[1] + far[3]) / 2 + 0.095)
    top.box("Metal2", far_x - 0.1, (far[1] + far[3]) / 2 - 0.145, far_x + 0.1, rail_y + 0.645)
    top.box("Via2", far_x - 0.095, rail_y + 0.405, far_x + 0.095, rail_y + 0.595)

    # SWITCH TREE
    switches = switch_tree(os.path.join(ROOT, "ip", "ldo_div.sp"))
    device = kit.device("nmos", w="2u", l="0.5u", ng=1)
    row_pitch = 6.0
    node_x = {name: at[0] for name, at in lines.items()}
    tops = {name: at[1] for name, at in lines.items()}
    right_x = tap32_x + pitch + 1.5
    inverters_x = -5.0
    grounds = []
    for level in range(5):
        y = -4.2 - level * row_pitch
        gate_lines = {f"T{level}": y - 1.2, f"T{level}b": y - 1.9}
        bar_y = y - 2.6
        ground = (y - 3.5, y - 3.1)
        made = []
        for _, drain, gate, source in (one for one in switches if one[0] == level):
            one = Switch(top, device, node_x[source], y)
            one.source_from(tops[source])
            one.gate_to(gate_lines[gate])
            one.drain_to(bar_y)
            made.append((drain, one))
        for drain in dict.fromkeys(name for name, _ in made):
            pair = [one.drain for name, one in made if name == drain]
            middle = snap((min(pair) + max(pair)) / 2)
            top.box("Metal3", min(pair) - 0.15, bar_y - 0.15, max(pair) + 0.15, bar_y + 0.15)
            node_x[drain], tops[drain] = middle, bar_y + 0.145
            if drain == "FB":
                top.label("Metal3", "FB", middle, bar_y)
            else:
                top.box("Via2", middle - 0.095, bar_y - 0.095, middle + 0.095, bar_y + 0.095)
        xs = [one.source for _, one in made]
        for sx in (min(xs) - pitch, max(xs) + pitch):
            Switch(top, device, sx, y).tied(ground[1] - 0.05)

        # bit lines from the inverter across the row
        gate_x, out_x = inverter(top, kit, inverters_x, y - 2.6)
        true_line, false_line = gate_lines[f"T{level}"], gate_lines[f"T{level}b"]
        top.box("Metal2", gate_x - 0.13, y - 2.6 + 0.905, gate_x + 0.13, true_line + 0.145)
        top.box("Via2", gate_x - 0.095, true_line - 0.095, gate_x + 0.095, true_line + 0.095)
        top.box("Via2", out_x - 0.095, false_line - 0.095, out_x + 0.095, false_line + 0.095)
        end = max(xs) + 1.2
        top.box("Metal3", gate_x - 0.15, true_line - 0.15, end, true_line + 0.15)
        top.box("Metal3", out_x - 0.15, false_line - 0.15, end, false_line + 0.15)
        top.label("Metal3", f"T{level}", gate_x, true_line)
        top.tie(inverters_x - 2.5, ground[0], right_x + 0.6, ground[1])
        top.box("Via1", right_x - 0.095, sum(ground) / 2 - 0.095, right_x + 0.095, sum(ground) / 2 + 0.095)
        grounds.append(ground)

    # supply rails
    top.box("Metal2", right_x - 0.2, grounds[-1][0] + 0.02, right_x + 0.2, rail_y + 0.645)
    top.box("Via2", right_x - 0.095, rail_y + 0.405, right_x + 0.095, rail_y + 0.595)
    supply_x = inverters_x - 1.7
    levels_y = [-4.2 - level * row_pitch - 2.6 + 3.4 for level in range(5)]
    top.box("Metal2", supply_x - 0.2, min(levels_y) - 0.2, supply_x + 0.2, max(levels_y) + 0.2)
    for middle in levels_y:
        top.box("Via1", supply_x - 0.095, middle - 0.095, supply_x + 0.095, middle + 0.095)

    # PORTS
    top.label("Metal3", "VSS", (rail[0] + rail[2]) / 2, rail_y + 0.5)
    top.label("Metal2", "VDD", supply_x, max(levels_y))
    sense = rtop_heads[0]
    top.label("Metal1", "VSENSE", (sense[0] + sense[2]) / 2, (sense[1] + sense[3]) / 2)
    fb_x, fb_top = lines["FB_SENSE"]
    top.box("Metal2", fb_x - 0.1, fb_top - 1.5, fb_x + 0.1, fb_top)
    top.label("Metal2", "FB_SENSE", fb_x, fb_top - 1.0)
    return top


BLOCKS = {"ldo_pass": ldo_pass, "ldo_ea": ldo_ea, "ldo_gd": ldo_gd, "ldo_div": ldo_div}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the LDO's analog blocks as GDS.")
    parser.add_argument("cells", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args(argv)
    kit = Kit(os.path.join(args.out, "devices"))
    for name in args.cells:
        drawing = BLOCKS[name](kit)
        drawing.write(os.path.join(args.out, f"{name}.gds"))
        print(f"wrote {os.path.join(args.out, name + '.gds')}")


if __name__ == "__main__":
    main()
