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
RUNS_HEADER = "# written by make size (davit/size.py), one line per run; do not edit"

EVALUATED = ("anneal", "refine", "gradient")
MARKS = (50, 100, 200)
PHASES = {"anneal": ("anneal",), "refine": ("refine", "gradient"), "accept": ("accept",)}
RUN_COLUMNS = ["run", "evaluations", "first_met", *(f"best_after_{mark}" for mark in MARKS),
               *(f"{phase}_s" for phase in PHASES)]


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


# ---------------------------------------------------------------------------
# Run summary
# ---------------------------------------------------------------------------

def summary(rows):
    """Per-run figures from history rows, as {column: text}.

    Evaluations are the anneal, refine and gradient rows in order. first_met
    is the count of evaluations up to and including the first one whose met
    column is 1. It reads never when every evaluation says 0, and unknown
    when some cannot say. best_after_N is the least cost of a non-failed
    evaluation among the first N. It reads not reached when the run made
    fewer than N, and all failed when each of them failed. A phase's wall
    time is the last wall_s of its rows, or not run when it has none.
    """
    evaluations = [row for row in rows if row["phase"] in EVALUATED]
    found = {"evaluations": str(len(evaluations))}

    marks = [row.get("met", "") for row in evaluations]
    if "1" in marks:
        found["first_met"] = str(marks.index("1") + 1)
    elif all(mark == "0" for mark in marks):
        found["first_met"] = "never"
    else:
        found["first_met"] = "unknown"

    for mark in MARKS:
        costs = [float(row["cost"]) for row in evaluations[:mark] if row["accepted"] != "failed"]
        if len(evaluations) < mark:
            found[f"best_after_{mark}"] = "not reached"
        elif not costs:
            found[f"best_after_{mark}"] = "all failed"
        else:
            found[f"best_after_{mark}"] = _number(min(costs))

    for phase, members in PHASES.items():
        times = [float(row["wall_s"]) for row in rows if row["phase"] in members]
        found[f"{phase}_s"] = f"{max(times):.1f}" if times else "not run"
    return found


def read_runs(path):
    """Lines of a runs file as [{column: text}], empty when the file does not exist."""
    path = Path(path)
    if not path.exists():
        return []
    lines = path.read_text().splitlines()
    if not lines or lines[0] != RUNS_HEADER:
        raise ValueError(f"{path}: first line is not {RUNS_HEADER!r}")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != RUN_COLUMNS:
        raise ValueError(f"{path}: columns {reader.fieldnames} are not {RUN_COLUMNS}")
    found = list(reader)
    if any(None in line or None in line.values() for line in found):
        raise ValueError(f"{path}: a line has the wrong number of fields")
    return found


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------

class History:
    """sizing/history.csv, rewritten after every row so a stopped run leaves a whole file.

    Figure columns are added as new names appear, in order of first use. The
    run's summary is kept as the last line of runs (runs.csv beside the
    history unless given), after the lines of earlier runs.
    """

    def __init__(self, path, names, runs=None):
        self.path = Path(path)
        self.names = list(names)
        self.figures = []
        self.rows = []
        self.started = {}
        self.runs = Path(runs) if runs else self.path.with_name("runs.csv")
        self.earlier = read_runs(self.runs)
        self.flush()

    @property
    def columns(self):
        return ["phase", "step", "temperature", *self.names, *self.figures, "cost", "met", "accepted", "wall_s"]

    def start(self, phase):
        """Start the wall clock of a phase, once a run, so wall_s adds up over repeated calls."""
        self.started.setdefault(phase, time.perf_counter())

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
        row["met"] = _number(getattr(result, "met", None))
        row["accepted"] = accepted
        row["wall_s"] = f"{self.seconds(phase):.3f}"
        self.rows.append(row)
        self.flush()

    def summary(self):
        """This run's line of the runs file."""
        return {"run": str(len(self.earlier) + 1), **summary(self.rows)}

    def flush(self):
        text = io.StringIO()
        text.write(HEADER + "\n")
        writer = csv.DictWriter(text, self.columns, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(self.rows)
        _replace(self.path, text.getvalue())

        text = io.StringIO()
        text.write(RUNS_HEADER + "\n")
        writer = csv.DictWriter(text, RUN_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows([*self.earlier, self.summary()])
        _replace(self.runs, text.getvalue())


def _replace(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".part")
    spare.write_text(text)
    spare.replace(path)
