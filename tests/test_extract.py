# ---------------------------------------------------------------------------
# test_extract.py    Joining extracted fingers into schematic devices
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from davit import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCHEMATIC = os.path.join(CASES, "extract_schematic.spice")
MAGIC = os.path.join(CASES, "extract_magic.spice")


def joined(magic_text=None, tmp_path=None):
    path = MAGIC
    if magic_text is not None:
        path = tmp_path / "magic.spice"
        path.write_text(magic_text)
    return extract.join(extract.read_subckt(str(path)), extract.read_subckt(SCHEMATIC))


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_join_with_swapped_junctions():
    cell, ports, lines, capacitances, dropped = joined()
    mos = next(line for line in lines if line.startswith("XMA "))
    assert mos.split()[1:6] == ["D", "G", "S", "VSS", "sg13_hv_nmos"]
    values = params(mos)
    assert float(values["w"].rstrip("u")) == pytest.approx(10)
    assert values["ng"] == "2"
    # The second finger's drain is on S, so its as (0.4p) is a drain area.
    assert float(values["ad"]) == pytest.approx(1.7e-12 + 0.4e-12)
    assert float(values["as"]) == pytest.approx(0.95e-12 + 0.6e-12)
    assert float(values["pd"]) == pytest.approx(10.68e-6 + 3.0e-6)
    assert float(values["ps"]) == pytest.approx(5.38e-6 + 4.0e-6)


def test_resistor_named_and_dummies_left_out():
    cell, ports, lines, capacitances, dropped = joined()
    assert any(line.startswith("XR1 S VSS VSS rppd") for line in lines)
    assert dropped == 2
    assert capacitances[:2] == ["Cw0 D G 6.0977e-16", "Cw1 D VSS 2.57923e-15"]


def test_missing_finger_width_fails(tmp_path):
    text = open(MAGIC).read().replace("X1 S G D VSS sg13_hv_nmos", "* X1")
    with pytest.raises(extract.ExtractError, match="fingers add to 5 um"):
        joined(text, tmp_path)


def test_device_on_a_wrong_net_fails(tmp_path):
    text = open(MAGIC).read().replace("X1 S G D VSS", "X1 S G VSS VSS")
    with pytest.raises(extract.ExtractError, match="X1 .* matches no schematic device"):
        joined(text, tmp_path)


def test_missing_device_fails(tmp_path):
    text = open(MAGIC).read().replace("X3 VSS S VSS rppd", "* X3")
    with pytest.raises(extract.ExtractError, match="not found in the layout: XR1"):
        joined(text, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    text = open(MAGIC).read().replace("Cw0 D G 6.0977e-16", "Q0 D G S npn")
    with pytest.raises(extract.ExtractError, match="unexpected line"):
        joined(text, tmp_path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "davit.extract", str(tmp_path / "none.spice"),
                             SCHEMATIC, str(tmp_path / "out.spice")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_joined_leaf(tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "davit.extract", MAGIC, SCHEMATIC, str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".subckt leaf D G S VSS" in text and ".ends leaf" in text
    assert "2 dummies left out" in text


def test_capacitor_units_in_parallel(tmp_path):
    schematic = tmp_path / "s.spice"
    schematic.write_text(".subckt leaf A B\nXC1 A B cap_cmim w=20u l=20u m=1\n.ends\n")
    magic = tmp_path / "m.spice"
    units = "".join(f"X{k} A B cap_cmim w=10u l=10u\n" for k in range(4))
    magic.write_text(".subckt leaf A B\n" + units + ".ends leaf\n")
    cell, ports, lines, capacitances, dropped = extract.join(
        extract.read_subckt(str(magic)), extract.read_subckt(str(schematic)))
    assert lines[0].splitlines() == [f"XC1_{k} A B cap_cmim w=10u l=10u" for k in range(1, 5)]
    magic.write_text(".subckt leaf A B\n" + units.replace("X3 A B", "X3 B A") + ".ends leaf\n")
    with pytest.raises(extract.ExtractError, match="plates .* swapped"):
        extract.join(extract.read_subckt(str(magic)), extract.read_subckt(str(schematic)))
    magic.write_text(".subckt leaf A B\n" + units.replace("X3 A B cap_cmim w=10u l=10u\n", "")
                     + ".ends leaf\n")
    with pytest.raises(extract.ExtractError, match="3 units add to 300"):
        extract.join(extract.read_subckt(str(magic)), extract.read_subckt(str(schematic)))


# ---------------------------------------------------------------------------
# Resistor bodies and wells
# ---------------------------------------------------------------------------

def test_body_capacitance_from_the_deck_figures():
    # 12 um by 18 um: 216 um2 at 87.433 aF/um2 and 60 um of edge at 44.537 aF/um
    assert extract.body_capacitance({"w": "12u", "l": "18u"}) == pytest.approx(21.5577e-15, rel=1e-4)
    assert extract.body_capacitance({"w": "1u", "l": "35u"}) == pytest.approx(6.2668e-15, rel=1e-4)


def test_bodies_move_from_floating_nets_to_the_terminals():
    magic, schematic = extract.read_subckt(MAGIC), extract.read_subckt(SCHEMATIC)
    cell, ports, lines, capacitances, dropped = extract.join(magic, schematic)
    bodies, kept, on_floating, computed = extract.resistor_bodies(magic[2], capacitances, schematic[2])
    # 6 fF came off the two floating nets, against 5.635 fF from the figures,
    # so XR1's 2.818 fF body counts 3 fF, half of it at S; the VSS end and the
    # dummy add nothing.
    assert on_floating == pytest.approx(6.0e-15)
    assert computed == pytest.approx(2 * 2.81755e-15, rel=1e-4)
    assert len(bodies) == 1
    name, plus, minus, farads = bodies[0].split()
    assert (name, plus, minus) == ("Cbody_R1_S", "S", "VSS")
    assert float(farads) == pytest.approx(1.5e-15, rel=1e-3)
    assert "Cw2 VSS net_1_0_2_0 2.9e-15" not in kept and "Cw4 net_4_0_2_0 VSS 3.1e-15" not in kept
    assert "Cw3 net_1_0_2_0 S 2e-16" in kept and "Rfloat0 net_1_0_2_0 0 1e15" in kept


@pytest.mark.parametrize("floating", ["2.9e-15", "9e-15"])
def test_bodies_that_disagree_with_the_figures_fail(tmp_path, floating):
    # 2.9e-15 on its own is half of the bodies (the dummy's net dropped), 9e-15 twice
    text = open(MAGIC).read().replace("Cw4 net_4_0_2_0 VSS 3.1e-15\n", "")
    text = text.replace("Cw2 VSS net_1_0_2_0 2.9e-15", f"Cw2 VSS net_1_0_2_0 {floating}")
    path = tmp_path / "magic.spice"
    path.write_text(text)
    magic, schematic = extract.read_subckt(str(path)), extract.read_subckt(SCHEMATIC)
    cell, ports, lines, capacitances, dropped = extract.join(magic, schematic)
    with pytest.raises(extract.ExtractError, match="from the deck's poly figures"):
        extract.resistor_bodies(magic[2], capacitances, schematic[2])


def test_well_junction_at_zero_bias_and_at_one_volt():
    # At zero bias each term is the kit's own figure: 70.13 aF/um2, 471.3 aF/um
    # of edge and 389.8 aF/um over 14.4 um of corners.
    zero = (70.13e-18 * 100 + 471.3008e-18 * 40 + 389.8354e-18 * 14.4)
    area, edge, corners = (extract.junction(figures, bias=0) for figures in
                           (extract.WELL_AREA, extract.WELL_EDGE, extract.WELL_CORNERS))
    assert area * 100 + edge * 40 + corners == pytest.approx(zero)
    # At 1 V the area term falls to 0.586 and the edge term to 0.765 of it.
    assert extract.junction(extract.WELL_AREA) / area == pytest.approx(0.5855, abs=1e-3)
    assert extract.junction(extract.WELL_EDGE) / edge == pytest.approx(0.7648, abs=1e-3)
    assert extract.well_capacitance(10, 10) == pytest.approx(22.57e-15, rel=2e-3)


def test_wells_file_gives_a_capacitor_per_well(tmp_path):
    wells = tmp_path / "leaf.wells"
    wells.write_text("* wells\nS -0.5 1.0 9.5 11.0\n")
    lines = extract.well_lines(extract.read_wells(str(wells)), ["D", "G", "S", "VSS"], "VSS")
    name, plus, minus, farads = lines[0].split()
    assert (name, plus, minus) == ("Cwell_S", "S", "VSS")
    assert float(farads) == pytest.approx(extract.well_capacitance(10, 10))


@pytest.mark.parametrize("text, message", [("S 0 0 10\n", "cannot read"), ("S 0 0 -1 10\n", "not a rectangle"),
                                           ("S 0 0 ten 10\n", "not a number"), ("* nothing\n", "holds no well")])
def test_garbled_wells_file_fails(tmp_path, text, message):
    wells = tmp_path / "leaf.wells"
    wells.write_text(text)
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_wells(str(wells))


def test_command_adds_bodies_and_wells(tmp_path):
    out = tmp_path / "out.spice"
    wells = tmp_path / "leaf.wells"
    wells.write_text("S 0 0 10 10\n")
    result = subprocess.run([sys.executable, "-m", "davit.extract", MAGIC, SCHEMATIC, str(out), str(wells)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "Cbody_R1_S S VSS" in text and "Cwell_S S VSS" in text
    result = subprocess.run([sys.executable, "-m", "davit.extract", MAGIC, SCHEMATIC, str(out),
                             str(tmp_path / "none.wells")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_gate_area_share_of_the_extracted_capacitance():
    magic = extract.read_subckt(MAGIC)
    gates, total = extract.gate_share(magic[2], magic[3])
    # Three fingers of 5 um by 1 um, the dummy too, at 87.433 aF/um2, against
    # the five capacitances of the case
    assert gates == pytest.approx(15 * 87.433e-18)
    assert total == pytest.approx(0.60977e-15 + 2.57923e-15 + 2.9e-15 + 0.2e-15 + 3.1e-15)
