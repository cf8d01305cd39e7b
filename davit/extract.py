# ---------------------------------------------------------------------------
# extract.py    Extracted leaf with its fingers joined, named as drawn
# ---------------------------------------------------------------------------
"""Joins the fingers of Magic's extracted netlist of a drawn leaf into the
devices of its schematic, keeps the extracted capacitances, and gives each
device its schematic name. It also adds two capacitances that the kit's
extraction leaves off the circuit's nets: each resistor body's capacitance
to substrate, and the junction of a well that is not on VDD.

Magic extracts each finger as a device of its own (X0, X1, ...) and may swap
drain and source of a finger. Fingers with the same model, length, gate, bulk
and pair of drain and source nets are one schematic device: their widths,
junction areas and perimeters add, and ng counts them. Dummies (all four
terminals on one net) and resistors with both ends on one net carry no signal
and are left out, as LVS leaves them out. Anything else that matches no
schematic device, or a schematic device that is not found, is an error.

Magic extracts each rppd and rsil body as a net of its own, held by an
Rfloat, with its capacitance to substrate on it, where it loads nothing. That
capacitance is taken off the floating net and put half at each terminal, as
the kit's extraction deck itself suggests. The floating nets are not tied to
their resistors in the netlist, so the sum that comes off them is shared out
in proportion to each body's figure from the deck (poly area and perimeter).
The deck's figures must give that sum to within a tenth, or the extraction
has changed.

A PMOS well on a net other than VDD gets no capacitance to substrate either.
Its rectangle, written by the layout script, is given the capacitance of the
kit's junction model of an n-type well over the p-substrate (ddnwpsub in the
kit's diode library).

    python3 -m davit.extract EXTRACTED SCHEMATIC OUT [WELLS]
"""

import math
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
TWO_TERMINAL = ("rppd", "rsil", "rhigh", "cap_cmim")

# The kit's Magic extraction deck, poly to substrate (allpoly)
POLY_AREA_CAP = 87.433e-18       # F/um2
POLY_PERIMETER_CAP = 44.537e-18  # F/um
BODY_AGREEMENT = 0.1
RESISTORS = ("rppd", "rsil", "rhigh")
# The kit's n-well to p-substrate junction (ddnwpsub in its diode library,
# capacitance terms at xd = 0): (zero-bias figure, grading, built-in volts)
# for the area in F/um2, the edge in F/um, and the corners in F. signoff takes
# only kit devices, resistors and capacitors in an extraction, so the junction
# is a capacitor at 1 V of reverse bias, about the least that TP sees (a PMOS
# gate-source voltage above an input at 0.2 V), where it is largest.
WELL_AREA = (70.13e-18, 0.3874, 0.3357)
WELL_EDGE = (471.3008e-18, 0.2842892, 0.6372219)
WELL_CORNERS = (389.8354e-18 * 14.4, 0.3029153, 0.51)
WELL_BIAS = 1.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class ExtractError(Exception):
    """An extracted netlist that does not map onto its schematic."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ExtractError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error}") from error


def read_subckt(path):
    """Returns (name, ports, [(instance, nets, model, params)], [other lines])."""
    text = read_text(path)
    # SPICE continuation lines
    text = re.sub(r"\n\+", " ", text)

    name, ports, devices, others = None, None, [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if name is not None:
                raise ExtractError(f"{path} holds more than one subcircuit")
            name, ports = words[1], words[2:]
        elif key.startswith(".ends"):
            if name is None:
                raise ExtractError(f"{path}: .ends before .subckt")
        elif name is None:
            continue
        elif key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = OrderedDict()
            for word in words[1:]:
                if "=" in word:
                    k, v = word.split("=", 1)
                    params[k.lower()] = v
            if len(nets) < 2:
                raise ExtractError(f"{path}: cannot read '{line}'")
            devices.append((words[0], nets[:-1], nets[-1].lower(), params))
        elif key.startswith("c") or key.startswith("r"):
            others.append(line)
        elif key.startswith("."):
            continue
        else:
            raise ExtractError(f"{path}: unexpected line '{line}'")
    if name is None:
        raise ExtractError(f"{path} holds no subcircuit")
    return name, ports, devices, others


def device_key(instance, model, nets, params):
    """What makes fingers one device: the model and its terminals (a MOS's
    gate, bulk and length, with drain and source in either order)."""
    if model in MOS:
        if len(nets) != 4:
            raise ExtractError(f"{instance} has {len(nets)} terminals")
        drain, gate, source, bulk = (net.upper() for net in nets)
        return (model, gate, frozenset((drain, source)), bulk, round(number(params["l"]) * 1e9))
    if model in TWO_TERMINAL:
        return (model, frozenset(net.upper() for net in nets[:2]))
    raise ExtractError(f"device {instance} has an unknown model {model}")


# ---------------------------------------------------------------------------
# Joining
# ---------------------------------------------------------------------------

def join(extracted, schematic):
    cell, ports, fingers, capacitances = extracted
    scell, sports, sdevices, _ = schematic
    if cell.lower() != scell.lower():
        raise ExtractError(f"extracted cell {cell} is not the schematic's {scell}")
    if [p.upper() for p in ports] != [p.upper() for p in sports]:
        raise ExtractError(f"ports {' '.join(ports)} differ from the schematic's {' '.join(sports)}")

    # Schematic devices by their terminals
    wanted = {}
    for instance, nets, model, params in sdevices:
        key = device_key(instance, model, nets, params)
        if key in wanted:
            raise ExtractError(f"{instance} and {wanted[key][0]} share their terminals, "
                               "so fingers cannot be given to one of them")
        wanted[key] = (instance, nets, model, params)

    groups = OrderedDict()
    dropped = 0
    for instance, nets, model, params in fingers:
        key = device_key(instance, model, nets, params)
        # A dummy's terminals, or a resistor's ends, all on one net
        terminals = nets if model in MOS else nets[:2]
        if len({net.upper() for net in terminals}) == 1:
            dropped += 1
            continue
        if key not in wanted:
            raise ExtractError(f"extracted device {instance} ({model} on {' '.join(nets)}) "
                               "matches no schematic device")
        groups.setdefault(key, []).append((instance, nets, params))

    missing = [wanted[key][0] for key in wanted if key not in groups]
    if missing:
        raise ExtractError(f"schematic devices not found in the layout: {' '.join(missing)}")

    lines = []
    for key, members in groups.items():
        instance, snets, model, sparams = wanted[key]
        if model in MOS:
            lines.append(join_mos(instance, snets, model, sparams, members))
        else:
            lines.append(join_two_terminal(instance, snets, model, sparams, members))
    return cell, ports, lines, capacitances, dropped


def join_mos(instance, snets, model, sparams, members):
    drain = snets[0].upper()
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _, nets, params in members:
        swapped = nets[0].upper() != drain
        total["w"] += number(params["w"])
        for side, other in (("d", "s"), ("s", "d")):
            source = other if swapped else side
            total["a" + side] += number(params.get("a" + source, "0"))
            total["p" + side] += number(params.get("p" + source, "0"))
    width = number(sparams["w"])
    if not math.isclose(total["w"], width, rel_tol=0.01):
        raise ExtractError(f"{instance}: fingers add to {total['w'] * 1e6:.4g} um, "
                           f"the schematic has {width * 1e6:.4g} um")
    length = members[0][2]["l"]
    return (f"{instance} {' '.join(snets)} {model} w={total['w'] * 1e6:.6g}u l={length} "
            f"ng={len(members)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")


def join_two_terminal(instance, snets, model, sparams, members):
    if len(members) > 1 and model == "cap_cmim":
        return join_capacitor_units(instance, snets, model, sparams, members)
    if len(members) != 1:
        raise ExtractError(f"{instance}: {len(members)} {model} devices in the layout, one drawn")
    _, nets, params = members[0]
    # A capacitor's plates keep their order; a resistor may come reversed.
    if model == "cap_cmim" and [n.upper() for n in nets[:2]] != [n.upper() for n in snets[:2]]:
        raise ExtractError(f"{instance}: the plates of {model} are swapped")
    for size in ("w", "l"):
        if not math.isclose(number(params[size]), number(sparams[size]), rel_tol=0.01):
            raise ExtractError(f"{instance}: {size} is {params[size]}, the schematic has {sparams[size]}")
    extra = " ".join(f"{k}={v}" for k, v in params.items())
    return f"{instance} {' '.join(snets)} {model} {extra}"


# A capacitor above the kit's largest single MIM is drawn as units in
# parallel, which keep their own sides (and perimeters) here.
def join_capacitor_units(instance, snets, model, sparams, members):
    area = sum(number(params["w"]) * number(params["l"]) for _, _, params in members)
    drawn = number(sparams["w"]) * number(sparams["l"])
    if not math.isclose(area, drawn, rel_tol=0.01):
        raise ExtractError(f"{instance}: {len(members)} units add to {area * 1e12:.6g} um2, "
                           f"the schematic has {drawn * 1e12:.6g} um2")
    lines = []
    for index, (_, nets, params) in enumerate(members, 1):
        if [n.upper() for n in nets[:2]] != [n.upper() for n in snets[:2]]:
            raise ExtractError(f"{instance}: the plates of a {model} unit are swapped")
        extra = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{instance}_{index} {' '.join(snets)} {model} {extra}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Resistor bodies and wells
# ---------------------------------------------------------------------------

def body_capacitance(params):
    width = number(params["w"]) * 1e6
    length = number(params["l"]) * 1e6
    return POLY_AREA_CAP * width * length + POLY_PERIMETER_CAP * 2 * (width + length)


def resistor_bodies(fingers, capacitances, schematic_devices=()):
    """(lines, capacitances left, extracted farads, computed farads) with each
    body's capacitance moved from its floating net onto its terminals, named
    after the schematic's resistor where there is one."""
    names = {device_key(instance, model, nets, params): instance
             for instance, nets, model, params in schematic_devices if model in RESISTORS}
    resistors = [(names.get(device_key(instance, model, nets, params), instance), nets, params)
                 for instance, nets, model, params in fingers if model in RESISTORS]
    if not resistors:
        return [], capacitances, 0.0, 0.0
    substrates = {nets[2].upper() for _, nets, _ in resistors if len(nets) > 2}
    if len(substrates) != 1 or any(len(nets) < 3 for _, nets, _ in resistors):
        raise ExtractError("the resistors do not share one substrate terminal")
    substrate = substrates.pop()

    floating = set()
    for line in capacitances:
        words = line.split()
        if words[0].lower().startswith("rfloat"):
            floating.add(words[1].upper())
    kept, extracted = [], 0.0
    for line in capacitances:
        words = line.split()
        ends = {words[1].upper(), words[2].upper()}
        if words[0][0] in "cC" and ends & floating and substrate in ends:
            extracted += number(words[3])
        else:
            kept.append(line)

    computed = sum(body_capacitance(params) for _, _, params in resistors)
    if abs(extracted - computed) > BODY_AGREEMENT * computed:
        raise ExtractError(f"resistor bodies: {extracted * 1e15:.4g} fF on floating nets, "
                           f"{computed * 1e15:.4g} fF from the deck's poly figures")

    # Each body takes its share of the extracted sum; a dummy's stays on the substrate.
    lines = []
    for instance, nets, params in resistors:
        farads = body_capacitance(params) * extracted / computed
        for net in nets[:2]:
            if net.upper() != substrate:
                lines.append(f"Cbody_{instance.removeprefix('X')}_{net} {net} {substrate} {farads / 2:.6g}")
    return lines, kept, extracted, computed


# The deck's allpoly alias holds the FET types, so Magic also counts every
# gate's area as poly capacitance to substrate, which the models hold already.
def gate_share(fingers, capacitances):
    """(farads of gate area counted as poly, farads of every extracted capacitance)."""
    gates = sum(POLY_AREA_CAP * number(params["w"]) * number(params["l"]) * 1e12
                for _, _, model, params in fingers if model in MOS)
    total = sum(number(line.split()[3]) for line in capacitances if line[0] in "cC")
    return gates, total


def read_wells(path):
    """[(net, width um, length um)] from lines 'NET X1 Y1 X2 Y2' in microns."""
    text = read_text(path)
    wells = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 5:
            raise ExtractError(f"{path}: cannot read '{line}'")
        x1, y1, x2, y2 = (number(word) for word in words[1:])
        if x2 <= x1 or y2 <= y1:
            raise ExtractError(f"{path}: '{line}' is not a rectangle")
        wells.append((words[0], x2 - x1, y2 - y1))
    if not wells:
        raise ExtractError(f"{path} holds no well")
    return wells


def junction(figures, bias=WELL_BIAS):
    zero_bias, grading, built_in = figures
    return zero_bias * (1 + bias / built_in) ** -grading


def well_capacitance(width, length):
    return (junction(WELL_AREA) * width * length + junction(WELL_EDGE) * 2 * (width + length)
            + junction(WELL_CORNERS))


def well_lines(wells, ports, substrate):
    """Each well's junction to substrate, as a capacitor with the kit's figures."""
    if substrate.upper() not in {port.upper() for port in ports}:
        raise ExtractError(f"the substrate {substrate} is not a port")
    return [f"Cwell_{net} {net} {substrate} {well_capacitance(width, length):.6g}" for net, width, length in wells]


def write(path, cell, ports, lines, capacitances, dropped, source):
    with open(path, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, fingers joined by davit.extract\n")
        handle.write(f"* from {source}; {dropped} dummies left out\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for line in lines + capacitances:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        extracted, schematic = read_subckt(argv[1]), read_subckt(argv[2])
        cell, ports, lines, capacitances, dropped = join(extracted, schematic)
        bodies, capacitances, on_floating, computed = resistor_bodies(extracted[2], capacitances, schematic[2])
        wells = well_lines(read_wells(argv[4]), ports, "VSS") if len(argv) == 5 else []
        write(argv[3], cell, ports, lines + wells, bodies + capacitances, dropped, argv[1])
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"{cell}: {len(lines)} devices, {len(capacitances)} capacitances, {dropped} dummies left out")
    gates, total = gate_share(extracted[2], extracted[3])
    print(f"{cell}: gate area counted as poly to substrate {gates * 1e15:.4g} fF "
          f"of {total * 1e15:.4g} fF extracted ({100 * gates / total:.1f} %)")
    if bodies or on_floating:
        print(f"{cell}: resistor bodies {on_floating * 1e15:.4g} fF extracted on floating nets, "
              f"{computed * 1e15:.4g} fF from the deck's figures, moved onto {len(bodies)} terminals")
    for line in wells:
        print(f"{cell}: well junction {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
