# ---------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal spacing on small layouts
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


# ---------------------------------------------------------------------------
# Layouts drawn in microns
# ---------------------------------------------------------------------------

def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A contacted p+ substrate tie, 1 um square, at (x, y)."""
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            ("Cont", (x + 0.4, y + 0.4, x + 0.6, y + 0.6))]


def nplus(x, y):
    return [("Activ", (x, y, x + 1, y + 1))]


def wide_count(path):
    cell, dbu, latch, spacing = rules.check(path)
    return {key.split()[0] + " " + key.split()[1]: len(pairs) for key, pairs in spacing.items()
            if pairs}


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_nplus_near_a_tie_passes(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(15, 0))
    assert rules.check(path)[2] == []


def test_nplus_far_from_a_tie_fails(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(25, 0))
    assert len(rules.check(path)[2]) == 1


def test_distance_is_euclidean_on_the_diagonal(tmp_path):
    # 15.5 um in x and in y is 21.9 um away, which a square grow of 20 um would pass.
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(16.5, 16.5))
    assert len(rules.check(path)[2]) == 1


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(40, 0) + [("NWell", (38, -2, 44, 4))])
    assert rules.check(path)[2] == []


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = [s for s in tie(0, 0) if s[0] != "Cont"] + nplus(10, 0)
    assert len(rules.check(write(tmp_path / "a.gds", shapes))[2]) == 1


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def test_metal2_beside_a_wide_line(tmp_path):
    # 0.5 um line, neighbour 0.22 um away over 2 um: under 0.24
    failing = write(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 0.5)), ("Metal2", (0, 0.72, 2, 0.92))])
    passing = write(tmp_path / "b.gds", [("Metal2", (0, 0, 2, 0.5)), ("Metal2", (0, 0.75, 2, 0.95))])
    assert wide_count(failing) == {"Metal2 0.24": 1}
    assert wide_count(passing) == {}


def test_narrow_lines_keep_the_plain_space(tmp_path):
    # Both lines 0.3 um wide, 0.22 um apart: only the kit's plain M2.b applies.
    path = write(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 0.3)), ("Metal2", (0, 0.52, 2, 0.82))])
    assert wide_count(path) == {}


def test_short_run_is_not_checked(tmp_path):
    path = write(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 0.5)), ("Metal2", (0.5, 0.72, 1.3, 0.92))])
    assert wide_count(path) == {}


def test_neighbour_order_does_not_matter(tmp_path):
    # The wide line above its neighbour instead of below
    path = write(tmp_path / "a.gds", [("Metal2", (0, 0, 2, 0.2)), ("Metal2", (0, 0.42, 2, 0.92))])
    assert wide_count(path) == {"Metal2 0.24": 1}


def test_metal1_threshold(tmp_path):
    failing = write(tmp_path / "a.gds", [("Metal1", (0, 0, 2, 0.35)), ("Metal1", (0, 0.55, 2, 0.75))])
    passing = write(tmp_path / "b.gds", [("Metal1", (0, 0, 2, 0.35)), ("Metal1", (0, 0.57, 2, 0.77))])
    assert wide_count(failing) == {"Metal1 0.22": 1}
    assert wide_count(passing) == {}


def test_ten_micron_lines_need_0_6(tmp_path):
    failing = write(tmp_path / "a.gds", [("Metal3", (0, 0, 12, 12)), ("Metal3", (0, 12.5, 12, 13))])
    passing = write(tmp_path / "b.gds", [("Metal3", (0, 0, 12, 12)), ("Metal3", (0, 12.65, 12, 13.15))])
    assert wide_count(failing) == {"Metal3 0.6": 1}
    assert wide_count(passing) == {}


def test_top_metal2_wide_line(tmp_path):
    failing = write(tmp_path / "a.gds", [("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (0, 10, 60, 12))])
    passing = write(tmp_path / "b.gds", [("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (0, 11.5, 60, 13.5))])
    assert wide_count(failing) == {"TopMetal2 5.0": 1}
    assert wide_count(passing) == {}


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_command_reports_counts_and_status(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(25, 0))
    result = run(path)
    assert result.returncode == 1
    assert "case.lu_b_violations = 1" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 1
    assert "no layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_text("this is not a layout\n")
    result = run(str(path))
    assert result.returncode == 1
    assert "cannot be read" in result.stderr


def test_empty_layout_fails(tmp_path):
    path = write(tmp_path / "a.gds", [("NWell", (0, 0, 5, 5))])
    result = run(path)
    assert result.returncode == 1
    assert "no active area" in result.stderr
