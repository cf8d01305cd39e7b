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
    """A sized quantity and its legal values.

    relax marks a size that the circuit takes at any value between the ends
    of its grid (a width, a length, a capacitor side), so the refinement may
    simulate it off the grid. Finger counts, ratios and other integers stay
    on their values.
    """

    name: str
    values: tuple
    relax: bool = False

    def __post_init__(self):
        values = tuple(sorted(set(self.values)))
        if not values:
            raise ValueError(f"variable {self.name!r} has no legal value")
        object.__setattr__(self, "values", values)

    @classmethod
    def grid(cls, name, low, high, step, relax=False):
        """A variable on the multiples of step between low and high.

        The lowest legal value is never below low, so low carries the floor
        (minimum width, one finger, one unit of a ratio).
        """
        if step <= 0 or high < low:
            raise ValueError(f"variable {name!r}: empty grid {low}..{high} step {step}")
        first = math.ceil(low / step - 1e-9)
        last = math.floor(high / step + 1e-9)
        if all(isinstance(number, int) for number in (low, high, step)):
            return cls(name, tuple(count * step for count in range(first, last + 1)), relax)
        return cls(name, tuple(_tidy(count * step) for count in range(first, last + 1)), relax)

    @classmethod
    def choice(cls, name, values, relax=False):
        """A variable that takes the listed values; relaxed, any value between its ends."""
        return cls(name, tuple(values), relax)

    def nearest(self, value):
        """Index of the legal value nearest to value."""
        return int(np.argmin(np.abs(np.asarray(self.values, float) - float(value))))

    def at(self, position):
        """Value at a real index position, linear between neighbouring grid values."""
        return _tidy(np.interp(position, np.arange(len(self.values)), self.values))

    def position(self, value):
        """Real index position of a value inside the grid's ends."""
        return float(np.interp(value, self.values, np.arange(len(self.values))))


class Space:
    """Grid-legal design space; a point is {name: value}, an index is a tuple of ints."""

    def __init__(self, variables):
        self.variables = tuple(variables)
        self.names = [variable.name for variable in self.variables]
        if len(set(self.names)) != len(self.names):
            raise ValueError("variable names must be unique")
        self.upper = np.array([len(variable.values) - 1 for variable in self.variables])
        self.relaxed = np.array([variable.relax for variable in self.variables], bool)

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

    def reflect(self, coordinates):
        """Index tuple of real index coordinates folded back at the grid ends.

        Each grid value owns a cell one step wide, the end values included, and
        a coordinate beyond an outer cell edge is mirrored back at that edge.
        """
        width = self.upper + 1.0
        shifted = np.mod(np.asarray(coordinates, float) + 0.5, 2 * width)
        folded = np.where(shifted > width, 2 * width - shifted, shifted)
        return tuple(int(number) for number in np.clip(np.floor(folded), 0, self.upper))

    def point(self, index):
        """The {name: value} point of an index (real coordinates are rounded first)."""
        index = self.clip(index)
        return {variable.name: variable.values[number] for variable, number in zip(self.variables, index)}

    def snap(self, point):
        """The nearest legal point, as {name: value}."""
        return self.point(self.index(point))

    def coordinates(self, point):
        """Real index coordinates of a point: relaxed variables in between, the rest on the grid."""
        if isinstance(point, dict):
            point = [point[name] for name in self.names]
        return np.array([variable.position(value) if variable.relax else variable.nearest(value)
                         for variable, value in zip(self.variables, point)], float)

    def relaxed_point(self, coordinates):
        """{name: value} at real index coordinates; only relaxed variables leave the grid."""
        coordinates = np.clip(np.asarray(coordinates, float), 0, self.upper)
        return {variable.name: variable.at(position) if variable.relax else variable.values[int(np.rint(position))]
                for variable, position in zip(self.variables, coordinates)}


# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    """One evaluation; met is True when the evaluator found every row held, None when it cannot say."""

    cost: float
    figures: dict = dataclasses.field(default_factory=dict)
    failed: bool = False
    error: str = ""
    met: bool = None


def as_result(raw, penalty=PENALTY):
    """A Result from what evaluate returned for one point; a cost that is not finite fails it."""
    met = None
    if isinstance(raw, Result):
        if raw.failed:
            return Result(penalty, dict(raw.figures or {}), True, raw.error or "failed", False)
        cost, figures, met = raw.cost, raw.figures, raw.met
    elif isinstance(raw, tuple):
        cost, figures, *rest = raw
        met = rest[0] if rest else None
    else:
        cost, figures = raw, {}
    try:
        cost = float(cost)
    except (TypeError, ValueError):
        return Result(penalty, dict(figures or {}), True, f"cost is {cost!r}", False)
    if not math.isfinite(cost):
        return Result(penalty, dict(figures or {}), True, f"cost is {cost}", False)
    return Result(cost, dict(figures or {}), met=None if met is None else bool(met))


class Evaluator:
    """Caller's evaluate with a cache, a counter and failure handling.

    evaluate(points) takes a list of {name: value} points and returns one
    Result, (cost, figures), (cost, figures, met) or cost per point. A point
    whose cost is not a finite number is failed. If the whole call raises,
    every point of that batch is failed, so evaluate should catch per-point
    errors itself. A key is a grid index unless point is given to turn
    other keys into points.
    """

    def __init__(self, space, evaluate, penalty=PENALTY, point=None):
        self.space = space
        self.evaluate = evaluate
        self.penalty = penalty
        self.point = point or space.point
        self.cache = {}
        self.count = 0

    def run(self, keys):
        """Evaluate the keys not yet cached in one batch; returns the fresh ones."""
        fresh = list(dict.fromkeys(key for key in keys if key not in self.cache))
        if not fresh:
            return []
        self.count += len(fresh)
        try:
            raws = list(self.evaluate([self.point(key) for key in fresh]))
        except Exception as error:
            raws = [Result(math.nan, {}, True, f"{type(error).__name__}: {error}")] * len(fresh)
        if len(raws) != len(fresh):
            raise ValueError(f"evaluate returned {len(raws)} results for {len(fresh)} points")
        for key, raw in zip(fresh, raws):
            self.cache[key] = as_result(raw, self.penalty)
        return fresh


# ---------------------------------------------------------------------------
# Fast annealing
# ---------------------------------------------------------------------------

# T0 is in ranges of each variable. For the first ten or so draws the
# reflected steps spread over every range, by k = 100 the median move of an
# axis is a tenth of its range, and by k = 400 one step of a 41-value grid.
# The Metropolis temperature is cost_scale / k in cost units, so an uphill
# move of 3 units is taken with a probability of e^-3 at k = 5 and e^-30 at
# k = 50.
T0 = 10.0
COST_SCALE = 5.0


def temperature(t0, step):
    """Fast-annealing temperature T0 / k at step k = 1, 2, ..."""
    return t0 / step


def cauchy_step(rng, dimension):
    """One standard D-dimensional Cauchy vector, isotropic.

    A standard normal vector over the magnitude of an independent standard
    normal has the density of Severo et al., "Simulated Annealing to Improve
    Analog Integrated Circuit Design: Trade-Offs and Implementation Issues",
    sec. 2.2, eq. 4, whose T0 / k schedule rests on it. Every axis is a
    standard Cauchy variable, but the axes share one radius, so a long jump
    moves all of them at once.
    """
    return rng.standard_normal(dimension) / abs(rng.standard_normal())


def propose(space, rng, index, heat):
    """A grid index one Cauchy step of temperature heat away from index.

    heat is a fraction of each variable's range, so a variable with 5 values
    and one with 41 move the same share of their ranges.
    """
    step = heat * space.upper * cauchy_step(rng, len(space))
    candidate = space.reflect(np.asarray(index) + step)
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


def metropolis(rng, delta, heat):
    """Metropolis test of a cost change delta at temperature heat (cost units)."""
    return delta <= 0 or rng.random() < math.exp(-delta / heat)


@dataclasses.dataclass
class AnnealResult:
    best_point: dict
    best_cost: float
    best_figures: dict
    evaluations: int
    failed: int
    steps: int
    seconds: float
    best_met: bool = None


def anneal(space, evaluate, start, seed, max_evaluations=400, batch=8, t0=None, cost_scale=None,
           history=None, penalty=PENALTY, max_draws=None):
    """Fast simulated annealing from start; returns an AnnealResult.

    Each candidate is one step k of the schedule, drawn at T_k = t0 / k (a
    fraction of each range) and tested at the Metropolis temperature
    cost_scale / k. A batch draws its candidates around the point current
    when the batch begins and evaluates them in one call, then offers them
    to the Metropolis test in draw order, each against the point current at
    that moment, so a batch of b runs the same schedule as b serial steps
    except that its draws share one origin. A candidate that was simulated
    before is taken from the cache and still counts as a step, so the
    schedule cools on draws rather than on simulations. The run stops after
    max_evaluations fresh evaluations (the start included) or max_draws
    draws (20 per evaluation by default, for a space smaller than the budget).
    """
    t0 = T0 if t0 is None else t0
    cost_scale = COST_SCALE if cost_scale is None else cost_scale
    max_draws = 20 * max_evaluations if max_draws is None else max_draws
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

    draws = 0
    while evaluator.count < max_evaluations and draws < max_draws:
        room = min(batch, max_evaluations - evaluator.count)
        origin = current
        drawn = []
        for _ in range(room):
            draws += 1
            heat = temperature(t0, draws)
            drawn.append((draws, heat, propose(space, rng, origin, heat)))
        fresh = set(evaluator.run([candidate for _, _, candidate in drawn]))

        # Metropolis in draw order
        for step, heat, candidate in drawn:
            result = evaluator.cache[candidate]
            taken = not result.failed and metropolis(rng, result.cost - current_cost, cost_scale * heat / t0)
            if taken:
                current, current_cost = candidate, result.cost
                if evaluator.cache[best].failed or current_cost < evaluator.cache[best].cost:
                    best = current
            if history and candidate in fresh:
                fresh.discard(candidate)
                verdict = "failed" if result.failed else "yes" if taken else "no"
                history.write("anneal", step, heat, space.point(candidate), result, verdict)

    seconds = time.perf_counter() - began
    failed = sum(result.failed for result in evaluator.cache.values())
    log.info("anneal: %d evaluations (%d failed) in %d draws, %.1f s wall", evaluator.count, failed, draws, seconds)
    found = evaluator.cache[best]
    return AnnealResult(space.point(best), found.cost, found.figures, evaluator.count, failed, draws, seconds,
                        found.met)
