# ---------------------------------------------------------------------------
# test_sizing.py    Sizing engine against known answers
# ---------------------------------------------------------------------------

import csv
import math

import numpy as np
import pytest
from scipy.optimize import approx_fprime

from davit.anneal import PENALTY, Space, Variable, anneal, cauchy_step, propose, temperature
from davit.history import HEADER, History
from davit.refine import accept, difference, probes, refine

LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0]


def sizing_space():
    return Space([
        Variable.grid("w", 0.75, 20.0, 0.5),
        Variable.grid("nf", 1, 16, 1),
        Variable.choice("l", LENGTHS),
    ])


def read(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


# ---------------------------------------------------------------------------
# Grid and Cauchy draws
# ---------------------------------------------------------------------------

def walk(seed, count=400, scale=30.0):
    space = sizing_space()
    rng = np.random.default_rng(seed)
    index = space.index({"w": 5.0, "nf": 4, "l": 0.5})
    points = []
    for _ in range(count):
        index = propose(space, rng, index, scale)
        points.append(space.point(index))
    return points


def test_cauchy_draws_are_grid_legal_and_reproducible():
    space = sizing_space()
    assert space.variables[0].values[:3] == (1.0, 1.5, 2.0)
    assert space.variables[0].values[-1] == 20.0

    points = walk(seed=11)
    for point in points:
        for variable in space.variables:
            assert point[variable.name] in variable.values
    assert min(point["w"] for point in points) == 1.0
    assert min(point["nf"] for point in points) == 1
    assert len({point["l"] for point in points}) == len(LENGTHS)

    assert walk(seed=11) == points
    assert walk(seed=12) != points

    # the median of a Cauchy magnitude is its scale
    draws = cauchy_step(np.random.default_rng(5), 3.0, 40000)
    assert np.median(np.abs(draws)) == pytest.approx(3.0, rel=0.05)


def test_cooling_is_t0_over_k(tmp_path):
    assert [temperature(6.0, step) for step in (1, 2, 3, 4, 6)] == pytest.approx([6.0, 3.0, 2.0, 1.5, 1.0])

    space = Space([Variable.grid("x", 0, 40, 1)])
    history = History(tmp_path / "history.csv", space.names)
    anneal(space, lambda points: [abs(point["x"] - 17) for point in points], {"x": 0}, seed=2,
           max_evaluations=30, batch=1, t0=6.0, history=history)
    _, rows = read(tmp_path / "history.csv")
    for row in rows[1:]:
        assert float(row["temperature"]) == pytest.approx(6.0 / int(row["step"]), rel=1e-5)


# ---------------------------------------------------------------------------
# Annealing on a multimodal grid
# ---------------------------------------------------------------------------

def rastrigin(point):
    x = (np.array([point["a"], point["b"]]) - np.array([7, -5])) / 4.0
    return float(np.sum(x ** 2 + 10.0 * (1.0 - np.cos(2.0 * np.pi * x))))


def test_anneal_finds_rastrigin_minimum():
    space = Space([Variable.grid("a", -20, 20, 1), Variable.grid("b", -20, 20, 1)])
    seen = []

    def evaluate(points):
        seen.extend(points)
        return [rastrigin(point) for point in points]

    found = anneal(space, evaluate, {"a": -18, "b": 18}, seed=3, max_evaluations=400)
    assert found.best_point == {"a": 7, "b": -5}
    assert found.best_cost == 0.0
    assert found.evaluations == len(seen) <= 400
    assert all(point == space.snap(point) for point in seen)

    # a greedy walk from the same start stops in a local minimum
    greedy = anneal(space, evaluate, {"a": -18, "b": 18}, seed=3, max_evaluations=400, t0=0.01, cost_scale=1e-9)
    assert greedy.best_cost >= 1.0


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

TARGET = {"w": 7.5, "nf": 11, "l": 0.5}
WEIGHTS = (1.0, 2.0, 3.0)


def bowl(space, point):
    offsets = np.subtract(space.index(point), space.index(TARGET))
    return float(np.sum((offsets * WEIGHTS) ** 2))


def test_refine_lowers_bowl_with_one_step_gradient():
    space = sizing_space()
    start = {"w": 2.0, "nf": 3, "l": 1.4}
    found = refine(space, lambda points: [bowl(space, point) for point in points], start)

    assert bowl(space, start) == 458.0
    assert found.point == TARGET
    assert found.cost == 0.0
    assert 1 <= found.iterations <= 10
    assert len(found.gradients) == found.iterations
    assert found.gradients[0] > 10.0

    # a 1e-8 step never leaves the grid cell, so the gradient is zero
    index = space.index(start)
    snapped = lambda x: bowl(space, space.point(x))
    assert np.all(approx_fprime(np.array(index, float), snapped, 1e-8) == 0.0)

    # one grid step sees the exact slope 2 w^2 (i - t) of the bowl
    costs = {probe: bowl(space, space.point(probe)) for probe in probes(space, index)}
    offsets = np.subtract(index, space.index(TARGET))
    assert difference(space, index, costs) == pytest.approx(2 * np.square(WEIGHTS) * offsets)

    # forward at the low end of w, backward at the high ends of nf and l
    index = space.index({"w": 1.0, "nf": 16, "l": 2.0})
    costs = {probe: bowl(space, space.point(probe)) for probe in probes(space, index)}
    offsets = np.subtract(index, space.index(TARGET))
    assert difference(space, index, costs) == pytest.approx(np.square(WEIGHTS) * (2 * offsets + [1, -1, -1]))


# ---------------------------------------------------------------------------
# Acceptance
# ---------------------------------------------------------------------------

def phase_margin(point, corner):
    return {"tt_3v3_27": 90.0, "ss_3v0_85": 74.0, "ff_3v6_m40": 85.0}[corner] - 10.0 * point["w"]


def test_accept_rejects_point_missing_one_corner(tmp_path):
    space = Space([Variable.grid("w", 1.0, 5.0, 0.5)])
    checked = []

    def check(point):
        checked.append(point)
        return {corner: phase_margin(point, corner) >= 50.0 for corner in ("tt_3v3_27", "ss_3v0_85", "ff_3v6_m40")}

    relaxed = {"w": 2.3}
    assert all(check(relaxed).values())

    history = History(tmp_path / "history.csv", space.names)
    assert accept(space, relaxed, check, history) == (False, ["misses ss_3v0_85"])
    assert checked[-1] == {"w": 2.5}
    assert accept(space, {"w": 2.1}, check, history) == (True, [])

    _, rows = read(tmp_path / "history.csv")
    assert [row["accepted"] for row in rows] == ["no", "yes"]
    assert [row["pass@ss_3v0_85"] for row in rows] == ["0", "1"]
    assert [row["pass@tt_3v3_27"] for row in rows] == ["1", "1"]


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------

def test_history_has_header_and_one_row_per_evaluation(tmp_path):
    space = Space([Variable.grid("w", 1.0, 10.0, 0.5), Variable.grid("nf", 1, 8, 1)])
    broken = {"w": 6.0, "nf": 4}
    calls = []

    def evaluate(points):
        calls.extend(points)
        results = []
        for point in points:
            cost = math.nan if point == broken else abs(point["w"] - 6.0) + abs(point["nf"] - 4)
            figures = {"ss_3v0_85": {"gain_db": 60.0 - cost}, "tt_3v3_27": {"gain_db": 70.0 - cost}}
            results.append((cost, figures))
        return results

    path = tmp_path / "sizing" / "history.csv"
    history = History(path, space.names)
    annealed = anneal(space, evaluate, {"w": 1.0, "nf": 1}, seed=4, max_evaluations=60, history=history)
    refined = refine(space, evaluate, annealed.best_point, history=history)

    first, rows = read(path)
    assert first == HEADER
    assert len(rows) == len(calls) == annealed.evaluations + refined.evaluations
    assert {row["phase"] for row in rows} == {"anneal", "refine", "gradient"}
    assert "gain_db@ss_3v0_85" in rows[0]

    failed = [row for row in rows if row["accepted"] == "failed"]
    assert failed and all(row["w"] == "6" and row["nf"] == "4" for row in failed)
    assert all(float(row["cost"]) == PENALTY for row in failed)
    assert annealed.best_point != broken and annealed.best_cost >= 0.5
    assert refined.point != broken and refined.cost >= 0.5

    # a batch that raises fails every point in it
    def raises(points):
        raise RuntimeError("ngspice crashed")

    history = History(tmp_path / "crash.csv", space.names)
    crashed = anneal(space, raises, {"w": 1.0, "nf": 1}, seed=4, max_evaluations=9, history=history)
    _, rows = read(tmp_path / "crash.csv")
    assert len(rows) == crashed.evaluations == crashed.failed == 9
    assert {row["accepted"] for row in rows} == {"failed"}
