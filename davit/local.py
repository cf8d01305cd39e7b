# ---------------------------------------------------------------------------
# local.py    Modulus margin of the output stage's local loop
# ---------------------------------------------------------------------------
"""Reads the sweeps that bench/local.sp writes at the gate breaks GP and GN,
at rest and frozen in a falling and a rising slew, and prints for each state
and break the least |1 + T| and its frequency and every falling 0 dB
crossing of T with its phase margin, then the worst by name and

    local_margin = <least |1 + T| of all>

T is the loop gain that Tian's method gives from the voltage and current
injections at the break.

    python3 -m davit.local [FOLDER]      (default $SIGNOFF_DIR)
"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, print_report

STATES = ("rest", "fall", "rise")
GATES = ("gp", "gn")
FREQUENCY = "frequency"


class LocalError(RawError):
    """Sweeps that cannot be read or measured."""


@dataclasses.dataclass
class Loop:
    state: str
    gate: str
    margin: float
    margin_frequency: float
    crossings: list   # (frequency, phase margin in degrees) of each falling 0 dB crossing

    @property
    def name(self):
        return f"{self.state} {self.gate}"


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def file_name(gate, injection, state):
    return f"local_{gate}_{injection}_{state}"


def read_table(path, vectors):
    """(frequency, [complex vector]) of a wrdata file that must hold exactly the vectors given.

    wrdata writes a header of vector names, then a row for each frequency with
    the real and imaginary part of each vector.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LocalError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise LocalError(f"{path.name} is empty")

    header = [FREQUENCY] + [name for vector in vectors for name in (vector, vector)]
    if rows[0] != header:
        raise LocalError(f"{path.name} holds {' '.join(rows[0])} where {' '.join(header)} was expected")
    if len(rows) < 4:
        raise LocalError(f"{path.name} holds {len(rows) - 1} points, too few for a sweep")
    table = np.empty((len(rows) - 1, len(header)))
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise LocalError(f"{path.name}, line {number}: {len(row)} numbers where {len(header)} were expected")
        try:
            table[number - 2] = [float(word) for word in row]
        except ValueError as error:
            raise LocalError(f"{path.name}, line {number}: garbled number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise LocalError(f"{path.name} holds a value that is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LocalError(f"{path.name}: the frequencies do not rise from above zero")
    return frequency, [table[:, 2 * index + 1] + 1j * table[:, 2 * index + 2] for index in range(len(vectors))]


def loop_gain(folder, gate, state):
    """(frequency, T) at one break and state, from its voltage and current sweeps."""
    voltage_path = Path(folder) / file_name(gate, "voltage", state)
    current_path = Path(folder) / file_name(gate, "current", state)
    frequency, (returned, driven) = read_table(voltage_path, [f"v(xdut.{gate})", f"v(xdut.{gate}o)"])
    current_frequency, (probe,) = read_table(current_path, [f"i(v.xdut.vp{gate})"])
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise LocalError(f"{current_path.name} and {voltage_path.name} are not swept at the same frequencies")

    # Middlebrook's combination of the voltage and current loop gains
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_gain = -returned / driven
        current_ratio = -probe
        current_gain = (1 - current_ratio) / current_ratio
        gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if not np.all(np.isfinite(gain)):
        raise LocalError(f"the loop gain at {gate} ({state}) is not finite")
    return frequency, gain


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def least_distance(frequency, gain):
    """(least |1 + T|, its frequency), with the dip placed between the sweep's points.

    A light damping makes the dip a few percent wide, so a parabola in log f
    through the least point of |1 + T|^2 and its neighbours is taken.
    """
    distance = np.abs(1 + gain)
    index = int(np.argmin(distance))
    if 0 < index < len(frequency) - 1:
        x = np.log(frequency[index - 1:index + 2])
        y = distance[index - 1:index + 2] ** 2
        curvature, slope, offset = np.polyfit(x, y, 2)
        if curvature > 0:
            vertex = -slope / (2 * curvature)
            if x[0] <= vertex <= x[2]:
                least = offset - slope ** 2 / (4 * curvature)
                return math.sqrt(max(least, 0.0)), math.exp(vertex)
    return float(distance[index]), float(frequency[index])


def falling_crossings(frequency, gain):
    """(frequency, phase margin in degrees) where |T| falls through 0 dB."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0)):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        hertz = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = (angle + 180) % 360
        found.append((float(hertz), float(margin - 360 if margin > 180 else margin)))
    return found


def measure(folder):
    """A Loop for every state and break."""
    loops, grid = [], None
    for state in STATES:
        for gate in GATES:
            frequency, gain = loop_gain(folder, gate, state)
            if grid is None:
                grid = frequency
            elif frequency.shape != grid.shape or not np.allclose(frequency, grid, rtol=1e-9):
                raise LocalError(f"the sweeps at {gate} ({state}) and {GATES[0]} ({STATES[0]}) "
                                 "are not swept at the same frequencies")
            margin, where = least_distance(frequency, gain)
            loops.append(Loop(state, gate, margin, where, falling_crossings(frequency, gain)))
    return loops


def report(loops):
    """The lines that the bench prints."""
    lines = []
    for loop in loops:
        crossings = " and ".join(f"at {hertz / 1e6:.4g} MHz with {margin:.1f} deg" for hertz, margin in loop.crossings)
        lines.append(f"{loop.name}: least |1+T| {loop.margin:.4f} at {loop.margin_frequency / 1e6:.4g} MHz, "
                     + (f"0 dB falling {crossings}" if crossings else "no falling 0 dB crossing"))
    worst = min(loops, key=lambda loop: loop.margin)
    lines += [f"worst: {worst.name}", f"local_margin = {worst.margin:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m davit.local",
                                     description="Modulus margin of the output stage's local loop.")
    parser.add_argument("folder", nargs="?")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        folder = Path(arguments.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        parser.error("no folder and no SIGNOFF_DIR")
    def produce():
        if not folder.is_dir():
            raise LocalError(f"{folder} is not a folder")
        return report(measure(folder))

    return print_report("local", produce)


if __name__ == "__main__":
    sys.exit(main())
