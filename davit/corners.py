# ---------------------------------------------------------------------------
# corners.py    Locked corners and the kit's model cards
# ---------------------------------------------------------------------------

import dataclasses
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "davit_rail.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: Corner(**entry) for entry in table["corner"]}


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise KeyError(f"no corner {name!r}; the locked ones are {', '.join(found)}")
    return found[name]


def model_cards(corner, mismatch=False):
    """The .lib lines that load sg13_hv MOS, resistors and capacitors at a corner."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    sections = {
        "MOSlv": f"mos_{corner.process}{end}",
        "MOShv": f"mos_{corner.process}{end}",
        "RES":   f"res_{corner.res}{end}",
        "CAP":   f"cap_{corner.cap}{end}",
    }
    return [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]


def header(corner, seed=None, options="reltol=1e-4 method=gear"):
    """Models, temperature and supply of one corner; a seed draws one mismatch sample."""
    lines = model_cards(corner, seed is not None)
    lines += [f".option seed={seed or 1} {options}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"
