# ---------------------------------------------------------------------------
# size.py    Sizing flow: annealing, refinement, acceptance
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import logging
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from . import anneal, benches, corners, history, limits, ngspice, refine, sizes

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "size"
HISTORY = ROOT / "sizing" / "history.csv"
RESULT = ROOT / "sizing" / "sizes.json"

COST_CORNERS = ("ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85")
SEEDS = range(1, 31)
UM = 1e-6

log = logging.getLogger("davit.sizing")


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------

# Lower bounds are the matching floors: NMOS pair WL 400 um2 (20 fingers of
# 10 um at L 2 um), PMOS pair WL 240 um2 (24 fingers of 10 um at L 1 um),
# lower mirror 32 fingers at L 4 um, degeneration 12 um wide, tails of 80 uA
# or more. Tails and upper sources are multiples of the 10 uA bias diodes.
# The lower mirror moves in steps of 12 fingers (36, 48, 60), so that each
# device is an even number of six-finger units, split equally over the two
# crossed rows of its layout. Resistor lengths and the Miller side are relaxed
# for the refinement; finger counts and current ratios stay whole.
SPACE = anneal.Space([
    anneal.Variable.grid("n_pair_fingers",        20,   28,   1),
    anneal.Variable.grid("p_pair_fingers",        24,   40,   1),
    anneal.Variable.grid("tail_ratio",            8,    10,   1),
    anneal.Variable.grid("upper_ratio",           12,   16,   1),
    anneal.Variable.grid("upper_degeneration_um", 8,    32,   1, relax=True),
    anneal.Variable.grid("mirror_fingers",        32,   60,   12),
    anneal.Variable.grid("degeneration_um",       16,   40,   1, relax=True),
    anneal.Variable.grid("p_cascode_fingers",     8,    16,   1),
    anneal.Variable.grid("output_p_fingers",      10,   20,   1),
    anneal.Variable.grid("output_n_fingers",      4,    10,   1),
    anneal.Variable.grid("miller_um",             44.0, 64.0, 0.5, relax=True),
    anneal.Variable.grid("zero_um",               2,    40,   1, relax=True),
    anneal.Variable.grid("float_p_fingers",       4,    10,   1),
])

START = {
    "n_pair_fingers": 20, "p_pair_fingers": 32, "tail_ratio": 8, "upper_ratio": 12, "upper_degeneration_um": 19,
    "mirror_fingers": 48, "degeneration_um": 24, "p_cascode_fingers": 12, "output_p_fingers": 12,
    "output_n_fingers": 6, "miller_um": 53.0, "zero_um": 40, "float_p_fingers": 8,
}

# Reference stacks carry 10 uA against 16 times that in the output devices and
# 40 uA in each floating device.
QUIESCENT_RATIO = 16
FLOAT_RATIO = 4

# The wide-swing diodes run at 10 uA against about 120 uA in the cascodes, with
# a further quarter of the width, so that their extra overdrive holds the
# device below each cascode about 50 mV out of triode.
P_CASCODE_DIODE = 1 / 120
RESISTOR_WIDTH = 12
BIAS_RESISTOR_WIDTH = 2

# Drawn sizes lie on the kit's 5 nm grid, so the ratioed copies are snapped to it.
GRID = 5e-9


def on_grid(metres):
    return round(metres / GRID) * GRID


def devices(point):
    """{cell: {device: {attribute: value}}} for one point of the space, relaxed values included."""
    def fingers(name, width, length):
        count = int(round(point[name]))
        return {"w": width * count * UM, "l": length * UM, "ng": count}

    ratio = int(round(point["upper_ratio"]))
    n_pair = fingers("n_pair_fingers", 10, 2)
    p_pair = fingers("p_pair_fingers", 10, 1)
    upper = {"w": 2 * ratio * 20 * UM, "l": 4 * UM, "ng": 2 * ratio}
    upper_resistor = {"w": RESISTOR_WIDTH * UM, "l": point["upper_degeneration_um"] * UM}
    mirror = fingers("mirror_fingers", 10, 4)
    degeneration = {"w": RESISTOR_WIDTH * UM, "l": point["degeneration_um"] * UM}
    p_cascode = fingers("p_cascode_fingers", 10, 0.5)
    output_p = fingers("output_p_fingers", 10, 0.45)
    output_n = fingers("output_n_fingers", 10, 0.45)
    float_p = fingers("float_p_fingers", 5, 0.5)
    miller = {"w": point["miller_um"] * UM, "l": point["miller_um"] * UM}
    zero = {"l": point["zero_um"] * UM}

    # Bias copies: the same drop across ratio-scaled resistors, the same current density in the diodes
    scale = ratio * BIAS_RESISTOR_WIDTH / RESISTOR_WIDTH

    # The PMOS tail's narrow fingers raise its Vdsat, so that the pair turns off
    # gradually near VDD and its common-mode current stays small through the turn-off.
    return {
        "davit_input":   {"MN1": n_pair, "MN2": n_pair, "MP1": p_pair, "MP2": p_pair,
                          "MNT": fingers("tail_ratio", 10, 2), "MPT": fingers("tail_ratio", 5, 4)},
        "davit_summing": {"MS1": upper, "MS2": upper, "RS1": upper_resistor, "RS2": upper_resistor,
                          "MM1": mirror, "MM2": mirror, "R1": degeneration, "R2": degeneration,
                          "MC1": p_cascode, "MC2": p_cascode, "MFP": float_p},
        "davit_output":  {"MPO": output_p, "MNO": output_n, "MFP": float_p,
                          "MPR1": {"w": on_grid(output_p["w"] / QUIESCENT_RATIO)},
                          "MNR1": {"w": on_grid(output_n["w"] / QUIESCENT_RATIO)},
                          "MPR2": {"w": on_grid(float_p["w"] / FLOAT_RATIO)},
                          "C1": miller, "C2": miller, "RZ1": zero, "RZ2": zero},
        "davit_bias":    {"RSB": {"l": on_grid(point["upper_degeneration_um"] * scale * UM)},
                          "RCB": {"l": on_grid(point["upper_degeneration_um"] * scale * UM)},
                          "RNB": {"l": on_grid(point["degeneration_um"] * scale * UM)},
                          "MPC": {"w": on_grid(p_cascode["w"] * P_CASCODE_DIODE)}},
    }


# ---------------------------------------------------------------------------
# Cost
# ---------------------------------------------------------------------------

COST_BENCHES = (("openloop", {}), ("loop", {"level": 0.5}), ("psrr", {}), ("tracking", {}),
                ("settling", {"level": 0.5}), ("quiescent", {}))

# Design targets and the specification's limits, per corner
TARGETS = {"gain_db": 90, "pm_deg": 62, "gm_db": 13, "psrr_db": 42, "settling_ns": 220, "iq_ma": 0.75,
           "headroom_mv": 50, "tracking_mv": 1.5, "gm_spread_pct": 10, "iq_out_ratio": 1.8}
LIMITS = {"gain_db":     limits.limit("dc_gain"),
          "pm_deg":      limits.limit("phase_margin"),
          "psrr_db":     max(limits.limit("psrr_vdd"), limits.limit("psrr_gnd")),
          "settling_ns": limits.limit("settling"),
          "iq_ma":       limits.limit("quiescent_current"),
          "tracking_mv": limits.limit("tracking_error"),
          "gm_db":       limits.limit("gain_margin"),
          "headroom_mv": limits.limit("summing_headroom"),
          "gm_spread_pct": limits.limit("input_gm_balance")}
MISSED = 10.0
# Tracking over mismatch at the hot corners, three samples each, kept apart from the acceptance seeds
MISMATCH_JOBS = (("ff_3v6_85", 101), ("ff_3v6_85", 102), ("ff_3v6_85", 103),
                 ("ss_3v0_85", 104), ("ss_3v0_85", 105), ("ss_3v0_85", 106))
DAC_FULL_SCALE_UA = 3


def dr9_short(point):
    """uA by which an upper source falls short of 1.2 tails plus the DAC's full scale."""
    return max(0.0, 1.2 * 10 * point["tail_ratio"] + DAC_FULL_SCALE_UA - 10 * point["upper_ratio"])


def corner_cost(figures):
    """Cost of one corner's figures: distance from the targets plus a penalty for each missed limit."""
    psrr = min(figures["psrr_vdd_db"], figures["psrr_gnd_db"])
    cost = 0.5 * max(0.0, TARGETS["gain_db"] - figures["gain_db"])
    cost += 1.0 * max(0.0, TARGETS["pm_deg"] - figures["pm_deg"])
    cost += 0.5 * max(0.0, TARGETS["psrr_db"] - psrr)
    cost += figures["settling_ns"] / 100 + 0.05 * max(0.0, figures["settling_ns"] - TARGETS["settling_ns"])
    cost += 10 * max(0.0, figures["iq_ma"] - TARGETS["iq_ma"])
    cost += 0.02 * max(0.0, TARGETS["headroom_mv"] - figures["headroom_mv"])
    cost += figures["tracking_mv"] + 2 * max(0.0, figures["tracking_mv"] - TARGETS["tracking_mv"])
    cost += 1.0 * max(0.0, TARGETS["gm_db"] - figures["gm_db"])
    cost += 0.2 * max(0.0, figures["gm_spread_pct"] - TARGETS["gm_spread_pct"])
    # The output current's spread over the range is a row at typical only, so it is no miss here.
    cost += 2.0 * max(0.0, figures["iq_out_ratio"] - TARGETS["iq_out_ratio"])
    cost -= 0.02 * figures["ugb_mhz"]
    return cost + MISSED * sum(value < 0 for value in corner_margins(figures))


def corner_margins(figures):
    """Distance of one corner's figures from each limit, as a share of the limit; negative is a miss."""
    psrr = min(figures["psrr_vdd_db"], figures["psrr_gnd_db"])
    return [(figures["gain_db"] - LIMITS["gain_db"]) / LIMITS["gain_db"],
            (figures["pm_deg"] - LIMITS["pm_deg"]) / LIMITS["pm_deg"],
            (figures["gm_db"] - LIMITS["gm_db"]) / LIMITS["gm_db"],
            (psrr - LIMITS["psrr_db"]) / LIMITS["psrr_db"],
            (LIMITS["settling_ns"] - figures["settling_ns"]) / LIMITS["settling_ns"],
            (LIMITS["iq_ma"] - figures["iq_ma"]) / LIMITS["iq_ma"],
            (LIMITS["tracking_mv"] - figures["tracking_mv"]) / LIMITS["tracking_mv"],
            (figures["headroom_mv"] - LIMITS["headroom_mv"]) / 100,
            (LIMITS["gm_spread_pct"] - figures["gm_spread_pct"]) / LIMITS["gm_spread_pct"]]


def margins(figures):
    """Every corner's margins and the mismatch term's, the refinement's inequality constraints."""
    found = [value for corner in COST_CORNERS for value in corner_margins(figures[corner])]
    found.append((LIMITS["tracking_mv"] - figures["mismatch"]["mismatch_worst_mv"]) / LIMITS["tracking_mv"])
    return found


def measure(job):
    """Worker: one point at one corner, every cost bench in its own folder."""
    folder, point, corner_name = job
    top = benches.circuit(folder, devices(point))
    if corner_name == "mismatch":
        errors = [benches.run("tracking", top, corners.corner(name), folder, seed=seed)["tracking_mv"]
                  for name, seed in MISMATCH_JOBS]
        return {"mismatch_mv": math.sqrt(sum(error * error for error in errors) / len(errors)),
                "mismatch_worst_mv": max(errors)}
    corner = corners.corner(corner_name)
    figures = {}
    for name, params in COST_BENCHES:
        figures.update(benches.run(name, top, corner, folder, params=params))
    wanted = ("gain_db", "pm_deg", "gm_db", "ugb_mhz", "psrr_vdd_db", "psrr_gnd_db", "settling_ns", "overshoot_pct",
              "tracking_mv", "headroom_mv", "gm_spread_pct", "iq_out_ratio", "iq_ma")
    return {key: figures[key] for key in wanted}


class Evaluator:
    """Batched evaluation, one ngspice thread a worker and one run folder a job."""

    def __init__(self, workers):
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers)
        self.count = 0

    def __call__(self, points):
        jobs = []
        for point in points:
            self.count += 1
            for corner in (*COST_CORNERS, "mismatch"):
                jobs.append((WORK / f"eval{self.count:04d}" / corner, dict(point), corner))
        outcomes = list(self.pool.map(_guarded, jobs))
        results = []
        for number, point in enumerate(points):
            width = len(COST_CORNERS) + 1
            share = outcomes[number * width:(number + 1) * width]
            if any(isinstance(outcome, str) for outcome in share):
                error = next(outcome for outcome in share if isinstance(outcome, str))
                results.append(anneal.Result(math.nan, {}, True, error))
                continue
            figures = dict(zip((*COST_CORNERS, "mismatch"), share))
            cost = sum(corner_cost(figures[corner]) for corner in COST_CORNERS)
            cost += 6 * figures["mismatch"]["mismatch_mv"] + 2 * dr9_short(point)
            results.append(anneal.Result(cost, figures, met=min(margins(figures)) >= 0))
        for job in jobs:
            shutil.rmtree(job[0].parent, ignore_errors=True)
        return results


def _guarded(job):
    try:
        return measure(job)
    except (ngspice.SimulationError, KeyError, OSError) as error:
        return f"{type(error).__name__}: {error}"


# ---------------------------------------------------------------------------
# Acceptance
# ---------------------------------------------------------------------------

def _accept_job(job):
    folder, point, corner_name, name, params, seed = job
    corner = corners.corner(corner_name)
    top = benches.circuit(folder, devices(point))
    try:
        return benches.run(name, top, corner, folder, seed=seed, params=params)
    except ngspice.SimulationError as error:
        return {"error": str(error)}


def acceptance_jobs(point):
    """One job a bench, corner, level and seed, each with a run folder of its own."""
    folder = WORK / "accept"
    plain = [("openloop", {}), ("psrr", {}), ("tracking", {}), ("function", {})]
    plain += [("loop", {"level": level}) for level in (0, 0.5, 1)]
    plain += [("settling", {"level": level}) for level in (0, 0.5, 1)]
    jobs = [(corner, name, params, None) for corner in corners.corners() for name, params in plain]
    jobs.append(("tt_3v3_27", "quiescent", {}, None))
    jobs += [(corner, "tracking", {}, seed) for corner in SEEDED_CORNERS for seed in SEEDS]
    return [(folder / f"job{number:03d}", point, *job) for number, job in enumerate(jobs)]


# Rows held by each acceptance bench, and by a seeded tracking run
ACCEPT_ROWS = {"openloop": ("dc_gain",), "psrr": ("psrr_vdd", "psrr_gnd"),
               "tracking": ("tracking_error", "summing_headroom", "input_gm_balance", "output_quiescent_ratio",
                            "output_least_current"), "function": ("buffer_function",),
               "loop": ("phase_margin", "gain_margin"), "settling": ("settling",), "quiescent": ("quiescent_current",)}
SEEDED_ROWS = {"tt_3v3_27": ("tracking_error_mismatch",), "ff_3v6_85": ("tracking_error_mismatch_corners",),
               "ss_3v0_85": ("tracking_error_mismatch_corners",)}
SEEDED_CORNERS = tuple(SEEDED_ROWS)


def check(point, pool):
    """{corner or seed: every row holds}, from the benches of the specification's binding rows."""
    jobs = acceptance_jobs(point)
    outcomes = list(pool.map(_accept_job, jobs))
    verdicts, worst = {}, {}
    for job, values in zip(jobs, outcomes):
        corner, name, seed = job[2], job[3], job[5]
        key = f"{corner} seed{seed}" if seed else corner
        rows = [limits.row(row) for row in (SEEDED_ROWS[corner] if seed else ACCEPT_ROWS[name])]
        rows = [row for row in rows if row.corners is None or corner in row.corners]
        held = "error" not in values and all(row.holds(values[row.measure]) for row in rows)
        verdicts[key] = verdicts.get(key, True) and bool(held)
        for row in rows:
            if row.measure in values:
                label = f"{row.measure}@{corner}{' mismatch' if seed else ''}"
                worst[label] = row.worst([worst[label], values[row.measure]]) if label in worst else values[row.measure]
    shutil.rmtree(WORK / "accept", ignore_errors=True)
    return verdicts, worst


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

ACCEPT_TRIES = 4


def ranked(record, count):
    """The annealer's cheapest grid points from the history, best first."""
    rows = [row for row in record.rows if row["phase"] == "anneal" and row["accepted"] != "failed" and row["cost"]]
    rows.sort(key=lambda row: float(row["cost"]))
    return [{name: float(row[name]) for name in SPACE.names} for row in rows[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m davit.size", description="Size the Davit-rail cells.")
    parser.add_argument("--evaluations", type=int, default=400, help="annealing evaluations (at most 400)")
    parser.add_argument("--iterations", type=int, default=10, help="trust-constr iterations (at most 10)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-write", action="store_true", help="leave the schematics as they are")
    args = parser.parse_args(argv)
    if not 0 < args.evaluations <= 400 or not 0 <= args.iterations <= 10:
        parser.error("the counted limits are 400 annealing evaluations and 10 trust-constr iterations")
    logging.basicConfig(level=logging.INFO, format="%(message)s")

    shutil.rmtree(WORK, ignore_errors=True)
    record = history.History(HISTORY, SPACE.names)
    evaluate = Evaluator(args.workers)

    began = time.perf_counter()
    found = anneal.anneal(SPACE, evaluate, START, args.seed, max_evaluations=args.evaluations,
                          batch=args.workers, cost_scale=5.0, history=record)
    log.info("anneal best cost %.3f after %d evaluations, %.0f s", found.best_cost, found.evaluations,
             time.perf_counter() - began)

    began = time.perf_counter()
    polished = refine.refine(SPACE, evaluate, found.best_point, max_iterations=args.iterations, history=record,
                             constraints=lambda figures: np.array(margins(figures)))
    log.info("refine cost %.3f after %d iterations, %.0f s", polished.cost, polished.iterations,
             time.perf_counter() - began)

    # Candidates: the refined point, then the annealer's best points in order of cost
    candidates = [polished.point, found.best_point, *ranked(record, ACCEPT_TRIES), START]
    chosen, worst = None, {}
    for step, candidate in enumerate(dict.fromkeys(json.dumps(SPACE.snap(point), sort_keys=True) for point in candidates), 1):
        point = json.loads(candidate)
        began = time.perf_counter()
        figures = {}

        def judged(snapped):
            verdicts, found_worst = check(snapped, evaluate.pool)
            figures.update(found_worst)
            return verdicts

        passed, reasons = refine.accept(SPACE, point, judged, history=record, step=step)
        log.info("acceptance %d: %s in %.0f s", step, "accepted" if passed else ", ".join(reasons), time.perf_counter() - began)
        if passed:
            chosen, worst = point, figures
            break
    evaluate.pool.shutdown()
    if chosen is None:
        log.error("no candidate held at every corner and seed; the schematics are unchanged")
        return 1

    RESULT.write_text(json.dumps({"point": chosen, "acceptance": worst}, indent=2, sort_keys=True) + "\n")
    if not args.no_write:
        sizes.write_schematics(devices(chosen), note=f" (sizing/history.csv, seed {args.seed})")
    log.info("accepted point written: %s", json.dumps(chosen, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
