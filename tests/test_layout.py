# ---------------------------------------------------------------------------
# test_layout.py    The drawn leaves as written to GDS
# ---------------------------------------------------------------------------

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
