# ---------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs and their printed figures
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find a valid modelname|undefined parameter|unrecognized parameter", re.I)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|^\s*error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+).*failed!", re.I)


class SimulationError(RuntimeError):
    pass


class NoFigures(SimulationError):
    """A run that ended cleanly but printed no 'name = number' line."""


def startup_file(folder, osdi=None):
    """A .spiceinit that loads the kit's OSDI models, and any others given, and keeps ngspice on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in [*sorted(kit.glob("*.osdi")), *(osdi or [])]]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", step_limit=None, osdi=None):
    """Run a deck in its own folder and return {name: value} of its 'name = number' lines.

    A crash, an ngspice error, a failed measure or a deck that prints nothing raises
    SimulationError, so no caller can read a missing figure as a pass.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    startup_file(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", path.name]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=step_limit)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice did not finish") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return parse(log, str(path), done.returncode)


def parse(log, where="ngspice", returncode=0):
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    failed = [next(filter(None, match.groups())) for match in map(FAILED.search, log.splitlines()) if match]
    if returncode or errors or failed:
        reason = errors[:2] or [f"measure {name} failed" for name in failed[:2]] or [f"exit code {returncode}"]
        raise SimulationError(f"{where}: {'; '.join(reason)}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if not values:
        raise NoFigures(f"{where}: no 'name = number' line was printed")
    if bad := [key for key, value in values.items() if not math.isfinite(value)]:
        raise SimulationError(f"{where}: {', '.join(bad)} is not finite")
    return values
