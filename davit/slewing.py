# ---------------------------------------------------------------------------
# slewing.py    Travel and hold of large steps and kicks
# ---------------------------------------------------------------------------
"""Reads the waveforms that bench/slewing.sp writes and prints

    travel_ratio = <largest output travel over step size>
    hold_pp_mv   = <largest peak-to-peak over the last 200 ns of a step's hold>
    kick_pp_mv   = <largest peak-to-peak over the last 200 ns of a kick's hold>

with a line for each step and kick, and the worst of each by name. Steps
and kicks are found in the waveforms themselves: a step is a move of the
source that ends within 10 ns, a kick a burst of current into OUT, and each
holds until the next move or burst begins. A run whose counts differ from
those given, or whose holds are short, fails.

    python3 -m davit.slewing --steps N --kicks N [RAW]
                                            (default $SIGNOFF_DIR/slewing.raw)
"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, print_report, read_raw

TIME, OUT, SOURCE, KICK = "time", "v(out)", "v(src)", "i(vkick)"

MOVING = 1e3          # V/s of the source, far below any ramp of the bench
STEP_EDGE = 10e-9     # a move that ends sooner is a step
KICK_CURRENT = 1e-6   # A into OUT
KICK_GAP = 10e-9      # a burst's zero crossings do not end it
HOLD = 400e-9
WINDOW = 200e-9
TOLERANCE = 1e-9


class SlewingError(RawError):
    """Waveforms that cannot be measured."""


@dataclasses.dataclass
class Event:
    kind: str          # "step", "ramp" or "kick"
    start: float
    end: float
    before: float
    after: float
    hold_end: float = 0.0
    travel: float = 0.0
    hold_pp: float = 0.0

    @property
    def name(self):
        if self.kind == "kick":
            return f"kick at {self.before:.2f} V"
        direction = "rise" if self.after > self.before else "fall"
        return f"{direction} {self.before:.2f} V to {self.after:.2f} V"

    @property
    def ratio(self):
        return self.travel / abs(self.after - self.before)


# ---------------------------------------------------------------------------
# Events
# ---------------------------------------------------------------------------

def runs(flags):
    """(first, last) index pairs of the runs of True in flags."""
    edges = np.diff(np.concatenate(([0], flags.astype(int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def moves(time, source):
    """Steps and ramps of the source, from the intervals where it moves."""
    slope = np.abs(np.diff(source)) / np.diff(time)
    found = []
    for first, last in runs(slope > MOVING):
        start, end = time[first], time[last + 1]
        kind = "step" if end - start <= STEP_EDGE else "ramp"
        found.append(Event(kind, start, end, source[first], source[last + 1]))
    return found


def kicks(time, source, current):
    """Bursts of current into OUT, joined across their zero crossings."""
    found = []
    for first, last in runs(np.abs(current) > KICK_CURRENT):
        if found and time[first] - found[-1].end < KICK_GAP:
            found[-1].end = time[last]
        else:
            found.append(Event("kick", time[first], time[last], source[first], source[first]))
    return found


def events(vectors):
    """Every step, ramp and kick in time order, each with the end of its hold."""
    missing = [name for name in (TIME, OUT, SOURCE, KICK) if name not in vectors]
    if missing:
        raise SlewingError(f"the waveforms lack {', '.join(missing)}")
    time, source = vectors[TIME], vectors[SOURCE]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SlewingError("the time does not rise")
    if not all(np.all(np.isfinite(vectors[name])) for name in (TIME, OUT, SOURCE, KICK)):
        raise SlewingError("the waveforms hold a value that is not finite")

    found = sorted(moves(time, source) + kicks(time, source, vectors[KICK]), key=lambda event: event.start)
    for event, following in zip(found, found[1:] + [None]):
        event.hold_end = following.start if following else time[-1]
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(vectors, steps, kicks_expected):
    """The steps and kicks, each with its travel and the peak-to-peak at the end of its hold."""
    found = [event for event in events(vectors) if event.kind != "ramp"]
    counted = {kind: sum(event.kind == kind for event in found) for kind in ("step", "kick")}
    if counted != {"step": steps, "kick": kicks_expected}:
        raise SlewingError(f"found {counted['step']} steps and {counted['kick']} kicks, "
                           f"where {steps} and {kicks_expected} were expected")

    time, out = vectors[TIME], vectors[OUT]
    for event in found:
        if event.hold_end - event.end < HOLD - TOLERANCE:
            raise SlewingError(f"{event.name} is held {1e9 * (event.hold_end - event.end):.1f} ns, "
                               f"less than {1e9 * HOLD:.0f} ns")
        inside = (time >= event.start) & (time <= event.hold_end)
        event.travel = float(np.sum(np.abs(np.diff(out[inside]))))
        window = out[(time >= event.hold_end - WINDOW) & (time <= event.hold_end)]
        event.hold_pp = float(np.ptp(window))
    return found


def worst(found, kind, figure):
    chosen = [event for event in found if event.kind == kind]
    if not chosen:
        raise SlewingError(f"the run holds no {kind}")
    return max(chosen, key=figure)


def report(found):
    """The lines that the bench prints."""
    lines = [f"{event.name}: " + (f"travel {event.ratio:.4f}, " if event.kind == "step" else "")
             + f"hold {1e3 * event.hold_pp:.4g} mV" for event in found]
    travel = worst(found, "step", lambda event: event.ratio)
    hold = worst(found, "step", lambda event: event.hold_pp)
    kick = worst(found, "kick", lambda event: event.hold_pp)
    lines += [f"worst travel: {travel.name}", f"worst hold: {hold.name}", f"worst kick: {kick.name}",
              f"travel_ratio = {travel.ratio:.6g}",
              f"hold_pp_mv = {1e3 * hold.hold_pp:.6g}",
              f"kick_pp_mv = {1e3 * kick.hold_pp:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m davit.slewing", description="Travel and hold of large steps.")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--kicks", type=int, required=True)
    arguments = parser.parse_args(argv)
    if arguments.raw:
        path = arguments.raw
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "slewing.raw"
    else:
        parser.error("no raw file and no SIGNOFF_DIR")
    return print_report("slewing", lambda: report(measure(read_raw(path), arguments.steps, arguments.kicks)))


if __name__ == "__main__":
    sys.exit(main())
