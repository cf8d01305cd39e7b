# ---------------------------------------------------------------------------
# rules.py    LU.b and wide-metal spacing of a drawn leaf
# ---------------------------------------------------------------------------
"""Usage: rules.py LAYOUT.gds [LAYOUT.gds ...]

Measures on the flattened top cell of each layout:
  LU.b   every part of an N+ area outside an N-well lies within 20 um of a
         contacted substrate tie
  wide   spacing beside wide metal lines over a parallel run (table below)
Prints the violations and 'name = number' counts, and exits 1 on any
violation or on a layout that cannot be read.
"""

import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Layer, width that a line must exceed, least space, run that must be exceeded (um)
WIDE_RULES = [("Metal1", 0.3, 0.22, 1.0)]
WIDE_RULES += [(name, 0.39, 0.24, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 0.6, 10.0)
               for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 5.0, 50.0)]

LATCH_UP_UM = 20.0
CIRCLE_SIDES = 64


class RuleError(Exception):
    """A layout that cannot be measured."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def circle(radius):
    """A polygon inscribed in the circle, so that it never reaches further."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latch_up(layout, top):
    """N+ areas outside a well that lie further than 20 um from a tie."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    cont = region(layout, top, "Cont")

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = round(LATCH_UP_UM / layout.dbu)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(db.Region(polygon).minkowski_sum(circle(reach)))
    return list((nplus - covered.merged()).each())


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def overlap_along(segment, other):
    """Length over which other runs beside segment, projected on its line."""
    dx, dy = segment.dx(), segment.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def along(point):
        return point.x * ux + point.y * uy

    low = max(min(along(segment.p1), along(segment.p2)), min(along(other.p1), along(other.p2)))
    high = min(max(along(segment.p1), along(segment.p2)), max(along(other.p1), along(other.p2)))
    return max(0.0, high - low)


def wide_spacing(layout, top, name, width, space, run):
    """Edge pairs closer than space where one side is a line wider than width
    and the two run beside each other for more than run."""
    metal = region(layout, top, name)
    if metal.is_empty():
        return []
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    run_dbu = run / layout.dbu
    pairs = metal.space_check(round(space / layout.dbu), False, db.Region.Euclidian,
                              None, math.floor(run_dbu))
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([near]) & wide_edges
            if any(overlap_along(segment, far) > run_dbu for segment in on_wide.each()):
                found.append(pair)
                break
    return found


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def check(path):
    """Returns (cell, LU.b violations, {rule: violations})."""
    layout, top = read_layout(path)
    if all(region(layout, top, name).is_empty() for name in LAYERS if name != "NWell"):
        raise RuleError(f"{path} holds no active area and no metal")
    latch = latch_up(layout, top)
    spacing = {}
    for name, width, space, run in WIDE_RULES:
        key = f"{name} {space} um beside lines over {width} um, run over {run} um"
        spacing[key] = wide_spacing(layout, top, name, width, space, run)
    return top.name, layout.dbu, latch, spacing


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            cell, dbu, latch, spacing = check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 1
            continue
        for polygon in latch:
            box = polygon.bbox().to_dtype(dbu)
            print(f"{cell}: LU.b: N+ beyond {LATCH_UP_UM:g} um of a tie at {box}")
        count = 0
        for key, pairs in spacing.items():
            for pair in pairs:
                box = pair.bbox().to_dtype(dbu)
                print(f"{cell}: {key}: {pair.distance() * dbu:.3f} um at {box}")
            count += len(pairs)
        print(f"{cell}.lu_b_violations = {len(latch)}")
        print(f"{cell}.wide_metal_violations = {count}")
        if latch or count:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
