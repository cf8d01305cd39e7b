# ---------------------------------------------------------------------------
# test_crossings.py    Crossings table from signoff's values
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from davit import crossings
from davit.crossings import CrossingError
from davit.limits import Row

CASES = Path(__file__).parent / "cases"

ROWS = [Row("phase_margin", "loop.pm_deg", min=55, unit="deg"),
        Row("settling", "settling.settling_ns", max=300, unit="ns"),
        Row("quiescent_current", "quiescent.iq_ma", max=0.9, unit="mA")]


@pytest.fixture
def table():
    values = crossings.read_values(CASES / "crossings_values.csv")
    return crossings.judge(ROWS, ["cold", "hot"], values)


# ---------------------------------------------------------------------------
# Worst figure of each crossing
# ---------------------------------------------------------------------------

def test_lower_bound_takes_the_least_wherever_it_lies(table):
    assert table["phase_margin"]["cold"] == (54.0, "level=0.5", "missed")
    assert table["phase_margin"]["hot"] == (58.0, "level=0", "met")


def test_upper_bound_takes_the_greatest_wherever_it_lies(table):
    assert table["settling"]["cold"] == (310.0, "level=1", "missed")
    assert table["settling"]["hot"] == (250.0, "level=0", "met")


def test_a_crossing_without_a_figure_is_not_met(table):
    assert table["quiescent_current"]["cold"] == (0.62, "", "met")
    worst, _, status = table["quiescent_current"]["hot"]
    assert math.isnan(worst) and status == "no figure"


def test_report_lists_every_miss(table):
    entries = [{"name": "cold", "process": "ss", "vdd": 3.6, "temp": -40, "res": "wcs"},
               {"name": "hot", "process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs"}]
    text = crossings.report(entries, ROWS, table, "signoff sim", 1)
    assert "**54** missed" in text and "**310** missed" in text
    assert "- phase_margin at cold (level=0.5): 54 deg against >= 55" in text
    assert "- quiescent_current at hot: no figure against <= 0.9" in text
    assert "exited with status 1" in text
    assert "- settling at hot" not in text


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("crossings_garbled.csv", "not a number"),
                                           ("crossings_short.csv", "is not a row"),
                                           ("crossings_absent.csv", "does not exist")])
def test_bad_values_fail(name, message):
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(CASES / name)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_crossings_cross_the_locked_corners():
    entries = {entry["name"]: entry for entry in crossings.crossings()}
    assert len(entries) == 5
    assert (entries["ss_rcbcs_3v0_85"]["process"], entries["ss_rcbcs_3v0_85"]["res"]) == ("ss", "bcs")
    assert (entries["ff_rcwcs_3v6_m40"]["process"], entries["ff_rcwcs_3v6_m40"]["res"]) == ("ff", "wcs")


def test_judged_rows_leave_out_mismatch_rows():
    names = {row.name for row in crossings.judged_rows()}
    assert {"phase_margin", "gain_margin", "summing_headroom", "startup_rails"} <= names
    assert "tracking_error_mismatch" not in names and "offset_after_trim" not in names
