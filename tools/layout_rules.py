#!/usr/bin/env python3
"""Latch-up tie reach (LU.b) and wide-line spacing of SG13G2, measured on a GDS."""

import math
import sys

import klayout.db as db

# layer numbers of the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)

TIE_REACH = 20.0

# layer, width that makes a line wide, space beside it, parallel run, all in um
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", (8, 0), 10.0, 0.6, 10.0),
    ("M2.e", (10, 0), 0.39, 0.24, 1.0),
    ("M2.f", (10, 0), 10.0, 0.6, 10.0),
    ("M3.e", (30, 0), 0.39, 0.24, 1.0),
    ("M3.f", (30, 0), 10.0, 0.6, 10.0),
    ("M4.e", (50, 0), 0.39, 0.24, 1.0),
    ("M4.f", (50, 0), 10.0, 0.6, 10.0),
    ("M5.e", (67, 0), 0.39, 0.24, 1.0),
    ("M5.f", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: can't read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: needs exactly one top cell, has {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=256):
    """A polygon around a circle of the radius, never inside it by more than a rounding step."""
    outer = radius_dbu / math.cos(math.pi / sides)
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / sides)), round(outer * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def latch_up(layout, top):
    """Parts of N+ active outside NWell farther than 20 um from every contacted P+ tie outside NWell."""
    active = region(layout, top, ACTIV)
    implant = region(layout, top, P_IMPLANT)
    well = region(layout, top, NWELL)
    n_plus = (active - implant) - well
    ties = ((active & implant) - well).interacting(region(layout, top, CONT))
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    reach = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)).merged()
    return n_plus - reach


def overlap(first, second):
    """Length of the projection of edge first onto edge second that lies on second."""
    direction = db.DVector(second.dx(), second.dy())
    length = direction.length()
    if length == 0:
        return 0.0
    unit = direction * (1.0 / length)
    start = db.DVector(second.p1.x, second.p1.y)

    def along(point):
        return (db.DVector(point.x, point.y) - start).sprod(unit)

    low, high = sorted((along(first.p1), along(first.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_spacing(layout, top, layer, width, space, run):
    """Edge pairs closer than space where a side on a line wider than width runs parallel for more than run."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(round(space / dbu), False, db.Region.Projection, None, None, None)
    found = []
    for pair in pairs.each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([side]) & wide_edges
            if any(overlap(part, other) * dbu > run for part in on_wide.each()):
                found.append(pair)
                break
    return found


def check(path):
    layout, top = load(path)
    counts = {}
    remaining = latch_up(layout, top)
    counts["LU.b"] = remaining.count()
    for box in list(remaining.each())[:10]:
        print(f"LU.b: N+ beyond {TIE_REACH:g} um of a tie near {box.bbox().to_dtype(layout.dbu)}", file=sys.stderr)
    for name, layer, width, space, run in WIDE_RULES:
        pairs = wide_spacing(layout, top, layer, width, space, run)
        counts[name] = len(pairs)
        for pair in pairs[:10]:
            print(f"{name}: space under {space:g} um at {pair.bbox().to_dtype(layout.dbu)}", file=sys.stderr)
    return counts


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py GDS", file=sys.stderr)
        return 2
    try:
        counts = check(argv[1])
    except LayoutError as error:
        print(error, file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
