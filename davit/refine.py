# ---------------------------------------------------------------------------
# refine.py    Trust-region refinement and corner acceptance
# ---------------------------------------------------------------------------

import dataclasses
import logging
import time
import warnings

import numpy as np
from scipy.optimize import Bounds, minimize

from davit.anneal import PENALTY, Evaluator, Result

log = logging.getLogger("davit.sizing")


# ---------------------------------------------------------------------------
# One-step gradient
# ---------------------------------------------------------------------------

def probes(space, index):
    """The index and its next neighbours, [index, minus_0, plus_0, minus_1, ...].

    A neighbour beyond the end of a grid is the index itself, as in Pehl et
    al., "A Random and Pseudo-Gradient Approach ...", sec. III.A, eq. 10-11.
    """
    found = [tuple(index)]
    for axis, top in enumerate(space.upper):
        for move in (-1, 1):
            neighbour = list(index)
            neighbour[axis] = min(max(index[axis] + move, 0), int(top))
            found.append(tuple(neighbour))
    return found


def difference(space, index, costs):
    """Gradient in cost per grid step from the costs of probes(space, index).

    Central where both neighbours exist, forward or backward at a grid end
    (Pehl et al., sec. III.A, eq. 12), zero on a variable with one value.
    """
    points = probes(space, index)
    gradient = np.zeros(len(space))
    for axis in range(len(space)):
        minus, plus = points[1 + 2 * axis], points[2 + 2 * axis]
        span = plus[axis] - minus[axis]
        if span:
            gradient[axis] = (costs[plus] - costs[minus]) / span
    return gradient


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


def refine(space, evaluate, start, max_iterations=10, history=None, penalty=PENALTY):
    """Refine start with trust-constr on the relaxed index space; returns a RefineResult.

    point is the lowest-cost grid point evaluated, so never worse than start.
    gradients holds the norm of the one-step gradient at each iteration.
    """
    evaluator = Evaluator(space, evaluate, penalty)
    began = time.perf_counter()
    if history:
        history.start("refine")
        history.start("gradient")
    free = np.flatnonzero(space.upper > 0)
    base = np.array(space.index(start), float)
    gradients = []
    state = {"iteration": 0, "best": None}

    def full(x):
        coordinates = base.copy()
        coordinates[free] = x
        return space.clip(coordinates)

    # A relaxed point is simulated at its snapped grid point, and the one-step
    # gradient there supplies the slope inside the cell. The cost seen by
    # trust-constr is therefore f(c) + g(c).(x - c) around the nearest grid
    # point c, which agrees with the jac it is given and keeps the trust-region
    # ratio meaningful, while no off-grid size is ever simulated.
    def measure(x):
        centre = full(x)
        wanted = probes(space, centre)
        fresh = evaluator.run(wanted)
        for index in fresh:
            result = evaluator.cache[index]
            best = state["best"]
            better = not result.failed and (best is None or result.cost < evaluator.cache[best].cost)
            if better:
                state["best"] = index
            if history:
                phase = "refine" if index == centre else "gradient"
                verdict = "failed" if result.failed else "yes" if better else "no"
                history.write(phase, state["iteration"], None, space.point(index), result, verdict)
        costs = {index: evaluator.cache[index].cost for index in wanted}
        gradient = difference(space, centre, costs)[free]
        return centre, costs[centre], gradient

    def cost(x):
        centre, value, gradient = measure(x)
        return value + float(gradient @ (x - np.asarray(centre, float)[free]))

    def slope(x):
        return measure(x)[2]

    def callback(intermediate_result):
        state["iteration"] += 1
        gradients.append(float(np.linalg.norm(slope(intermediate_result.x))))

    message = "no free variable"
    if free.size:
        # BFGS warns when two iterates share a grid cell and so the same
        # gradient. That is expected here, so the warning is silenced.
        with warnings.catch_warnings():
            warnings.filterwarnings("ignore", "delta_grad == 0.0", UserWarning)
            found = minimize(cost, base[free], method="trust-constr", jac=slope,
                             bounds=Bounds(np.zeros(free.size), space.upper[free].astype(float)),
                             callback=callback,
                             options={"maxiter": max_iterations, "initial_tr_radius": 2.0, "verbose": 0})
        message = found.message
        measure(found.x)
    else:
        measure(base[free])

    best = state["best"] or space.index(start)
    result = evaluator.cache.get(best, Result(penalty, {}, True))
    seconds = time.perf_counter() - began
    log.info("refine: %d iterations, %d evaluations, %.1f s wall", len(gradients), evaluator.count, seconds)
    return RefineResult(space.point(best), result.cost, result.figures, gradients, len(gradients),
                        evaluator.count, seconds, message)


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
