# ---------------------------------------------------------------------------
# benches.py    Project benches run outside signoff
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from . import corners, ngspice, sizes

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
TOP = ROOT / "spice" / "davit_rail.spice"


def circuit(folder, devices=None):
    """Write the cells with the given sizes and a top level that includes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in sizes.netlists(devices or {}).items():
        (folder / f"{cell}.spice").write_text(text)
    top = re.sub(r"(?m)^\.include \.\./build/netlist/(\w+\.spice)", lambda match: f".include {folder / match[1]}",
                 TOP.read_text())
    path = folder / "davit_rail.spice"
    path.write_text(top)
    return path


def deck(name, top, corner, seed=None, params=None):
    """A bench deck at one corner, with the corner's models and parameters after its defaults."""
    text = (BENCH / f"{name}.sp").read_text()
    text, count = re.subn(r"(?m)^\.include \.\./spice/davit_rail\.spice", f".include {top}", text)
    if count != 1:
        raise ngspice.SimulationError(f"bench {name} does not include the top level once")
    text = re.sub(r"(?m)^\.end\s*$", "", text).rstrip()
    title, body = text.split("\n", 1)
    settings = {"vdd": corner.vdd, **(params or {})}
    lines = [title, corners.header(corner, seed).rstrip(), body]
    lines += [f".param {key}={value}" for key, value in settings.items()]
    return "\n".join(lines) + "\n.end\n"


def run(name, top, corner, folder, seed=None, params=None):
    """{figure: value} that one bench prints at one corner."""
    tag = "_".join([name, corner.name, *(f"{key}{value}" for key, value in (params or {}).items())]
                   + ([f"seed{seed}"] if seed else []))
    return ngspice.run(deck(name, top, corner, seed, params), Path(folder) / tag, name)
