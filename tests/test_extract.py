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
    assert capacitances == ["Cw0 D G 6.0977e-16", "Cw1 D VSS 2.57923e-15"]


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
