# ---------------------------------------------------------------------------
# sizes.py    Device sizes written into schematics and netlists
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from davit import extract

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("davit_input", "davit_summing", "davit_output", "davit_bias", "davit_trim")
MARK = "sizes written by make size"


def number(value):
    """A size as xschem and ngspice read it, in metres or a plain count."""
    if isinstance(value, int):
        return str(value)
    for scale, unit in ((1e-6, "u"), (1e-9, "n")):
        scaled = value / scale
        if abs(scaled) >= 0.1:
            return f"{round(scaled, 4):g}{unit}"
    return f"{value:g}"


def _rewrite(text, pattern, attribute_end, device, attributes, what):
    """Rewrite key=value attributes inside the one match of pattern."""
    found = re.search(pattern, text)
    if not found:
        raise KeyError(f"no {what} {device}")
    block = found[1]
    for key, value in attributes.items():
        block, count = re.subn(rf"(?<=\s){key}=\S+{attribute_end}", f"{key}={number(value)}", block)
        if count != 1:
            raise KeyError(f"{what} {device} has no single attribute {key}")
    return text[:found.start()] + block + text[found.end():]


def set_schematic(text, device, attributes):
    """Rewrite the attributes of one xschem instance, found by its name."""
    pattern = r"(\{name=" + re.escape(device) + r"\s[^}]*\})"
    return _rewrite(text, pattern, r"(?=[\s}])", device, attributes, "schematic instance")


def set_netlist(text, device, attributes):
    """Rewrite the sizes of one instance line (X<name>) of a SPICE netlist."""
    pattern = rf"(?im)^(x{re.escape(device)}\s.*)$"
    return _rewrite(text, pattern, "", device, attributes, "netlist instance")


def write_schematics(devices, folder=ROOT / "xschem", note=""):
    """Write {cell: {device: {attribute: value}}} into the cells' schematics."""
    for cell, table in devices.items():
        path = Path(folder) / f"{cell}.sch"
        text = path.read_text()
        for device, attributes in table.items():
            text = set_schematic(text, device, attributes)
        text = re.sub(r"(?m)^T \{" + MARK + r"[^}]*\}[^\n]*\n", "", text)
        listed = ", ".join(sorted(table))
        text += f"T {{{MARK}{note}: {listed}}} -480 -480 0 0 0.3 0.3 {{}}\n"
        path.write_text(text)


def netlists(devices, source=ROOT / "build" / "netlist"):
    """{cell: netlist text} with the given sizes, from the netlisted cells."""
    texts = {}
    for cell in CELLS:
        text = (Path(source) / f"{cell}.spice").read_text()
        for device, attributes in devices.get(cell, {}).items():
            text = set_netlist(text, device, attributes)
        texts[cell] = text
    return texts


# ---------------------------------------------------------------------------
# Drawing grid
# ---------------------------------------------------------------------------

GRID_NM = 5
SIZE = re.compile(r"(?i)(?<=\s)([wl])=(\S+)")


def off_grid(text, grid_nm=GRID_NM):
    """(device, key, value) of every width and length in a netlist that is off the grid."""
    found = []
    device = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        if fields[0][0] != "+":
            device = fields[0]
        for key, text_value in SIZE.findall(line):
            try:
                nanometres = extract.number(text_value) / 1e-9
            except extract.ExtractError as error:
                raise ValueError(f"{device}: {key}={text_value} is not a size") from error
            if abs(nanometres / grid_nm - round(nanometres / grid_nm)) > 1e-6:
                found.append((device, key.lower(), text_value))
    return found
