# ---------------------------------------------------------------------------
# limits.py    Specification rows from the sign-off configuration
# ---------------------------------------------------------------------------

import dataclasses
import functools
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "davit_rail.toml"

KEYS = {"name", "figure", "min", "max", "unit", "about", "corners", "reason", "at", "samples", "statistic",
        "stretch", "cell", "out_of_reach"}


@dataclasses.dataclass(frozen=True)
class Row:
    """One [[spec]] row, whose figure reads BENCH.FIGURE."""

    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = None
    at: dict = None
    samples: int = None
    stretch: bool = False
    source: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        """The figure's name as its bench prints it."""
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        """The row's bound, which a row with no bound or with both cannot give."""
        if (self.min is None) == (self.max is None):
            kind = "no min or max" if self.min is None else "both a min and a max"
            raise ValueError(f"row {self.name!r} ({self.source}) has {kind}")
        return self.min if self.max is None else self.max

    def holds(self, value):
        """True when value meets every bound of the row (NaN meets none)."""
        if self.min is None and self.max is None:
            raise ValueError(f"row {self.name!r} ({self.source}) has no min or max")
        value = float(value)
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value):
        """Distance from the bound in the row's unit, positive on the passing side."""
        bound = self.limit
        return float(value) - bound if bound == self.min else bound - float(value)

    def worst(self, values):
        """The value furthest on the failing side: the least for a min row, the greatest for a max row."""
        lower_bound = self.limit == self.min
        values = [float(value) for value in values]
        if not values:
            raise ValueError(f"row {self.name!r}: no value to judge")
        if any(math.isnan(value) for value in values):
            return math.nan
        return min(values) if lower_bound else max(values)


def _row(entry, source):
    unknown = set(entry) - KEYS
    if unknown:
        raise ValueError(f"{source}: row {entry.get('name')!r} has unknown keys {sorted(unknown)}")
    for key in ("name", "figure"):
        if not isinstance(entry.get(key), str):
            raise ValueError(f"{source}: a [[spec]] row has no {key}")
    if "." not in entry["figure"]:
        raise ValueError(f"{source}: row {entry['name']!r} figure {entry['figure']!r} is not BENCH.FIGURE")
    bounds = {}
    for key in ("min", "max"):
        if key in entry:
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise ValueError(f"{source}: row {entry['name']!r} {key} is {entry[key]!r}, not a number")
            bounds[key] = float(entry[key])
    return Row(entry["name"], entry["figure"], bounds.get("min"), bounds.get("max"), entry.get("unit", ""),
               tuple(entry["corners"]) if "corners" in entry else None, entry.get("at"), entry.get("samples"),
               bool(entry.get("stretch", False)), str(source))


class Limits:
    """The rows of a configuration and of the files it includes, by name."""

    def __init__(self, rows):
        self.rows = {}
        for row in rows:
            if row.name in self.rows:
                raise ValueError(f"row {row.name!r} is in both {self.rows[row.name].source} and {row.source}")
            self.rows[row.name] = row

    def row(self, name):
        if name not in self.rows:
            raise KeyError(f"no specification row {name!r}")
        return self.rows[name]

    def limit(self, name):
        return self.row(name).limit

    def holds(self, name, value):
        return self.row(name).holds(value)

    def margin(self, name, value):
        return self.row(name).margin(value)

    def worst(self, name, values):
        return self.row(name).worst(values)


def load(config=CONFIG, root=ROOT):
    """Limits of a configuration, its include (a path from root) taken first."""
    rows = []
    seen = set()

    def read(path):
        path = Path(path)
        if path.resolve() in seen:
            raise ValueError(f"{path} is included twice")
        seen.add(path.resolve())
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(Path(root) / name)
        entries = table.get("spec", [])
        if not isinstance(entries, list):
            raise ValueError(f"{path}: spec is not a list of [[spec]] rows")
        rows.extend(_row(entry, path) for entry in entries)

    read(config)
    return Limits(rows)


# ---------------------------------------------------------------------------
# Rows of the buffer's configuration
# ---------------------------------------------------------------------------

@functools.cache
def rail():
    return load()


def row(name):
    return rail().row(name)


def limit(name):
    """The bound of a row of signoff/davit_rail.toml, e.g. limit("dc_gain")."""
    return rail().limit(name)


def holds(name, value):
    return rail().holds(name, value)


def worst(name, values):
    return rail().worst(name, values)


def margin(name, value):
    return rail().margin(name, value)
