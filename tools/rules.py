#!/usr/bin/env python3
import argparse
import bisect
import os
import re
import sys
from collections import defaultdict

import gdstk

LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
PRECISION = 1e-4  # um, finer than the 1 nm database unit
EPSILON = 1e-6

# RULES
LATCH_UP_REACH = 20.0  # LU.b
WIDE_LINES = [  # rule, metal, wider than, parallel run above, least space (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def kit_layers(path=LAYER_FILE):
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Unreadable(f"cannot read the kit's layer table {path}: {error.strerror}") from None
    found = {name: tuple(map(int, source.split("/")))
             for name, source in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)</source>", text)}
    wanted = ["Activ", "pSD", "nSD", "NWell", "PWell"] + [metal for _, metal, *_ in WIDE_LINES]
    missing = [name for name in wanted if f"{name}.drawing" not in found]
    if missing:
        raise Unreadable(f"{path} names no layer {', '.join(missing)}")
    return found


def read_cell(path, name=None):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:  # gdstk raises plain errors on truncated or foreign files
        raise Unreadable(f"{path} is not a readable GDS file: {error}") from None
    tops = library.top_level()
    if name:
        chosen = [cell for cell in library.cells if cell.name == name]
    else:
        stem = os.path.splitext(os.path.basename(path))[0]
        chosen = [cell for cell in tops if cell.name == stem] or tops
    if len(chosen) != 1:
        raise Unreadable(f"{path} has top cells {', '.join(cell.name for cell in tops) or 'none'}; name the one to check")
    cell = chosen[0]
    if not cell.get_polygons():
        raise Unreadable(f"{path}: cell {cell.name} holds no shapes")
    return cell


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def minus(first, second):
    if not first or not second:
        return list(first)
    return gdstk.boolean(first, second, "not", precision=PRECISION)


def where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


# LATCH-UP

def latch_up(cell, layers):
    """Every part of N+ active outside the wells within LATCH_UP_REACH of a substrate tie."""
    def get(name, purpose="drawing"):
        key = f"{name}.{purpose}"
        return shapes(cell, layers[key]) if key in layers else []

    wells = get("NWell") + get("PWell", "block")
    n_plus = minus(minus(merged(get("Activ")), get("pSD") + get("nSD", "block")), wells)
    ties = minus(gdstk.boolean(get("Activ"), get("pSD"), "and", precision=PRECISION), wells)
    # The round join stays inside the true circle, so the reach is never overstated.
    reach = gdstk.offset(ties, LATCH_UP_REACH, join="round", tolerance=0.001, precision=PRECISION) if ties else []
    far = [piece for piece in minus(n_plus, reach) if piece.area() > 1e-6]
    return [f"LU.b: N+ active at {where(piece)} lies over {LATCH_UP_REACH:g} um from every substrate tie" for piece in far]


# WIDE-LINE SPACING

def edges(polygons):
    """Boundary edges as {(axis, facing): {line: [(low, high)]}}, cut lines of holes removed.

    axis 'x' holds vertical edges (lines at constant x) and facing is +1 or -1 along that axis.
    """
    found = defaultdict(lambda: defaultdict(list))
    bent = []
    for polygon in polygons:
        points = polygon.points
        signed = 0.5 * sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1] for i in range(len(points)))
        if abs(signed) < EPSILON:
            continue
        turn = 1 if signed > 0 else -1
        for i in range(len(points)):
            (x0, y0), (x1, y1) = points[i - 1], points[i]
            if abs(x1 - x0) < EPSILON and abs(y1 - y0) < EPSILON:
                continue
            if abs(x1 - x0) < EPSILON:  # outward normal is the right of the walk on a counter-clockwise ring
                facing = (1 if y1 > y0 else -1) * turn
                found["x", facing][round(x0, 4)].append((min(y0, y1), max(y0, y1)))
            elif abs(y1 - y0) < EPSILON:
                facing = (-1 if x1 > x0 else 1) * turn
                found["y", facing][round(y0, 4)].append((min(x0, x1), max(x0, x1)))
            else:
                bent.append((x0, y0))
    # A hole comes back joined to its outline by a cut walked both ways; those halves cancel.
    for axis in "xy":
        for line in set(found[axis, 1]) & set(found[axis, -1]):
            up, down = found[axis, 1][line], found[axis, -1][line]
            found[axis, 1][line], found[axis, -1][line] = subtract(up, down), subtract(down, up)
    return found, bent


def union(intervals):
    joined = []
    for low, high in sorted(intervals):
        if joined and low <= joined[-1][1] + EPSILON:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def subtract(intervals, taken):
    left = []
    taken = union(taken)
    for low, high in union(intervals):
        for cut_low, cut_high in taken:
            if cut_high <= low + EPSILON or cut_low >= high - EPSILON:
                continue
            if cut_low > low + EPSILON:
                left.append((low, cut_low))
            low = max(low, cut_high)
            if low >= high - EPSILON:
                break
        if high - low > EPSILON:
            left.append((low, high))
    return left


def overlap(first, second):
    found = []
    for low, high in union(first):
        for other_low, other_high in union(second):
            low_end, high_end = max(low, other_low), min(high, other_high)
            if high_end - low_end > EPSILON:
                found.append((low_end, high_end))
    return found


def boxes(polygons):
    return [tuple(map(tuple, polygon.bounding_box())) for polygon in polygons]


def wide_spacing(cell, layers, rule, metal, wider, run, space):
    polygons = merged(shapes(cell, layers[f"{metal}.drawing"]))
    if not polygons:
        return []
    outline, bent = edges(polygons)
    if bent:
        x, y = bent[0]
        return [f"{rule}: {metal} has {len(bent)} off-axis edges, which this check does not measure (first at ({x:.3f}, {y:.3f}))"]
    half = wider / 2
    core = gdstk.offset(polygons, -half, join="miter", tolerance=2, precision=PRECISION, use_union=True)
    wide = gdstk.offset(core, half, join="miter", tolerance=2, precision=PRECISION, use_union=True) if core else []
    wide_outline, _ = edges(wide)
    pieces = [(box, polygon) for box, polygon in zip(boxes(polygons), polygons)]
    found = []
    for (axis, facing), lines in wide_outline.items():
        opposite = outline[axis, -facing]
        positions = sorted(opposite)
        for line, spans in lines.items():
            # only the stretches of the wide part that are the metal's own edge face a gap
            real = overlap(spans, outline[axis, facing].get(line, []))
            if not real:
                continue
            if facing > 0:
                near = positions[bisect.bisect_right(positions, line + EPSILON):bisect.bisect_left(positions, line + space - EPSILON)]
            else:
                near = positions[bisect.bisect_right(positions, line - space + EPSILON):bisect.bisect_left(positions, line - EPSILON)]
            for other in near:
                for low, high in overlap(real, opposite[other]):
                    for clear_low, clear_high in shielded(pieces, axis, min(line, other), max(line, other), low, high):
                        length = clear_high - clear_low
                        if length > run + EPSILON:
                            gap = abs(other - line)
                            if axis == "x":
                                place = f"({min(line, other):.3f}, {clear_low:.3f}) to ({max(line, other):.3f}, {clear_high:.3f})"
                            else:
                                place = f"({clear_low:.3f}, {min(line, other):.3f}) to ({clear_high:.3f}, {max(line, other):.3f})"
                            found.append(f"{rule}: {metal} space {gap:.3f} um over a {length:.3f} um run at {place}, "
                                         f"{space:g} um needed beside a line wider than {wider:g} um")
    return sorted(set(found))


def shielded(pieces, axis, first, second, low, high):
    """The stretches of [low, high] where the gap between lines first and second holds no metal."""
    inset = 10 * PRECISION
    if axis == "x":
        gap = gdstk.rectangle((first + inset, low), (second - inset, high))
    else:
        gap = gdstk.rectangle((low, first + inset), (high, second - inset))
    (gx0, gy0), (gx1, gy1) = gap.bounding_box()
    nearby = [polygon for ((x0, y0), (x1, y1)), polygon in pieces if x1 > gx0 and x0 < gx1 and y1 > gy0 and y0 < gy1]
    if not nearby:
        return [(low, high)]
    inside = gdstk.boolean(gap, nearby, "and", precision=PRECISION)
    taken = [(y0, y1) if axis == "x" else (x0, x1) for (x0, y0), (x1, y1) in boxes(inside)]
    return subtract([(low, high)], taken) if taken else [(low, high)]


def check(path, name=None, layers=None):
    layers = layers or kit_layers()
    cell = read_cell(path, name)
    cell = cell.copy(cell.name, deep_copy=True).flatten()
    found = latch_up(cell, layers)
    for rule in WIDE_LINES:
        found += wide_spacing(cell, layers, *rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules of IHP SG13G2, measured on GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="the cell to check (default: the top cell named as the file, or the only one)")
    args = parser.parse_args(argv)
    status = 0
    try:
        layers = kit_layers()
    except Unreadable as error:
        print(f"ERROR {error}")
        return 2
    for path in args.gds:
        try:
            found = check(path, args.cell, layers)
        except Unreadable as error:
            print(f"ERROR {error}")
            status = 2
            continue
        for line in found[:50]:
            print(f"{path}: {line}")
        if len(found) > 50:
            print(f"{path}: and {len(found) - 50} more")
        print(f"{path}: {len(found)} violations" if found else f"{path}: clean")
        status = status or (1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
