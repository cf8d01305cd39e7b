# ---------------------------------------------------------------------------
# history.py    Sizing history, one CSV row per evaluation
# ---------------------------------------------------------------------------

import csv
import io
import math
import time
from collections.abc import Mapping
from pathlib import Path

HEADER = "# written by make size (davit/size.py); do not edit"


def flatten(figures):
    """Figures as {name: value}; a nested {corner: {figure: value}} becomes figure@corner."""
    flat = {}
    for key, value in figures.items():
        if isinstance(value, Mapping):
            for name, number in value.items():
                flat[f"{name}@{key}"] = number
        else:
            flat[key] = value
    return flat


def _number(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, int):
        return str(value)
    try:
        value = float(value)
    except (TypeError, ValueError):
        return str(value)
    return f"{value:.6g}" if math.isfinite(value) else str(value)


class History:
    """sizing/history.csv, rewritten after every row so a stopped run leaves a whole file.

    Figure columns are added as new names appear, in order of first use.
    """

    def __init__(self, path, names):
        self.path = Path(path)
        self.names = list(names)
        self.figures = []
        self.rows = []
        self.started = {}
        self.flush()

    @property
    def columns(self):
        return ["phase", "step", "temperature", *self.names, *self.figures, "cost", "accepted", "wall_s"]

    def start(self, phase):
        """Start the wall clock of a phase."""
        self.started[phase] = time.perf_counter()

    def seconds(self, phase):
        """Wall seconds of a phase so far."""
        return time.perf_counter() - self.started.setdefault(phase, time.perf_counter())

    def write(self, phase, step, temperature, point, result, accepted):
        """Add one evaluation; accepted is yes, no or failed."""
        figures = flatten(getattr(result, "figures", None) or {})
        self.figures += [name for name in figures if name not in self.figures]
        row = {"phase": phase, "step": str(step), "temperature": _number(temperature)}
        row.update({name: _number(point[name]) for name in self.names})
        row.update({name: _number(value) for name, value in figures.items()})
        row["cost"] = _number(getattr(result, "cost", None))
        row["accepted"] = accepted
        row["wall_s"] = f"{self.seconds(phase):.3f}"
        self.rows.append(row)
        self.flush()

    def flush(self):
        text = io.StringIO()
        text.write(HEADER + "\n")
        writer = csv.DictWriter(text, self.columns, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(self.rows)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        spare = self.path.with_name(self.path.name + ".part")
        spare.write_text(text.getvalue())
        spare.replace(self.path)
