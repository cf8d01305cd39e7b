# ---------------------------------------------------------------------------
# anneal.py    Fast simulated annealing on a sizing grid
# ---------------------------------------------------------------------------

import dataclasses
import logging
import math
import time

import numpy as np

PENALTY = 1e9

log = logging.getLogger("davit.sizing")


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------

def _tidy(value):
    return float(f"{value:.12g}")


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    values: tuple

    def __post_init__(self):
        values = tuple(sorted(set(self.values)))
        if not values:
            raise ValueError(f"variable {self.name!r} has no legal value")
        object.__setattr__(self, "values", values)

    @classmethod
    def grid(cls, name, low, high, step):
        """A variable on the multiples of step between low and high.

        The lowest legal value is never below low, so low carries the floor
        (minimum width, one finger, one unit of a ratio).
        """
        if step <= 0 or high < low:
            raise ValueError(f"variable {name!r}: empty grid {low}..{high} step {step}")
        first = math.ceil(low / step - 1e-9)
        last = math.floor(high / step + 1e-9)
        if all(isinstance(number, int) for number in (low, high, step)):
            return cls(name, tuple(count * step for count in range(first, last + 1)))
        return cls(name, tuple(_tidy(count * step) for count in range(first, last + 1)))

    @classmethod
    def choice(cls, name, values):
        """A variable that takes exactly the listed values."""
        return cls(name, tuple(values))

    def nearest(self, value):
        """Index of the legal value nearest to value."""
        return int(np.argmin(np.abs(np.asarray(self.values, float) - float(value))))


class Space:
    """Grid-legal design space; a point is {name: value}, an index is a tuple of ints."""

    def __init__(self, variables):
        self.variables = tuple(variables)
        self.names = [variable.name for variable in self.variables]
        if len(set(self.names)) != len(self.names):
            raise ValueError("variable names must be unique")
        self.upper = np.array([len(variable.values) - 1 for variable in self.variables])

    def __len__(self):
        return len(self.variables)

    def index(self, point):
        """Index tuple of the grid point nearest to point (a dict or a sequence)."""
        if isinstance(point, dict):
            point = [point[name] for name in self.names]
        return tuple(variable.nearest(value) for variable, value in zip(self.variables, point))

    def clip(self, coordinates):
        """Index tuple nearest to real index coordinates, held inside the grid."""
        rounded = np.clip(np.rint(np.asarray(coordinates, float)), 0, self.upper)
        return tuple(int(number) for number in rounded)

    def point(self, index):
        """The {name: value} point of an index (real coordinates are rounded first)."""
        index = self.clip(index)
        return {variable.name: variable.values[number] for variable, number in zip(self.variables, index)}

    def snap(self, point):
        """The nearest legal point, as {name: value}."""
        return self.point(self.index(point))


# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    cost: float
    figures: dict = dataclasses.field(default_factory=dict)
    failed: bool = False
    error: str = ""


def _result(raw, penalty):
    if isinstance(raw, Result):
        cost, figures = raw.cost, raw.figures
    elif isinstance(raw, tuple):
        cost, figures = raw
    else:
        cost, figures = raw, {}
    try:
        cost = float(cost)
    except (TypeError, ValueError):
        return Result(penalty, dict(figures or {}), True, f"cost is {cost!r}")
    if not math.isfinite(cost):
        return Result(penalty, dict(figures or {}), True, f"cost is {cost}")
    return Result(cost, dict(figures or {}))


class Evaluator:
    """Caller's evaluate with a cache, a counter and failure handling.

    evaluate(points) takes a list of {name: value} points and returns one
    Result, (cost, figures) or cost per point. A point whose cost is not a
    finite number is failed. If the whole call raises, every point of that
    batch is failed, so evaluate should catch per-point errors itself.
    """

    def __init__(self, space, evaluate, penalty=PENALTY):
        self.space = space
        self.evaluate = evaluate
        self.penalty = penalty
        self.cache = {}
        self.count = 0

    def run(self, indices):
        """Evaluate the indices not yet cached in one batch; returns the fresh ones."""
        fresh = list(dict.fromkeys(index for index in indices if index not in self.cache))
        if not fresh:
            return []
        self.count += len(fresh)
        try:
            raws = list(self.evaluate([self.space.point(index) for index in fresh]))
        except Exception as error:
            raws = [Result(math.nan, {}, True, f"{type(error).__name__}: {error}")] * len(fresh)
        if len(raws) != len(fresh):
            raise ValueError(f"evaluate returned {len(raws)} results for {len(fresh)} points")
        for index, raw in zip(fresh, raws):
            self.cache[index] = _result(raw, self.penalty)
        return fresh


# ---------------------------------------------------------------------------
# Fast annealing
# ---------------------------------------------------------------------------

def temperature(t0, step):
    """Fast-annealing temperature T0 / k at step k = 1, 2, ..."""
    return t0 / step


def cauchy_step(rng, scale, size):
    """Cauchy steps of the given scale, one per axis (an array of size floats)."""
    # Each axis draws its own Cauchy step. The joint d-dimensional form of
    # Severo et al., "Simulated Annealing to Improve Analog Integrated Circuit
    # Design", sec. 2.2, eq. 4, moves every axis at once on a long jump and
    # found the global minimum of a gridded test function less often.
    return scale * rng.standard_cauchy(size)


def propose(space, rng, index, scale):
    """A grid-legal index one Cauchy step away from index."""
    step = cauchy_step(rng, scale, len(space))
    candidate = space.clip(np.asarray(index) + step)
    if candidate != tuple(index):
        return candidate

    # A step that rounds to no move is turned into one grid step along its
    # largest component, so a cold annealer keeps probing neighbours.
    movable = space.upper > 0
    if not movable.any():
        return candidate
    axis = int(np.argmax(np.where(movable, np.abs(step), -1.0)))
    direction = 1 if step[axis] >= 0 else -1
    if not 0 <= index[axis] + direction <= space.upper[axis]:
        direction = -direction
    moved = list(index)
    moved[axis] += direction
    return tuple(moved)


@dataclasses.dataclass
class AnnealResult:
    best_point: dict
    best_cost: float
    best_figures: dict
    evaluations: int
    failed: int
    steps: int
    seconds: float


def anneal(space, evaluate, start, seed, max_evaluations=400, batch=8, t0=None, cost_scale=1.0,
           history=None, penalty=PENALTY):
    """Fast simulated annealing from start; returns an AnnealResult.

    Every step k draws batch Cauchy candidates of scale T_k = t0 / k grid steps
    around the current point, evaluates them in one call, and offers the best
    of them to a Metropolis test at temperature cost_scale * T_k. The run stops
    after max_evaluations fresh evaluations (the start included). t0 defaults
    to half the widest grid, in grid steps.
    """
    if t0 is None:
        t0 = max(1.0, space.upper.max() / 2)
    rng = np.random.default_rng(seed)
    evaluator = Evaluator(space, evaluate, penalty)
    began = time.perf_counter()
    if history:
        history.start("anneal")

    current = space.index(start)
    evaluator.run([current])
    first = evaluator.cache[current]
    if history:
        history.write("anneal", 0, t0, space.point(current), first, "failed" if first.failed else "yes")
    current_cost = math.inf if first.failed else first.cost
    best = current

    step = 0
    while evaluator.count < max_evaluations and step < max_evaluations:
        step += 1
        heat = temperature(t0, step)
        room = min(batch, max_evaluations - evaluator.count)
        candidates = [propose(space, rng, current, heat) for _ in range(room)]
        fresh = evaluator.run(candidates)

        # Metropolis on the best of the batch
        valid = [index for index in dict.fromkeys(candidates) if not evaluator.cache[index].failed]
        chosen = min(valid, key=lambda index: evaluator.cache[index].cost) if valid else None
        taken = False
        if chosen is not None:
            delta = evaluator.cache[chosen].cost - current_cost
            taken = delta <= 0 or rng.random() < math.exp(-delta / (cost_scale * heat))
        if taken:
            current, current_cost = chosen, evaluator.cache[chosen].cost
            if evaluator.cache[best].failed or current_cost < evaluator.cache[best].cost:
                best = current

        if history:
            for index in fresh:
                result = evaluator.cache[index]
                verdict = "failed" if result.failed else "yes" if taken and index == chosen else "no"
                history.write("anneal", step, heat, space.point(index), result, verdict)

    seconds = time.perf_counter() - began
    failed = sum(result.failed for result in evaluator.cache.values())
    log.info("anneal: %d evaluations (%d failed) in %d steps, %.1f s wall", evaluator.count, failed, step, seconds)
    found = evaluator.cache[best]
    return AnnealResult(space.point(best), found.cost, found.figures, evaluator.count, failed, step, seconds)
