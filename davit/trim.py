# ---------------------------------------------------------------------------
# trim.py    Production offset trim of the Davit-rail buffer
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import os
import re
import sys
from pathlib import Path

from davit import corners, ngspice
from davit.corners import ROOT
from davit.ngspice import NoFigures, SimulationError

TOP = ROOT / "spice" / "davit_rail.spice"
NETLISTS = ROOT / "build" / "netlist"

BITS         = 6
MID_CODE     = 32
LAST_CODE    = 63
RUN_LIMIT    = 25
DRIFT_TEMPS  = (-40.0, 85.0)

WEIGHT_CODES     = (0, 1, 2, 4, 8, 16, 32)
STEP_CODES       = (16, 32, 48)
WEIGHT_TOLERANCE = 0.25
STEP_TOLERANCE   = 0.5
REPEAT_MV        = 0.01


class TrimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Linearity:
    unit_mv: float
    ratios: list
    steps: dict
    problems: list


@dataclasses.dataclass
class Result:
    code: int
    untrimmed_mv: float
    trimmed_mv: float
    out_of_range: bool
    linearity: Linearity
    table: dict
    far_from_zero: bool = False
    drift_uv_per_c: float = None
    tracking_mv: float = None

    @property
    def problems(self):
        found = list(self.linearity.problems)
        if self.out_of_range:
            side = "low" if self.code == LAST_CODE else "high"
            found.insert(0, f"offset out of trim range: OUT still {side} at code {self.code} "
                            f"({self.trimmed_mv:+.4f} mV)")
        if self.far_from_zero:
            steps = ", ".join(f"{step:+.4f}" for step in steps_beside(self.table, self.code))
            found.insert(0, f"kept code {self.code} leaves {self.trimmed_mv:+.4f} mV, more than the larger "
                            f"step beside it ({steps} mV), so the search did not end next to zero")
        return found


def record(table, values):
    """Merge new readings into the table and refuse a code that reads differently twice."""
    for code, offset in values.items():
        if code in table and abs(table[code] - offset) > REPEAT_MV:
            raise TrimError(f"code {code} read {table[code]:+.4f} mV and then {offset:+.4f} mV, "
                            "so the runs did not see the same mismatch sample")
        table[code] = offset
    return table


def read(measure, codes, table):
    values = measure(sorted(set(codes)))
    if missing := sorted(set(codes) - set(values)):
        raise SimulationError(f"no offset returned for code {', '.join(map(str, missing))}")
    return record(table, {code: values[code] for code in codes})


def search(measure, table=None):
    """Successive approximation from the MSB. OUT above INP clears the bit under test."""
    table = {} if table is None else table
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        read(measure, [trial], table)
        if table[trial] < 0:
            code = trial
    return code


def neighbours(code, reach=1):
    return [near for near in range(code - reach, code + reach + 1) if 0 <= near <= LAST_CODE]


def steps_beside(table, code):
    return [table[code] - table[code - 1], table[code + 1] - table[code]]


def verify(table):
    """Bit weights against 1:2:4:8:16:32 and the three major-carry steps."""
    weights = [table[1 << bit] - table[0] for bit in range(BITS)]
    unit = sum(weight * (1 << bit) for bit, weight in enumerate(weights)) / sum(4 ** bit for bit in range(BITS))
    ratios = [weight / (unit * (1 << bit)) if unit else float("nan") for bit, weight in enumerate(weights)]
    steps = {code: table[code] - table[code - 1] for code in STEP_CODES}
    problems = []

    if unit <= 0:
        problems.append(f"code order reversed: OUT falls as the code rises ({unit:+.4f} mV a step)")
        return Linearity(unit, ratios, steps, problems)

    for bit, ratio in enumerate(ratios):
        if abs(ratio - 1) > WEIGHT_TOLERANCE:
            problems.append(f"bit {bit} weighs {ratio:.3f} of its nominal {1 << bit} steps")
    for code, step in steps.items():
        if abs(step - unit) > STEP_TOLERANCE * unit:
            problems.append(f"step {code - 1} to {code} is {step:+.4f} mV against {unit:.4f} mV nominal")
    return Linearity(unit, ratios, steps, problems)


def trim(measure):
    """Search, pick the best of the code and its neighbours, and verify the DAC."""
    table = {}
    found = search(measure, table)

    # Two codes either side of the end, so that every candidate has both neighbours
    checks = set(WEIGHT_CODES) | set(STEP_CODES) | {code - 1 for code in STEP_CODES}
    read(measure, checks | set(neighbours(found, reach=2)), table)

    code = min(neighbours(found), key=lambda near: abs(table[near]))
    offset = table[code]

    # An end code counts as out of range only when zero lies more than half a step beyond it.
    out_of_range = far_from_zero = False
    if code == LAST_CODE:
        out_of_range = offset < 0 and -offset > (table[code] - table[code - 1]) / 2
    elif code == 0:
        out_of_range = offset > 0 and offset > (table[code + 1] - table[code]) / 2
    else:
        # A monotonic DAC leaves at most the larger step beside the kept code.
        far_from_zero = abs(offset) > max(steps_beside(table, code))
    return Result(code, table[MID_CODE], offset, out_of_range, verify(table), table, far_from_zero)


def drift(offsets):
    """Offset drift magnitude in uV/C between the two drift temperatures."""
    cold, hot = DRIFT_TEMPS
    return abs(offsets[hot] - offsets[cold]) / (hot - cold) * 1000


# ---------------------------------------------------------------------------
# ngspice layer
# ---------------------------------------------------------------------------

def supply(header):
    match = re.search(rf"^\s*\.param\s+vdd\s*=\s*({ngspice.NUMBER})\s*$", header, re.I | re.M)
    if match:
        return float(match[1])
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    raise TrimError("the header sets no '.param vdd' and SIGNOFF_VDD is not set")


def label(code, temp=None):
    if temp is None:
        return f"offset_{code}"
    return f"offset_{code}_at_{'m' if temp < 0 else ''}{abs(temp):g}".replace(".", "p")


class Bench:
    """Unity-gain operating points of one mismatch sample, several codes a run."""

    def __init__(self, header, netlists, folder, vdd, top=None, run=None, limit=RUN_LIMIT):
        self.header = Path(header)
        self.netlists = [Path(netlist) for netlist in netlists]
        self.top = Path(top or TOP)
        self.folder = Path(folder)
        self.vdd = vdd
        self.run = run or ngspice.run
        self.limit = limit
        self.runs = 0
        self.prints = self.fingerprints()

    def fingerprints(self):
        paths = [self.header, *self.netlists, self.top]
        return {path: hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None
                for path in paths}

    def circuit(self):
        includes = [self.header, *self.netlists, self.top]
        lines = ["* Davit-rail offset trim, unity gain at mid-supply"]
        lines += [f".include {path.resolve()}" for path in includes]
        lines += [
            "",
            "* supply of the corner",
            "VDD     VDD     0       {vdd}",
            "* ideal mid-supply input",
            "VIN     SOURCE  0       {vdd/2}",
            "* source resistance of a real driver",
            "RSOURCE SOURCE  INP     1k",
            "* reference current fed from the same VDD",
            "IREF    VDD     IBIAS   10u",
            "* specified load",
            "CLOAD   OUT     0       5p",
            "* unity gain, INN tied to OUT",
            "XDUT    VDD 0 INP OUT OUT IBIAS T5 T4 T3 T2 T1 T0 davit_rail",
            "",
            "* trim bits at VDD or 0, set per code by alter",
        ]
        lines += [f"VT{bit}     T{bit}      0       0" for bit in reversed(range(BITS))]
        return lines

    def operating_point(self, code, temp=None):
        lines = [f"* code {code}" + ("" if temp is None else f" at {temp:g} C")]
        for bit in reversed(range(BITS)):
            level = self.vdd if code >> bit & 1 else 0
            lines.append(f"alter vt{bit} dc={level:g}")
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        name = label(code, temp)
        lines += ["op", f"let {name} = (v(out) - v(inp)) * 1000", f"print {name}"]
        return lines

    def deck(self, points):
        lines = self.circuit() + ["", ".control"]
        for code, temp in points:
            lines += self.operating_point(code, temp)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, points):
        if self.runs + 1 > self.limit:
            raise TrimError(f"run {self.runs + 1} would pass the limit of {self.limit} ngspice runs")
        # Refuse a netlist rewritten between runs, because the sample would no longer be the same.
        if changed := [str(path) for path, now in self.fingerprints().items() if now != self.prints[path]]:
            raise TrimError(f"{', '.join(changed)} changed during the trim")
        self.runs += 1
        name = f"trim_{self.runs:02d}"
        # A deck that printed nothing is named by what it lacks, as one that printed only part.
        try:
            values = self.run(self.deck(points), self.folder, name)
        except NoFigures:
            values = {}
        labels = [label(code, temp) for code, temp in points]
        if missing := [item for item in labels if item not in values]:
            raise SimulationError(f"{self.folder / name}.sp printed no {', '.join(missing)}")
        return [values[item] for item in labels]

    def measure(self, codes):
        return dict(zip(codes, self.simulate([(code, None) for code in codes])))

    def tracking(self, code):
        """Tracking error in mV over 0.2 V to VDD - 0.2 V at one code, 10 kOhm to mid-supply."""
        if self.runs + 1 > self.limit:
            raise TrimError(f"run {self.runs + 1} would pass the limit of {self.limit} ngspice runs")
        self.runs += 1
        lines = self.circuit() + ["VMID    MID     0       {vdd/2}", "RLOAD   OUT     MID     10k", "", ".control"]
        lines += self.operating_point(code)[:-3]
        lines += ["op", "let error_mid = v(out) - v(inp)", f"let sweep_end = {self.vdd:g} - 0.2",
                  "dc vin 0.2 $&sweep_end 0.02", "let error = v(out) - v(inp) - op1.error_mid",
                  "let tracking_trimmed_mv = 1000*vecmax(abs(error))", "print tracking_trimmed_mv", ".endc", ".end"]
        name = f"trim_{self.runs:02d}"
        values = self.run("\n".join(lines) + "\n", self.folder, name)
        if "tracking_trimmed_mv" not in values:
            raise SimulationError(f"{self.folder / name}.sp printed no tracking_trimmed_mv")
        return values["tracking_trimmed_mv"]

    def drift(self, code):
        # Change the temperature with option temp inside .control. It overrides the header's
        # .temp without a reparse, so the agauss mismatch draw stays the one that was trimmed.
        return dict(zip(DRIFT_TEMPS, self.simulate([(code, temp) for temp in DRIFT_TEMPS])))


def run_trim(bench):
    result = trim(bench.measure)
    result.drift_uv_per_c = drift(bench.drift(result.code))
    result.tracking_mv = bench.tracking(result.code)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def signoff_bench():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise TrimError(f"{', '.join(missing)} not set. Give --corner and --seed to run by hand.")
    header = Path(os.environ["SIGNOFF_HEADER"])
    vdd = supply(header.read_text())
    return Bench(header, [os.environ["SIGNOFF_NETLIST"]], os.environ["SIGNOFF_DIR"], vdd)


def hand_bench(arguments):
    corner = corners.corner(arguments.corner)
    folder = Path(arguments.folder or ROOT / "build" / "trim" / f"{corner.name}_seed{arguments.seed}")
    netlists = arguments.netlist or sorted(NETLISTS.glob("*.spice"))
    if not netlists:
        raise TrimError(f"no netlist in {NETLISTS}. Give one with --netlist.")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner, arguments.seed))
    return Bench(header, netlists, folder, corner.vdd)


def report(result, runs):
    figures = {
        "offset_untrimmed_mv": result.untrimmed_mv,
        "offset_trimmed_mv":   abs(result.trimmed_mv),
        "drift_uv_per_c":      result.drift_uv_per_c,
        "tracking_trimmed_mv": result.tracking_mv,
        "trim_code":           result.code,
        "trim_step_mv":        result.linearity.unit_mv,
        "ngspice_runs":        runs,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m davit.trim",
                                     description="Offset trim of one Davit-rail sample.")
    parser.add_argument("--corner", help="locked corner, e.g. tt_3v3_27 (default: the SIGNOFF_* setup)")
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample (default 1)")
    parser.add_argument("--netlist", action="append", type=Path,
                        help="cell netlist to include, repeatable (default build/netlist/*.spice)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/trim/CORNER_seedN)")
    arguments = parser.parse_args(argv)

    try:
        bench = hand_bench(arguments) if arguments.corner else signoff_bench()
        if not bench.top.exists():
            raise TrimError(f"{bench.top} does not exist")
        result = run_trim(bench)
    except (SimulationError, TrimError, KeyError, OSError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1

    report(result, bench.runs)
    for code in sorted(result.table):
        print(f"trim: code {code:2d}  {result.table[code]:+9.4f} mV", file=sys.stderr)
    if problems := result.problems:
        for problem in problems:
            print(f"trim: failed: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
