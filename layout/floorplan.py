# ---------------------------------------------------------------------------
# floorplan.py    Core floorplan and the wire loads it implies
# ---------------------------------------------------------------------------
"""Places the five leaves of davit_rail, the three drawn ones at the size of
their GDS and davit_bias and davit_trim at an estimated size, and gives each
net between them the half-perimeter of its pins' bounding box as its route
length, and that length's capacitance on a Metal3 track.

A drawn leaf's pins are its port labels. An estimated leaf's pin lies on
its edge, at the point nearest the middle of the net's other pins. The
core's own pins lie on its outline beside the leaf that uses them.

    floorplan.py              prints the table of net, length and load
    floorplan.py OUT.gds      also writes the floorplan as a GDS (outlines and pins)
"""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
TOP = ROOT / "spice" / "davit_rail.spice"

# Metal3 track of 0.5 um, from the kit's Magic extraction deck: area
# 11.994 aF/um2, perimeter 31.352 aF/um to substrate on each side, and
# sidewall 37.679 aF/um to a neighbour on each side at the least spacing.
TRACK_WIDTH = 0.5
FARADS_PER_UM = (11.994 * TRACK_WIDTH + 2 * 31.352 + 2 * 37.679) * 1e-18

# Lower-left corners in um; (width, height) for the leaves that are not drawn
PLACEMENT = {
    "davit_input":   (0.0,   45.0),
    "davit_summing": (100.0, 0.0),
    "davit_output":  (311.0, 40.0),
    "davit_bias":    (100.0, -105.0),
    "davit_trim":    (0.0,   -105.0),
}
ESTIMATED = {
    # 16 small MOS, three rppd of 40 um, two rhigh of 170 um folded in four,
    # five 30 um cap_cmim in a row
    "davit_bias": (180.0, 95.0),
    # 64 DAC units of 1 um by 20 um in four rows, 12 switches, 6 drivers
    "davit_trim": (90.0, 95.0),
}
MARGIN = 5.0
SUPPLIES = {"VDD", "VSS"}
TRIM_PINS = {f"T{bit}" for bit in range(6)}

# Outlines as 1 um frames of Metal2, pins as 2 um squares of Metal1's pin layer
OUTLINE = (10, 0)
PIN = (8, 2)


class FloorplanError(Exception):
    pass


# ---------------------------------------------------------------------------
# Leaves and nets
# ---------------------------------------------------------------------------

def drawn_leaf(cell):
    """(bounding box, {port: (x, y)}) of a drawn leaf, in its own coordinates."""
    path = LAYOUT / f"{cell}.gds"
    if not path.exists():
        raise FloorplanError(f"{path} is missing (make layout)")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    pins = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins[shape.text_string.upper()] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return top.dbbox(), pins


def connections(text):
    """{instance cell: [top-level nets in port order]} from the top level's instance lines.

    A zero-volt source (a loop probe) is a wire, so the net on its first node
    is counted as the net on its second.
    """
    found, joined = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("v") and words[3] == "0":
            joined[words[1].upper()] = words[2].upper()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in PLACEMENT:
            found[words[-1]] = [joined.get(net.upper(), net.upper()) for net in words[1:-1]]
    missing = set(PLACEMENT) - set(found)
    if missing:
        raise FloorplanError(f"no instance of {' '.join(sorted(missing))} in the top level")
    return found


def ports(cell):
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise FloorplanError(f"no .subckt {cell} in its netlist")
    return [port.upper() for port in match[1].split()]


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def plan():
    """(outlines {cell: DBox}, pins {net: [(x, y, owner)]}) of the core, in um."""
    outlines, fixed, loose = {}, {}, {}
    nets_of = connections(TOP.read_text())
    for cell, (x, y) in PLACEMENT.items():
        cell_ports = ports(cell)
        if len(cell_ports) != len(nets_of[cell]):
            raise FloorplanError(f"{cell}: {len(nets_of[cell])} nets for {len(cell_ports)} ports")
        net_of = dict(zip(cell_ports, nets_of[cell]))
        if cell in ESTIMATED:
            width, height = ESTIMATED[cell]
            outlines[cell] = db.DBox(x, y, x + width, y + height)
            for net in net_of.values():
                loose.setdefault(net, []).append(cell)
            continue
        box, labels = drawn_leaf(cell)
        shift = db.DVector(x - box.left, y - box.bottom)
        outlines[cell] = box.moved(shift)
        for port, net in net_of.items():
            if port not in labels:
                raise FloorplanError(f"{cell} has no pin {port} in its layout")
            px, py = labels[port]
            fixed.setdefault(net, []).append((px + shift.x, py + shift.y, cell))

    core = db.DBox()
    for box in outlines.values():
        core += box
    core = core.enlarged(MARGIN, MARGIN)

    pins = {net: list(points) for net, points in fixed.items()}
    for net, cells in loose.items():
        for cell in cells:
            others = [(x, y) for x, y, _ in fixed.get(net, [])]
            pins.setdefault(net, []).append((*edge_point(outlines[cell], others, core), cell))

    # The core's pins on its outline, beside the leaf that uses them
    for net in ("INP", "INN", "OUT", "IBIAS"):
        x, y, _ = pins[net][0]
        points = {"INP": (core.left, y), "INN": (core.left, y), "OUT": (core.right, y), "IBIAS": (x, core.bottom)}
        pins[net].append((*points[net], "core"))
    return outlines, core, pins


def edge_point(box, others, core):
    """The point of a box's edge nearest the middle of the other pins."""
    if others:
        x = sum(point[0] for point in others) / len(others)
        y = sum(point[1] for point in others) / len(others)
    else:
        x, y = box.center().x, core.bottom
    cx, cy = min(max(x, box.left), box.right), min(max(y, box.bottom), box.top)
    if box.left < cx < box.right and box.bottom < cy < box.top:
        distances = {(box.left, cy): cx - box.left, (box.right, cy): box.right - cx,
                     (cx, box.bottom): cy - box.bottom, (cx, box.top): box.top - cy}
        cx, cy = min(distances, key=distances.get)
    return cx, cy


def wire_loads(pins):
    """{net: (route length in um, load in F)} of every net between leaves."""
    loads = {}
    for net, points in sorted(pins.items()):
        if net in SUPPLIES or net in TRIM_PINS or len(points) < 2:
            continue
        xs = [point[0] for point in points]
        ys = [point[1] for point in points]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys))
        loads[net] = (length, length * FARADS_PER_UM)
    return loads


def write_gds(path, outlines, core, pins):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("davit_core_floorplan")
    outline, pin = layout.layer(*OUTLINE), layout.layer(*PIN)
    def frame(box):
        inner = db.Region(db.Box(box.enlarged(-1, -1).to_itype(layout.dbu)))
        top.shapes(outline).insert(db.Region(db.Box(box.to_itype(layout.dbu))) - inner)

    for cell, box in outlines.items():
        if cell in ESTIMATED:
            frame(box)
            continue
        source = db.Layout()
        source.read(str(LAYOUT / f"{cell}.gds"))
        leaf = layout.create_cell(cell)
        leaf.copy_tree(source.top_cell())
        shift = box.p1 - leaf.dbbox().p1
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(shift)))
    frame(core)
    for net, points in pins.items():
        for x, y, _ in points:
            top.shapes(pin).insert(db.DBox(x - 1, y - 1, x + 1, y + 1))
    layout.write(str(path))


def main(argv):
    if len(argv) > 2:
        sys.exit(__doc__)
    try:
        outlines, core, pins = plan()
        loads = wire_loads(pins)
    except (FloorplanError, OSError) as error:
        sys.exit(f"floorplan: {error}")
    print(f"core {core.width():.0f} um by {core.height():.0f} um")
    for cell, box in outlines.items():
        kind = "estimated" if cell in ESTIMATED else "drawn"
        print(f"{cell:14s} {kind:9s} at ({box.left:.1f}, {box.bottom:.1f}), "
              f"{box.width():.1f} um by {box.height():.1f} um")
    for net, (length, farads) in loads.items():
        owners = sorted({owner for _, _, owner in pins[net]})
        print(f"{net:6s} {length:6.0f} um {farads * 1e15:5.0f} fF  {' '.join(owners)}")
    if len(argv) == 2:
        write_gds(argv[1], outlines, core, pins)


if __name__ == "__main__":
    main(sys.argv)
