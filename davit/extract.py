# ---------------------------------------------------------------------------
# extract.py    Extracted leaf with its fingers joined, named as drawn
# ---------------------------------------------------------------------------
"""Joins the fingers of Magic's extracted netlist of a drawn leaf into the
devices of its schematic, keeps every extracted capacitance, and gives each
device its schematic name.

Magic extracts each finger as a device of its own (X0, X1, ...) and may swap
drain and source of a finger. Fingers with the same model, length, gate, bulk
and pair of drain and source nets are one schematic device: their widths,
junction areas and perimeters add, and ng counts them. Dummies (all four
terminals on one net) and resistors with both ends on one net carry no signal
and are left out, as LVS leaves them out. Anything else that matches no
schematic device, or a schematic device that is not found, is an error.

    python3 -m davit.extract EXTRACTED SCHEMATIC OUT
"""

import math
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
TWO_TERMINAL = ("rppd", "rsil", "rhigh", "cap_cmim")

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


def read_subckt(path):
    """Returns (name, ports, [(instance, nets, model, params)], [other lines])."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error}") from error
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


def write(path, cell, ports, lines, capacitances, dropped, source):
    with open(path, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, fingers joined by davit.extract\n")
        handle.write(f"* from {source}; {dropped} dummies left out\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for line in lines + capacitances:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        cell, ports, lines, capacitances, dropped = join(read_subckt(argv[1]), read_subckt(argv[2]))
        write(argv[3], cell, ports, lines, capacitances, dropped, argv[1])
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"{cell}: {len(lines)} devices, {len(capacitances)} capacitances, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
