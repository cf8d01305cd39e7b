# ---------------------------------------------------------------------------
# refine.py    Trust-region refinement and corner acceptance
# ---------------------------------------------------------------------------

import dataclasses
import logging
import time

import numpy as np
from scipy.optimize import Bounds, NonlinearConstraint, minimize

from davit.anneal import PENALTY, Evaluator, Result

log = logging.getLogger("davit.sizing")

INSIDE = 0.25


# ---------------------------------------------------------------------------
# One-step differences
# ---------------------------------------------------------------------------

def probes(position, top):
    """Positions one grid step below and above position, held inside 0 .. top."""
    return max(position - 1.0, 0.0), min(position + 1.0, float(top))


def difference(samples):
    """Slope per grid step from [(position, value or None)] of minus, centre and plus.

    Central where both probes hold a value, forward or backward at a grid end
    or beside a failed probe, as in Pehl et al., "A Random and Pseudo-Gradient
    Approach for Analog Circuit Sizing with Non-Uniformly Discretized
    Parameters", sec. III.A, eq. 12. Values may be arrays (one per row).
    Without a pair of distinct positions that both hold a value, it is None.
    """
    (low, below), (middle, centre), (high, above) = samples
    for (left, first), (right, second) in (((low, below), (high, above)),
                                           ((middle, centre), (high, above)),
                                           ((low, below), (middle, centre))):
        if first is not None and second is not None and right > left:
            return (np.asarray(second, float) - np.asarray(first, float)) / (right - left)
    return None


# ---------------------------------------------------------------------------
# Trust-constr refinement
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class RefineResult:
    point: dict
    cost: float
    figures: dict
    gradients: list
    iterations: int
    evaluations: int
    seconds: float
    message: str
    met: bool = None
    solution: dict = None
    relaxed_point: dict = None
    relaxed_cost: float = None


def refine(space, evaluate, start, max_iterations=10, history=None, penalty=PENALTY, constraints=None):
    """Refine start with trust-constr on the relaxed sizes; returns a RefineResult.

    Relaxed variables move continuously in grid-step units and are simulated
    off the grid. Every other variable is held at its grid value of start.
    The gradient of the cost, and the jacobian of constraints(figures) when
    it is given, come from probes one grid step either side of each iterate.
    constraints(figures) returns a 1-D array of margins that must be >= 0.

    point is trust-constr's result (solution) rounded to the grid and then
    simulated, unless a probe already stood there. It is what the caller
    accepts or rejects. relaxed_point is the
    cheapest relaxed point evaluated that held every constraint, kept for
    the record. gradients holds the norm of the cost gradient at each
    iteration.
    """
    began = time.perf_counter()
    if history:
        history.start("refine")
        history.start("gradient")
    free = np.flatnonzero(space.relaxed & (space.upper > 0))
    base = space.coordinates(space.snap(start))
    # The interior-point method cannot step off a bound that is kept
    # feasible, so a relaxed start at a grid end begins a quarter step inside.
    base[free] = np.clip(space.coordinates(start)[free], INSIDE, space.upper[free] - INSIDE)
    evaluator = Evaluator(space, evaluate, penalty, point=space.relaxed_point)
    state = {"iteration": 0, "margins": {}}
    gradients = []

    def key(x):
        coordinates = base.copy()
        coordinates[free] = np.clip(x, 0, space.upper[free])
        return tuple(float(number) for number in np.round(coordinates, 9))

    def margins(point):
        if point not in state["margins"]:
            result = evaluator.cache[point]
            if constraints is None:
                found = np.zeros(0)
            elif result.failed:
                found = None
            else:
                found = np.atleast_1d(np.asarray(constraints(result.figures), float))
                if found.ndim != 1 or not np.all(np.isfinite(found)):
                    raise ValueError(f"constraints gave {found!r}, not a 1-D array of finite margins")
            state["margins"][point] = found
        return state["margins"][point]

    def run(points, phase, verdict="no"):
        for point in evaluator.run(points):
            result = evaluator.cache[point]
            margins(point)
            if history:
                history.write(phase, state["iteration"], None, space.relaxed_point(point), result,
                              "failed" if result.failed else verdict)

    # Trust-constr calls the cost, the margins and their slopes separately at
    # each x, so all four read one cache: the iterate alone for a trial step,
    # and its probes only when a slope is asked for.
    def centre(x):
        point = key(x)
        run([point], "refine")
        return point

    def slopes(x):
        middle = centre(x)
        around = []
        for number, axis in enumerate(free):
            low, high = probes(x[number], space.upper[axis])
            shifted = []
            for position in (low, high):
                moved = np.array(x, float)
                moved[number] = position
                shifted.append((position, key(moved)))
            around.append(shifted)
        run([point for shifted in around for _, point in shifted], "gradient")

        def value(point, part):
            result = evaluator.cache[point]
            if result.failed:
                return None
            return result.cost if part == "cost" else margins(point)

        # A variable whose probes all failed gets no slope
        found = {}
        for part, empty in (("cost", 0.0), ("margins", np.zeros(count))):
            rows = []
            for number, ((low, minus), (high, plus)) in enumerate(around):
                slope = difference([(low, value(minus, part)), (x[number], value(middle, part)), (high, value(plus, part))])
                rows.append(empty if slope is None else slope)
            found[part] = np.array(rows, float)
        return found

    def cost(x):
        return evaluator.cache[centre(x)].cost

    def gradient(x):
        return slopes(x)["cost"]

    def held(x):
        found = margins(centre(x))
        return found if found is not None else np.full(count, -penalty)

    def jacobian(x):
        return slopes(x)["margins"].reshape(free.size, count).T

    def callback(intermediate_result):
        state["iteration"] += 1
        gradients.append(float(np.linalg.norm(gradient(intermediate_result.x))))

    # Measure at start
    origin = centre(base[free])
    if evaluator.cache[origin].failed:
        raise RuntimeError(f"refine: the start point fails ({evaluator.cache[origin].error})")
    count = margins(origin).size
    solution = base[free]
    message = "no relaxed variable"
    if free.size:
        options = {"maxiter": max_iterations, "initial_tr_radius": 2.0, "verbose": 0}
        extra = {}
        if count:
            extra["constraints"] = NonlinearConstraint(held, 0.0, np.inf, jac=jacobian)
        found = minimize(cost, base[free], method="trust-constr", jac=gradient,
                         bounds=Bounds(np.zeros(free.size), space.upper[free].astype(float), keep_feasible=True),
                         callback=callback, options=options, **extra)
        solution, message = found.x, found.message

    # Round the solution to the grid and simulate it there
    relaxed = space.relaxed_point(key(solution))
    rounded = space.snap(relaxed)
    point = key(space.coordinates(rounded)[free])
    run([point], "refine", "yes")
    result = evaluator.cache[point]

    # Cheapest relaxed point that held every constraint
    kept = [point for point, found in evaluator.cache.items()
            if not found.failed and margins(point) is not None and np.all(margins(point) >= 0)]
    cheapest = min(kept, key=lambda point: evaluator.cache[point].cost) if kept else None

    seconds = time.perf_counter() - began
    log.info("refine: %d iterations, %d evaluations, %.1f s wall, %s", len(gradients), evaluator.count, seconds, message)
    return RefineResult(rounded, result.cost, result.figures, gradients, len(gradients), evaluator.count, seconds,
                        str(message), result.met, relaxed,
                        space.relaxed_point(cheapest) if cheapest else None,
                        evaluator.cache[cheapest].cost if cheapest else None)


# ---------------------------------------------------------------------------
# Acceptance
# ---------------------------------------------------------------------------

def accept(space, point, check, history=None, step=1):
    """Snap point to the grid and check it; returns (passed, reasons).

    check(point) returns {corner: bool}, True when every row holds at that
    corner (a mismatch seed can be its own entry). A point is accepted only
    when every entry holds, because rounding a relaxed optimum can lose a
    corner that the relaxed point met (Pehl et al., sec. IV.A).
    """
    snapped = space.snap(point)
    if history:
        history.start("accept")
    try:
        verdicts = dict(check(snapped))
        reasons = [f"misses {name}" for name, held in verdicts.items() if not held]
        if not verdicts:
            reasons = ["no corner was checked"]
    except Exception as error:
        verdicts, reasons = {}, [f"check raised {type(error).__name__}: {error}"]
    passed = not reasons
    if history:
        figures = {f"pass@{name}": bool(held) for name, held in verdicts.items()}
        history.write("accept", step, None, snapped, Result(None, figures), "yes" if passed else "no")
    return passed, reasons
