# ---------------------------------------------------------------------------
# test_sizing.py    Sizing engine against known answers
# ---------------------------------------------------------------------------

import csv
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from davit import limits, size, sizes
from davit.anneal import PENALTY, Result, Space, Variable, anneal, cauchy_step, propose, temperature
from davit.history import HEADER, RUNS_HEADER, History, read_runs, summary
from davit.refine import accept, difference, refine

CASES = Path(__file__).parent / "cases"
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0]


def sizing_space(relax=False):
    return Space([
        Variable.grid("w", 0.75, 20.0, 0.5, relax=relax),
        Variable.grid("nf", 1, 16, 1),
        Variable.choice("l", LENGTHS, relax=relax),
    ])


def read(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


# ---------------------------------------------------------------------------
# Grid and Cauchy draws
# ---------------------------------------------------------------------------

def walk(seed, count=400, heat=0.5):
    space = sizing_space()
    rng = np.random.default_rng(seed)
    index = space.index({"w": 5.0, "nf": 4, "l": 0.5})
    points = []
    for _ in range(count):
        index = propose(space, rng, index, heat)
        points.append(space.point(index))
    return points


def test_draws_are_grid_legal_and_reproducible():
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


def test_cauchy_step_is_isotropic():
    rng = np.random.default_rng(7)
    dimension = 5
    draws = np.array([cauchy_step(rng, dimension) for _ in range(20000)])

    # every axis is a standard Cauchy variable, whose median magnitude is 1
    assert np.median(np.abs(draws), axis=0) == pytest.approx(np.ones(dimension), rel=0.05)

    # the joint radius follows the multivariate law, r^2 / D ~ F(D, 1)
    radius = np.sum(draws ** 2, axis=1) / dimension
    assert stats.kstest(radius, stats.f(dimension, 1).cdf).pvalue > 0.01
    independent = np.random.default_rng(7).standard_cauchy((20000, dimension))
    assert stats.kstest(np.sum(independent ** 2, axis=1) / dimension, stats.f(dimension, 1).cdf).pvalue < 1e-6

    # a long jump on one axis is a long jump on all of them
    long = np.abs(draws[:, 0]) > 20
    assert long.sum() > 300
    assert np.median(np.abs(draws[long, 1:])) > 10
    assert np.median(np.abs(independent[np.abs(independent[:, 0]) > 20, 1:])) < 2


def test_step_is_a_share_of_each_range():
    space = Space([Variable.grid("short", 0, 4, 1), Variable.grid("long", 0, 40, 1)])
    rng = np.random.default_rng(3)
    moves = np.array([propose(space, rng, (2, 20), 0.1) for _ in range(20000)]) - [2, 20]
    share = np.mean(np.abs(moves) / [4, 40], axis=0)
    assert share[0] == pytest.approx(share[1], rel=0.15)
    assert 0.08 < share[1] < 0.25


def test_reflection_keeps_draws_off_the_ends():
    space = Space([Variable.grid("x", 0, 40, 1)])
    rng = np.random.default_rng(5)
    landed = np.array([propose(space, rng, (20,), 0.5)[0] for _ in range(20000)])
    ends = np.mean(np.isin(landed, (0, 40)))
    beside = np.mean(np.isin(landed, (1, 39)))
    assert ends < 0.08
    assert ends == pytest.approx(beside, rel=0.3)

    # clipping the same draws piles half of them on the ends
    rng = np.random.default_rng(5)
    clipped = [space.clip([20 + 0.5 * 40 * cauchy_step(rng, 1)[0]])[0] for _ in range(20000)]
    assert np.mean(np.isin(clipped, (0, 40))) > 0.4


def test_reflection_folds_at_the_outer_cell_edges():
    space = Space([Variable.grid("x", 0, 4, 1)])
    assert [space.reflect([value])[0] for value in (-0.4, -0.6, -1.6, 4.4, 4.6, 5.6, 9.6, 10.6)] == \
        [0, 0, 1, 4, 4, 3, 0, 1]


# ---------------------------------------------------------------------------
# Schedule and Metropolis test
# ---------------------------------------------------------------------------

def test_k_advances_per_draw(tmp_path):
    assert [temperature(6.0, step) for step in (1, 2, 3, 4, 6)] == pytest.approx([6.0, 3.0, 2.0, 1.5, 1.0])

    # every candidate is one step, so a batch of 4 takes steps 1-4, then 5-8
    space = Space([Variable.grid("x", 0, 4000, 1)])
    history = History(tmp_path / "history.csv", space.names)
    found = anneal(space, lambda points: [abs(point["x"] - 1700) for point in points], {"x": 0}, seed=2,
                   max_evaluations=33, batch=4, t0=0.3, history=history)
    _, rows = read(tmp_path / "history.csv")
    steps = [int(row["step"]) for row in rows]
    assert steps[:5] == [0, 1, 2, 3, 4]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))
    assert found.steps >= steps[-1] >= 32
    for row in rows[1:]:
        assert float(row["temperature"]) == pytest.approx(0.3 / int(row["step"]), rel=1e-5)


def test_every_candidate_of_a_batch_meets_the_metropolis_test(tmp_path):
    space = Space([Variable.grid("x", 0, 4000, 1)])
    history = History(tmp_path / "history.csv", space.names)
    anneal(space, lambda points: [abs(point["x"] - 3100) for point in points], {"x": 0}, seed=9,
           max_evaluations=81, batch=8, cost_scale=1e-12, history=history)
    _, rows = read(tmp_path / "history.csv")
    assert len(rows) == 81

    # replayed in draw order against the point current at each draw, with no uphill move
    current = float(rows[0]["cost"])
    for row in rows[1:]:
        cost = float(row["cost"])
        assert row["accepted"] == ("yes" if cost <= current else "no")
        current = min(current, cost)

    # more than one candidate of a batch can be taken
    taken = [sum(row["accepted"] == "yes" for row in rows[start:start + 8]) for start in range(1, 81, 8)]
    assert max(taken) >= 2


# ---------------------------------------------------------------------------
# Annealing on a multimodal grid
# ---------------------------------------------------------------------------

def rastrigin(point):
    x = (np.array([point["a"], point["b"]]) - np.array([7, -5])) / 4.0
    return float(np.sum(x ** 2 + 10.0 * (1.0 - np.cos(2.0 * np.pi * x))))


def test_anneal_finds_rastrigin_minimum(tmp_path):
    space = Space([Variable.grid("a", -20, 20, 1), Variable.grid("b", -20, 20, 1)])
    seen = []

    def evaluate(points):
        seen.extend(points)
        return [rastrigin(point) for point in points]

    history = History(tmp_path / "history.csv", space.names)
    found = anneal(space, evaluate, {"a": -18, "b": 18}, seed=3, max_evaluations=400, history=history)
    assert found.best_point == {"a": 7, "b": -5}
    assert found.best_cost == 0.0
    assert found.evaluations == len(seen) <= 400
    assert all(point == space.snap(point) for point in seen)

    # after step 50 no uphill move of 2 cost units or more is taken
    _, rows = read(tmp_path / "history.csv")
    current = float(rows[0]["cost"])
    for row in rows[1:]:
        if row["accepted"] == "yes":
            if int(row["step"]) > 50:
                assert float(row["cost"]) - current < 2.0
            current = float(row["cost"])

    # a greedy walk from the same start stops in a local minimum
    greedy = anneal(space, evaluate, {"a": -18, "b": 18}, seed=3, max_evaluations=400, t0=0.01, cost_scale=1e-9)
    assert greedy.best_cost >= 1.0


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

def test_difference_is_central_or_one_sided():
    assert difference([(1.0, 2.0), (2.0, 5.0), (3.0, 10.0)]) == pytest.approx(4.0)
    assert difference([(0.0, 2.0), (0.0, 2.0), (1.0, 5.0)]) == pytest.approx(3.0)
    assert difference([(3.0, 8.0), (4.0, 5.0), (4.0, 5.0)]) == pytest.approx(-3.0)
    assert difference([(1.0, None), (2.0, 5.0), (3.0, 10.0)]) == pytest.approx(5.0)
    assert difference([(1.0, 2.0), (2.0, 5.0), (3.0, None)]) == pytest.approx(3.0)
    assert difference([(1.0, None), (2.0, None), (3.0, None)]) is None
    assert difference([(1.0, [0.0, 4.0]), (2.0, [1.0, 1.0]), (3.0, [6.0, 0.0])]) == pytest.approx([3.0, -2.0])


def bench(point):
    """Cost and one margin: the optimum under w + 4 l <= 14 is w = 9, l = 1.25."""
    cost = (point["w"] - 16) ** 2 / 4 + 20 * (point["l"] - 1.6) ** 2 + (point["nf"] - 8) ** 2
    return Result(cost, {"room": 14 - point["w"] - 4 * point["l"]})


def test_refine_reaches_the_constrained_optimum(tmp_path):
    space = sizing_space(relax=True)
    seen = []

    def evaluate(points):
        seen.extend(points)
        return [bench(point) for point in points]

    history = History(tmp_path / "history.csv", space.names)
    start = {"w": 2.0, "nf": 3, "l": 0.25}
    found = refine(space, evaluate, start, history=history, constraints=lambda figures: np.array([figures["room"]]))

    # within one grid step of the optimum, w on a 0.5 grid and l between 1.0 and 1.4
    width, length = space.variables[0], space.variables[2]
    assert abs(width.position(found.solution["w"]) - width.position(9.0)) <= 1.0
    assert abs(length.position(found.solution["l"]) - length.position(1.25)) <= 1.0
    assert 1 <= found.iterations <= 10
    assert len(found.gradients) == found.iterations

    # the returned point is the rounded trust-constr result, simulated
    assert found.point == space.snap(found.solution)
    assert found.point["w"] in (8.5, 9.0, 9.5) and found.point["l"] in (1.0, 1.4) and found.point["nf"] == 3
    assert found.cost == pytest.approx(bench(found.point).cost)
    assert found.relaxed_cost <= found.cost and bench(found.relaxed_point).figures["room"] >= 0

    # the iterates cross several grid cells
    _, rows = read(tmp_path / "history.csv")
    cells = {space.index({name: float(row[name]) for name in space.names}) for row in rows if row["phase"] == "refine"}
    assert len(cells) >= 4
    assert rows[-1]["phase"] == "refine" and rows[-1]["accepted"] == "yes"

    # only the relaxed variables leave the grid, and the finger count stays put
    assert all(point["nf"] == 3 for point in seen)
    assert any(point["w"] not in width.values for point in seen)
    assert any(point["l"] not in length.values for point in seen)


# trust-constr's interior-point method never leaves a start that lies on a
# bound kept feasible, so a start at the grid's end must still move.
def test_refine_leaves_a_start_on_the_grid_end(tmp_path):
    space = sizing_space(relax=True)

    def evaluate(points):
        return [bench(point) for point in points]

    start = {"w": 1.0, "nf": 3, "l": 0.13}
    found = refine(space, evaluate, start, history=History(tmp_path / "history.csv", space.names),
                   constraints=lambda figures: np.array([figures["room"]]))
    width, length = space.variables[0], space.variables[2]
    assert width.position(found.solution["w"]) - width.position(1.0) >= 4
    assert length.position(found.solution["l"]) - length.position(0.13) >= 2
    assert found.cost < bench(start).cost


def test_refine_holds_every_variable_on_the_grid_unless_relaxed():
    space = sizing_space(relax=False)
    seen = []

    def evaluate(points):
        seen.extend(points)
        return [bench(point) for point in points]

    found = refine(space, evaluate, {"w": 2.0, "nf": 3, "l": 0.25})
    assert found.point == {"w": 2.0, "nf": 3, "l": 0.25}
    assert found.iterations == 0
    assert all(point == space.snap(point) for point in seen)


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
    space = Space([Variable.grid("w", 1.0, 10.0, 0.5, relax=True), Variable.grid("nf", 1, 8, 1)])
    broken = {"w": 6.0, "nf": 4}
    calls = []

    def evaluate(points):
        calls.extend(points)
        results = []
        for point in points:
            cost = math.nan if point == broken else abs(point["w"] - 6.0) + abs(point["nf"] - 4)
            figures = {"ss_3v0_85": {"gain_db": 60.0 - cost}, "tt_3v3_27": {"gain_db": 70.0 - cost}}
            results.append(Result(cost, figures, met=cost < 1.0))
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
    assert all(float(row["cost"]) == PENALTY and row["met"] == "0" for row in failed)
    assert annealed.best_point != broken and annealed.best_cost >= 0.5
    assert {row["met"] for row in rows} == {"0", "1"}

    # the refined point is the rounded result even where it then fails to simulate
    assert refined.point == space.snap(refined.solution)
    assert refined.cost == PENALTY or refined.cost == pytest.approx(abs(refined.point["w"] - 6) + abs(refined.point["nf"] - 4))

    # a batch that raises fails every point in it
    def raises(points):
        raise RuntimeError("ngspice crashed")

    history = History(tmp_path / "crash.csv", space.names)
    crashed = anneal(space, raises, {"w": 1.0, "nf": 1}, seed=4, max_evaluations=9, history=history)
    _, rows = read(tmp_path / "crash.csv")
    assert len(rows) == crashed.evaluations == crashed.failed == 9
    assert {row["accepted"] for row in rows} == {"failed"}


def rows_of(costs, marks, phases=None, failed=()):
    rows = []
    for number, (cost, mark) in enumerate(zip(costs, marks)):
        phase = phases[number] if phases else "anneal"
        rows.append({"phase": phase, "cost": str(cost), "met": mark, "wall_s": f"{number * 0.5:.3f}",
                     "accepted": "failed" if number in failed else "no"})
    return rows


def test_run_summary_from_a_known_sequence():
    costs = [300 - number for number in range(250)]
    costs[40] = 5.0
    costs[120] = 1.0
    marks = ["0"] * 250
    marks[130] = "1"
    marks[170] = "1"
    phases = ["anneal"] * 200 + ["refine", "gradient"] * 25
    rows = rows_of(costs, marks, phases, failed={0})
    rows.append({"phase": "accept", "cost": "", "met": "", "wall_s": "812.000", "accepted": "no"})

    found = summary(rows)
    assert found["evaluations"] == "250"
    assert found["first_met"] == "131"
    assert found["best_after_50"] == "5"
    assert found["best_after_100"] == "5"
    assert found["best_after_200"] == "1"
    assert found["anneal_s"] == "99.5"
    assert found["refine_s"] == "124.5"
    assert found["accept_s"] == "812.0"


def test_run_summary_says_never_rather_than_zero():
    found = summary(rows_of([20, 12, 15], ["0", "0", "0"], failed={1}))
    assert found["first_met"] == "never"
    assert found["best_after_50"] == "not reached"
    assert found["refine_s"] == "not run"

    assert summary(rows_of([20, 12, 15], ["0", "", "0"]))["first_met"] == "unknown"
    assert summary(rows_of([9] * 60, ["0"] * 60, failed=set(range(60))))["best_after_50"] == "all failed"


def test_runs_file_keeps_one_line_per_run(tmp_path):
    space = Space([Variable.grid("x", 0, 10, 1)])
    for seed in (1, 2):
        history = History(tmp_path / "history.csv", space.names)
        anneal(space, lambda points: [Result(abs(point["x"] - 7), met=point["x"] == 7) for point in points],
               {"x": 0}, seed=seed, max_evaluations=8, batch=2, history=history)
    lines = (tmp_path / "runs.csv").read_text().splitlines()
    assert lines[0] == RUNS_HEADER
    runs = read_runs(tmp_path / "runs.csv")
    assert [run["run"] for run in runs] == ["1", "2"]
    assert all(run["evaluations"] == "8" for run in runs)

    # a runs file that is not the flow's own stops the run
    (tmp_path / "runs.csv").write_text(RUNS_HEADER + "\nrun,cost\n1,2\n")
    with pytest.raises(ValueError):
        History(tmp_path / "history.csv", space.names)
    (tmp_path / "runs.csv").write_text("run,evaluations\n")
    with pytest.raises(ValueError):
        History(tmp_path / "history.csv", space.names)


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

def test_limits_of_a_small_configuration():
    rows = limits.load(CASES / "sizing_rows.toml")
    assert rows.limit("phase_margin") == 57.5
    assert rows.limit("tracking_error") == 1.75
    assert rows.limit("psrr_vdd_rails") == 36
    assert rows.row("phase_margin").measure == "pm_deg"

    assert rows.holds("phase_margin", 57.5) and not rows.holds("phase_margin", 57.4)
    assert rows.holds("tracking_error", 1.75) and not rows.holds("tracking_error", 1.76)
    assert not rows.holds("phase_margin", math.nan)
    assert rows.margin("phase_margin", 60.0) == pytest.approx(2.5)
    assert rows.margin("phase_margin", 55.0) == pytest.approx(-2.5)
    assert rows.margin("tracking_error", 1.25) == pytest.approx(0.5)
    assert rows.margin("tracking_error", 2.0) == pytest.approx(-0.25)

    with pytest.raises(KeyError):
        rows.limit("dc_gain")
    with pytest.raises(ValueError):
        rows.limit("offset_before_trim")
    with pytest.raises(ValueError):
        rows.worst("offset_before_trim", [1.0, 2.0])


@pytest.mark.parametrize("name, values, worst", [
    ("phase_margin",   [58, 61],   58),
    ("phase_margin",   [61, 58],   58),
    ("tracking_error", [1.2, 1.9], 1.9),
    ("tracking_error", [1.9, 1.2], 1.9),
])
def test_worst_figure_of_a_row(name, values, worst):
    assert limits.worst(name, values) == worst
    assert limits.load(CASES / "sizing_rows.toml").worst(name, values) == worst


def test_worst_of_a_failed_figure_is_nan():
    assert math.isnan(limits.worst("phase_margin", [61, math.nan]))
    assert math.isnan(limits.worst("phase_margin", [math.nan, 61]))
    with pytest.raises(ValueError):
        limits.worst("phase_margin", [])


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        limits.load(tmp_path / "absent.toml")

    (tmp_path / "garbled.toml").write_text("[[spec]]\nname = \"dc_gain\nmin = 80\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        limits.load(tmp_path / "garbled.toml")

    (tmp_path / "includes.toml").write_text('include = "absent.limits.toml"\n')
    with pytest.raises(FileNotFoundError):
        limits.load(tmp_path / "includes.toml", root=tmp_path)

    (tmp_path / "words.toml").write_text('[[spec]]\nname = "dc_gain"\nfigure = "openloop.gain_db"\nmin = "80"\n')
    with pytest.raises(ValueError):
        limits.load(tmp_path / "words.toml")


def test_sizing_flow_reads_the_locked_limits():
    assert size.LIMITS == {"gain_db": 80, "pm_deg": 55, "psrr_db": 36, "settling_ns": 300, "iq_ma": 0.9,
                           "tracking_mv": 2, "gm_db": 10, "headroom_mv": 0, "gm_spread_pct": 20}


class Pool:
    """Stands in for the acceptance pool with figures chosen per job."""

    def __init__(self, figures):
        self.figures = figures

    def map(self, function, jobs):
        return [self.figures(job) for job in jobs]


PRINTED = {"openloop": {"gain_db": 95.0}, "psrr": {"psrr_vdd_db": 45.0, "psrr_gnd_db": 44.0},
           "tracking": {"tracking_mv": 1.2, "headroom_mv": 80.0, "gm_spread_pct": 8.0,
                        "iq_out_ratio": 1.5, "iout_low_ua": 60.0}, "function": {"error_mv": 1.0},
           "loop": {"pm_deg": 61.0, "gm_db": 14.0, "ugb_mhz": 9.0}, "settling": {"settling_ns": 200.0}, "quiescent": {"iq_ma": 0.7}}


@pytest.mark.parametrize("low_level", [0, 1])
def test_acceptance_check_picks_the_worst_level(low_level):
    def figures(job):
        corner, name, params, seed = job[2:]
        found = dict(PRINTED[name])
        if name == "loop" and corner == "ff_3v6_m40" and params["level"] == low_level:
            found["pm_deg"] = 54.0
        if name == "tracking" and seed == 7:
            found["tracking_mv"] = 1.9 if corner == "tt_3v3_27" else 1.3
        if name == "tracking" and seed == 9 and corner == "ss_3v0_85":
            found["tracking_mv"] = 2.3
        # The output current's spread is a row at typical only.
        if name == "tracking" and not seed and corner in ("ff_3v6_85", "tt_3v3_27"):
            found["iq_out_ratio"] = 2.4 if corner == "ff_3v6_85" else 1.9
        return found

    verdicts, worst = size.check(dict(size.START), Pool(figures))
    assert verdicts["ff_3v6_m40"] is False
    assert verdicts["ss_3v0_85 seed9"] is False
    assert all(held for key, held in verdicts.items() if key not in ("ff_3v6_m40", "ss_3v0_85 seed9"))
    assert worst["pm_deg@ff_3v6_m40"] == 54.0
    assert worst["pm_deg@tt_3v3_27"] == 61.0
    assert worst["tracking_mv@tt_3v3_27 mismatch"] == 1.9
    assert worst["tracking_mv@ss_3v0_85 mismatch"] == 2.3
    assert worst["tracking_mv@ff_3v6_85 mismatch"] == 1.3
    assert worst["iq_out_ratio@tt_3v3_27"] == 1.9
    assert "iq_out_ratio@ff_3v6_85" not in worst
    assert worst["psrr_gnd_db@ss_3v0_85"] == 44.0


# ---------------------------------------------------------------------------
# Drawing grid
# ---------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"
NETLISTS = Path(__file__).parent.parent / "build" / "netlist"


def test_off_grid_sizes_are_found_on_continuation_lines_too():
    found = sizes.off_grid((CASES / "grid_sizes.spice").read_text())
    assert found == [("XM2", "w", "0.8333u"), ("XM3", "l", "2.002u")]


def test_a_size_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="XM1"):
        sizes.off_grid((CASES / "grid_garbled.spice").read_text())


def test_every_netlisted_size_is_on_the_grid():
    paths = sorted(NETLISTS.glob("*.spice"))
    assert [path.stem for path in paths] == sorted(sizes.CELLS), "build the netlists first (make netlist)"
    for path in paths:
        assert sizes.off_grid(path.read_text()) == [], path.name


@pytest.mark.parametrize("seed", range(5))
def test_every_grid_point_of_the_space_draws_on_the_grid(seed):
    rng = np.random.default_rng(seed)
    point = {variable.name: variable.values[rng.integers(len(variable.values))] for variable in size.SPACE.variables}
    for cell, table in size.devices(point).items():
        for device, attributes in table.items():
            for key in ("w", "l"):
                if key in attributes:
                    nanometres = attributes[key] / 1e-9
                    assert nanometres / 5 == pytest.approx(round(nanometres / 5), abs=1e-6), (cell, device, key)


def test_mirror_splits_over_two_crossed_rows():
    mirror = next(variable for variable in size.SPACE.variables if variable.name == "mirror_fingers")
    assert min(mirror.values) >= 32
    for fingers in mirror.values:
        assert fingers % 6 == 0 and (fingers // 6) % 2 == 0, fingers


def test_start_and_committed_point_lie_on_the_grid():
    committed = json.loads((Path(__file__).parent.parent / "sizing" / "sizes.json").read_text())["point"]
    for point in (size.START, committed):
        assert size.SPACE.snap(point) == point
