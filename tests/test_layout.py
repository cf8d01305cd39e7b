# ---------------------------------------------------------------------------
# test_layout.py    The drawn leaves as written to GDS
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "build" / "layout"
NWELL = (31, 0)


def read(cell):
    path = LAYOUT / f"{cell}.gds"
    assert path.exists(), f"{path} is missing (make layout)"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_pair_well_in_the_wells_file_is_the_drawn_well():
    layout, top = read("davit_input")
    wells = (LAYOUT / "davit_input.wells").read_text().splitlines()
    rows = [line.split() for line in wells if line.strip() and not line.startswith("*")]
    assert [row[0] for row in rows] == ["TP"]
    x1, y1, x2, y2 = (float(value) for value in rows[0][1:])
    regions = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    drawn = [polygon.to_dtype(layout.dbu) for polygon in regions.each()]
    matching = [polygon for polygon in drawn if polygon.bbox() == db.DBox(x1, y1, x2, y2)]
    assert len(matching) == 1, [str(polygon.bbox()) for polygon in drawn]
    assert matching[0].num_points() == 4
    assert matching[0].area() == pytest.approx((x2 - x1) * (y2 - y1), rel=1e-6)


# ---------------------------------------------------------------------------
# Gate centroids of the matched pairs
# ---------------------------------------------------------------------------

NETLISTS = LAYOUT.parent / "netlist"
ACTIV, GATPOLY = (1, 0), (5, 0)
CONDUCTORS = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]
PORT_TEXTS = {(30, 25): (30, 0), (50, 25): (50, 0)}
PROBE_STEP = 0.05

# Pair, bar on the distance between the two centroids (um)
PAIRS = [
    ("davit_summing", "MS1", "MS2", 0.1),
    ("davit_summing", "MM1", "MM2", 0.1),
    ("davit_input", "MN1", "MN2", 0.5),
    ("davit_input", "MP1", "MP2", 0.5),
]


def schematic_device(cell, name):
    """Drain net, gate net, length, finger width and finger count of a netlisted MOS."""
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing (make netlist)"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == f"X{name}":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            microns = {key: float(params[key].rstrip("u")) for key in ("w", "l")}
            fingers = int(params["ng"])
            return words[1], words[2], microns["l"], microns["w"] / fingers, fingers
    raise AssertionError(f"{name} is not in {path}")


def names_of(*nets):
    return {name for net in nets for name in net.name.split(",") if name}


def gate_fingers(cell):
    """Every gate region (Activ AND GatPoly) of a leaf with the nets beside it.

    The nets come from the leaf's own connectivity, diffusion up to Metal5,
    named by its port labels. Each entry is (box, gate net id, {gate net
    names}, {left and right diffusion net names}, (left net id, right net id)).
    """
    layout, top = read(cell)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
    poly = l2n.make_layer(layout.layer(*GATPOLY), "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    conductors = [l2n.make_layer(layout.layer(*layer), f"layer{index}")
                  for index, layer in enumerate(CONDUCTORS)]
    l2n.connect(diffusion)
    l2n.connect(poly)
    for layer in conductors:
        l2n.connect(layer)
    for lower in (diffusion, poly):
        l2n.connect(lower, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    for index, (text, metal) in enumerate(PORT_TEXTS.items()):
        labels = l2n.make_text_layer(layout.layer(*text), f"text{index}")
        l2n.connect(conductors[CONDUCTORS.index(metal)], labels)
    l2n.extract_netlist()

    gates = (db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
             & db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))).merged()
    fingers = []
    for polygon in gates.each():
        box = polygon.to_dtype(layout.dbu).bbox()
        assert polygon.is_box(), f"{cell}: gate region {box} is not a rectangle"
        middle = box.center().y
        sides = [l2n.probe_net(diffusion, db.DPoint(x, middle))
                 for x in (box.left - PROBE_STEP, box.right + PROBE_STEP)]
        gate = l2n.probe_net(poly, box.center())
        assert gate is not None and None not in sides, f"{cell}: gate region {box} has no diffusion beside it"
        fingers.append((box, gate.cluster_id, names_of(gate), names_of(*sides),
                        tuple(net.cluster_id for net in sides)))
    return fingers


def device_boxes(fingers, cell, name):
    """Gate boxes of one schematic device, checked against its netlisted size."""
    drain, gate, length, width, count = schematic_device(cell, name)
    found = [finger for finger in fingers
             if drain in finger[3] and finger[0].width() == pytest.approx(length, abs=1e-3)]
    assert len(found) == count, f"{cell}: {len(found)} gate regions of {name} where {count} are netlisted"
    assert len({finger[1] for finger in found}) == 1, f"{cell}: {name} has more than one gate net"
    assert found[0][2] <= {gate}, f"{cell}: {name} gate is on {found[0][2]}, not {gate}"
    assert len({frozenset(finger[4]) for finger in found}) == 1, f"{cell}: {name} fingers differ in nets"
    for box, *_ in found:
        assert box.height() == pytest.approx(width, abs=1e-3), f"{cell}: {name} finger {box}"
    return [finger[0] for finger in found]


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


def offset(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return math.hypot(x1 - x2, y1 - y2)


@pytest.fixture(scope="module")
def leaf_fingers():
    return {cell: gate_fingers(cell) for cell in sorted({pair[0] for pair in PAIRS})}


@pytest.mark.parametrize("cell, first, second, bar", PAIRS)
def test_matched_pair_gate_centroids_coincide(leaf_fingers, cell, first, second, bar):
    boxes = [device_boxes(leaf_fingers[cell], cell, name) for name in (first, second)]
    distance = offset(*boxes)
    print(f"{cell} {first}/{second} centroid offset {distance:.4f} um")
    assert distance <= bar


def test_a_shifted_pair_fails_the_bar(leaf_fingers):
    first, second = (device_boxes(leaf_fingers["davit_summing"], "davit_summing", name) for name in ("MM1", "MM2"))
    assert offset(first, second) <= 0.1

    # the whole of one device moved by 0.15 um
    moved = [box.moved(0.15, 0) for box in second]
    assert offset(first, moved) > 0.1

    # both rows in the lower row's order, as if the upper row were not crossed
    lower = min(box.center().y for box in first)
    rise = max(box.center().y for box in first) - lower

    def uncrossed(boxes):
        row = [box for box in boxes if box.center().y == pytest.approx(lower)]
        return row + [box.moved(0, rise) for box in row]

    assert offset(uncrossed(first), uncrossed(second)) > 0.1


# ---------------------------------------------------------------------------
# Floorplan and the top level's wire loads
# ---------------------------------------------------------------------------

def load_floorplan():
    import importlib.util
    spec = importlib.util.spec_from_file_location("floorplan", LAYOUT.parent.parent / "layout" / "floorplan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


floorplan = load_floorplan()


def test_route_is_the_half_perimeter_of_the_pins():
    pins = {"A": [(0, 0, "a"), (10, 5, "b"), (3, 20, "c")], "B": [(0, 0, "a")], "VDD": [(0, 0, "a"), (50, 0, "b")],
            "T3": [(0, 0, "a"), (0, 40, "b")], "C": [(5, 0, "a"), (0, 0, "b")]}
    loads = floorplan.wire_loads(pins)
    assert sorted(loads) == ["A", "C"]
    assert loads["A"][0] == pytest.approx(30)
    assert loads["C"][0] == pytest.approx(5)
    # 0.5 um Metal3 between two neighbours: 6.0 + 62.7 + 75.4 aF/um
    assert loads["A"][1] == pytest.approx(30 * 144.06e-18, rel=1e-3)


@pytest.mark.parametrize("others, point", [([(20, 5)], (10, 5)), ([(-5, 30)], (0, 10)),
                                           ([(2, 5)], (0, 5)), ([(8, 4), (8, 6)], (10, 5))])
def test_estimated_pin_on_the_nearest_edge(others, point):
    box = db.DBox(0, 0, 10, 10)
    assert floorplan.edge_point(box, others, db.DBox(-50, -50, 50, 50)) == pytest.approx(point)


def test_top_level_wire_loads_are_the_floorplans():
    outlines, core, pins = floorplan.plan()
    loads = floorplan.wire_loads(pins)
    lines = (LAYOUT.parent.parent / "spice" / "davit_rail.spice").read_text().splitlines()
    found = {}
    for previous, line in zip(lines, lines[1:]):
        words = line.split()
        if words and words[0].lower().startswith("xw"):
            net, farads = words[1], words[4]
            assert previous.startswith(f"* {net}, "), line
            length = float(previous.split(",")[1].split()[0])
            found[net] = (length, float(farads.removeprefix("C=").removesuffix("f")) * 1e-15)
    assert sorted(found) == sorted(loads)
    for net, (length, farads) in loads.items():
        assert found[net][0] == pytest.approx(length, abs=0.5), net
        assert found[net][1] == pytest.approx(farads, abs=0.5e-15), net


def test_floorplan_fails_without_a_drawn_leaf(tmp_path, monkeypatch):
    monkeypatch.setattr(floorplan, "LAYOUT", tmp_path)
    with pytest.raises(floorplan.FloorplanError, match="davit_input.gds is missing"):
        floorplan.plan()
