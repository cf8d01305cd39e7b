# ---------------------------------------------------------------------------
# test_flow.py    Size writer, design space and sizing cost
# ---------------------------------------------------------------------------

import pytest

from davit import size, sizes

SCHEMATIC = """v {xschem version=3.4.7 file_version=1.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MN1 l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -280 0 0 {name=MN10 l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
"""

NETLIST = """.subckt davit_input VDD VSS INP INN
XMN1 FT1 INN TN VSS sg13_hv_nmos w=100u l=4u ng=10 m=1
XMN10 FT2 INP TN VSS sg13_hv_nmos w=100u l=4u ng=10 m=1
.ends
"""

AT_TARGET = {"gain_db": 90, "pm_deg": 62, "gm_db": 13, "ugb_mhz": 10, "psrr_vdd_db": 42, "psrr_gnd_db": 42,
             "settling_ns": 200, "iq_ma": 0.7, "headroom_mv": 50, "tracking_mv": 1.0, "gm_spread_pct": 10,
             "iq_out_ratio": 1.5}


# ---------------------------------------------------------------------------
# Size writer
# ---------------------------------------------------------------------------

def test_schematic_instance_is_rewritten_alone():
    text = sizes.set_schematic(SCHEMATIC, "MN1", {"w": 200e-6, "l": 2e-6, "ng": 20})
    assert "{name=MN1 l=2u w=200u ng=20 m=1" in text
    assert "{name=MN10 l=4u w=100u ng=10 m=1" in text


def test_netlist_instance_is_rewritten_alone():
    text = sizes.set_netlist(NETLIST, "MN1", {"w": 200e-6, "ng": 20})
    assert "XMN1 FT1 INN TN VSS sg13_hv_nmos w=200u l=4u ng=20 m=1" in text
    assert "XMN10 FT2 INP TN VSS sg13_hv_nmos w=100u l=4u ng=10 m=1" in text


@pytest.mark.parametrize("writer, text", [(sizes.set_schematic, SCHEMATIC), (sizes.set_netlist, NETLIST)])
def test_missing_instance_or_attribute_fails(writer, text):
    with pytest.raises(KeyError):
        writer(text, "MN2", {"w": 1e-6})
    with pytest.raises(KeyError):
        writer(text, "MN1", {"b": 1})


def test_numbers_keep_their_unit():
    assert sizes.number(0.7e-6) == "0.7u"
    assert sizes.number(31.5e-6) == "31.5u"
    assert sizes.number(0.45e-6) == "0.45u"
    assert sizes.number(12) == "12"


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------

def test_grid_floors_hold_the_matching_areas():
    lowest = {variable.name: variable.values[0] for variable in size.SPACE.variables}
    table = size.devices(lowest)
    n_pair, p_pair = table["davit_input"]["MN1"], table["davit_input"]["MP1"]
    assert n_pair["w"] * n_pair["l"] * 1e12 == pytest.approx(400)
    assert p_pair["w"] * p_pair["l"] * 1e12 == pytest.approx(240)
    assert table["davit_summing"]["R1"]["w"] == pytest.approx(12e-6)
    assert table["davit_summing"]["RS1"]["w"] == pytest.approx(12e-6)


def test_bias_copies_follow_the_sizes():
    point = dict(size.START, upper_ratio=14, upper_degeneration_um=20.5, degeneration_um=30, p_cascode_fingers=10,
                 output_p_fingers=16, output_n_fingers=8, float_p_fingers=6)
    table = size.devices(point)
    bias, output = table["davit_bias"], table["davit_output"]

    # Same drop: 14 times the current through 14 times the resistance at a sixth
    # of the width, snapped to the 5 nm grid (47.8333 um drawn as 47.835 um)
    half_grid = 2.5e-9
    assert bias["RSB"]["l"] == pytest.approx(20.5e-6 * 14 * 2 / 12, abs=half_grid)
    assert bias["RSB"]["l"] == pytest.approx(47.835e-6, abs=1e-12)
    assert bias["RCB"]["l"] == pytest.approx(bias["RSB"]["l"])
    assert bias["RNB"]["l"] == pytest.approx(30e-6 * 14 * 2 / 12, abs=half_grid)
    assert bias["MPC"]["w"] == pytest.approx(100e-6 / 120, abs=half_grid)
    assert bias["MPC"]["w"] == pytest.approx(0.835e-6, abs=1e-12)
    assert table["davit_summing"]["MS1"]["ng"] == 28
    assert output["MPR1"]["w"] == pytest.approx(160e-6 / 16)
    assert output["MNR1"]["w"] == pytest.approx(80e-6 / 16)
    assert output["MPR2"]["w"] == pytest.approx(30e-6 / 4)


def test_relaxed_sizes_reach_the_devices():
    table = size.devices(dict(size.START, miller_um=51.37, zero_um=12.5))
    assert table["davit_output"]["C1"]["w"] == pytest.approx(51.37e-6)
    assert table["davit_output"]["RZ2"]["l"] == pytest.approx(12.5e-6)
    assert sizes.number(table["davit_output"]["C1"]["w"]) == "51.37u"


def test_start_point_is_on_the_grid():
    assert size.SPACE.snap(size.START) == size.START


def test_upper_source_rule():
    assert size.dr9_short({"tail_ratio": 10, "upper_ratio": 12}) == pytest.approx(3.0)
    assert size.dr9_short({"tail_ratio": 6, "upper_ratio": 12}) == 0


# ---------------------------------------------------------------------------
# Sizing cost
# ---------------------------------------------------------------------------

def test_cost_at_the_targets():
    assert size.corner_cost(AT_TARGET) == pytest.approx(2.0 + 1.0 - 0.2)


@pytest.mark.parametrize("figure, value, extra", [
    ("pm_deg",       58,    4.0),
    ("pm_deg",       54,    8.0 + size.MISSED),
    ("gm_db",        11,    2.0),
    ("gm_db",        9,     4.0 + size.MISSED),
    ("headroom_mv",  -5,    1.1 + size.MISSED),
    ("gain_db",      84,    3.0),
    ("psrr_gnd_db",  40,    1.0),
    ("psrr_vdd_db",  35,    3.5 + size.MISSED),
    ("iq_ma",        0.85,  1.0),
    ("headroom_mv",  0,     1.0),
    ("tracking_mv",  2.5,   1.5 + 2.0 + size.MISSED),
    ("settling_ns",  320,   1.2 + 5.0 + size.MISSED),
    ("gm_spread_pct", 15,   1.0),
    ("gm_spread_pct", 25,   3.0 + size.MISSED),
    ("iq_out_ratio", 2.3,   1.0),
])
def test_cost_grows_as_a_figure_falls_short(figure, value, extra):
    figures = dict(AT_TARGET, **{figure: value})
    assert size.corner_cost(figures) - size.corner_cost(AT_TARGET) == pytest.approx(extra)


def test_cost_rewards_bandwidth():
    assert size.corner_cost(dict(AT_TARGET, ugb_mhz=20)) < size.corner_cost(AT_TARGET)
