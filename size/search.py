# ==============================================================================
# search.py -- grid cost, adaptive annealing and pattern search
# ==============================================================================

import math

import numpy as np

# Cost of a point whose simulation failed; far above any figure's miss
FAILED = 1.0e3


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

def violation(value, bound):
    if bound.sense == 'min':
        miss = (bound.bound - value) / abs(bound.bound)
    else:
        miss = (value - bound.bound) / abs(bound.bound)
    return max(miss, 0.0)


def cost(corners, bounds):
    """Weighted squared misses, each figure at its worst corner."""
    total = 0.0
    for bound in bounds:
        worst = 0.0
        for figures in corners:
            value = figures.get(bound.figure)
            if value is None or not math.isfinite(value):
                return FAILED
            worst = max(worst, violation(value, bound))
        total += bound.weight * worst ** 2
    return total


# ------------------------------------------------------------------------------
# Counted, cached evaluation
# ------------------------------------------------------------------------------

class Budget:
    """Evaluates batches of grid points through `batch(points, limits)`.

    `batch` returns one (cost, complete) pair a point. A point may stop early
    once its cost passes its limit, and its cost is then a lower bound.
    """

    def __init__(self, batch, budget):
        self.batch = batch
        self.budget = budget
        self.used = 0
        self.cache = {}
        self.best = None

    def left(self):
        return self.budget - self.used

    def __call__(self, points, limit=math.inf):
        points = [tuple(int(value) for value in point) for point in points]
        wanted = []
        for point in points:
            known = self.cache.get(point)
            if known is None or (not known[1] and known[0] <= limit):
                if point not in wanted:
                    wanted.append(point)
        wanted = wanted[:max(self.left(), 0)]
        if wanted:
            results = self.batch(wanted, [limit] * len(wanted))
            self.used += len(wanted)
            for point, (value, complete) in zip(wanted, results):
                self.cache[point] = (value, complete)
                if complete and (self.best is None or value < self.best[1]):
                    self.best = (point, value)
        return [self.cache.get(point, (math.inf, False)) for point in points]


# ------------------------------------------------------------------------------
# Adaptive simulated annealing
# ------------------------------------------------------------------------------

def generate(rng, current, counts, temperature):
    """Ingber's generating distribution on each normalised axis, then the grid."""
    point = list(current)
    for axis, count in enumerate(counts):
        if count < 2:
            continue
        here = current[axis] / (count - 1)
        for _ in range(20):
            u = rng.random()
            step = math.copysign(temperature * ((1 + 1 / temperature) ** abs(2 * u - 1) - 1), u - 0.5)
            if 0.0 <= here + step <= 1.0:
                point[axis] = int(round((here + step) * (count - 1)))
                break
    if point == list(current):
        movable = [axis for axis, count in enumerate(counts) if count > 1]
        axis = movable[rng.integers(len(movable))]
        step = 1 if rng.random() < 0.5 else -1
        if not 0 <= current[axis] + step < counts[axis]:
            step = -step
        point[axis] = current[axis] + step
    return tuple(point)


def anneal(budget, start, counts, evaluations, rng, batch=8, quench=None,
           t_start=0.5, t_end=1e-3, reanneal=10, log=None):
    """Adaptive annealing for `evaluations` points from `start`.

    Each step draws `batch` points around the current one and offers the
    cheapest to the Metropolis test. The generating temperature falls as
    exp(-c k^(Q/D)) and reaches t_end at the last point. A few hundred points
    in 15 dimensions are far too few for Q = 1, so Q defaults to D, which
    quenches the schedule to a plain exponential. The acceptance temperature
    follows the same law from the spread of the first batch, and every
    `reanneal` acceptances it is rescaled to the best cost found, so it keeps
    pace as the cost falls by decades.
    """
    dimension = len(counts)
    power = (dimension if quench is None else quench) / dimension
    stop = budget.used + evaluations
    steps = max(evaluations, 2)
    c_gen = math.log(t_start / t_end) / steps ** power

    current = tuple(start)
    current_cost = budget([current])[0][0]
    temperature_acc = None
    acc_scale = None
    c_acc = c_gen
    k_gen = k_acc = accepted = 0

    while budget.used < stop and budget.left() > 0:
        t_gen = t_start * math.exp(-c_gen * k_gen ** power)
        if temperature_acc is None:
            limit = math.inf
        else:
            limit = current_cost + 5 * temperature_acc
        size = min(batch, stop - budget.used, budget.left())
        points = [generate(rng, current, counts, t_gen) for _ in range(size)]
        results = budget(points, limit)
        k_gen += size

        if temperature_acc is None:
            spread = [abs(value - current_cost) for value, complete in results
                      if complete and value < FAILED]
            acc_scale = float(np.mean(spread)) if spread and np.mean(spread) > 0 else max(current_cost, 1e-6)
            temperature_acc = acc_scale

        complete = [(value, point) for point, (value, done) in zip(points, results) if done]
        draw = rng.random()
        if complete:
            value, point = min(complete)
            delta = value - current_cost
            if delta < 0 or math.exp(-delta / temperature_acc) >= draw:
                current, current_cost = point, value
                accepted += 1
                k_acc += 1
                if accepted % reanneal == 0 and budget.best is not None:
                    acc_scale = max(current_cost, 1e-9)
                    floor = max(budget.best[1], 1e-9)
                    k_acc = (math.log(acc_scale / floor) / c_acc) ** (1 / power) if floor < acc_scale else 0
        temperature_acc = acc_scale * math.exp(-c_acc * k_acc ** power)
        if log:
            log('anneal %d: cost %.4g, best %.4g, t_gen %.3g, t_acc %.3g'
                % (budget.used, current_cost, budget.best[1] if budget.best else math.inf,
                   t_gen, temperature_acc))
    return budget.best


# ------------------------------------------------------------------------------
# Pattern search
# ------------------------------------------------------------------------------

def explore(budget, base, base_cost, counts, steps):
    """Try every axis up and down by its step, then all gains together."""
    trials = []
    for axis, step in enumerate(steps):
        for sign in (1, -1):
            value = base[axis] + sign * step
            if 0 <= value < counts[axis]:
                point = list(base)
                point[axis] = value
                trials.append((axis, tuple(point)))
    results = budget([point for _, point in trials], base_cost)

    better = {}
    for (axis, point), (value, complete) in zip(trials, results):
        if complete and value < base_cost and (axis not in better or value < better[axis][0]):
            better[axis] = (value, point)
    if not better:
        return base, base_cost

    best_value, best_point = min(better.values())
    if len(better) > 1:
        joined = list(base)
        for axis, (_, point) in better.items():
            joined[axis] = point[axis]
        value, complete = budget([tuple(joined)], best_value)[0]
        if complete and value < best_value:
            return tuple(joined), value
    return best_point, best_value


def pattern_search(budget, start, counts, first_step=None, log=None):
    """Hooke and Jeeves on the grid with a step of its own for each axis."""
    if first_step is None:
        first_step = [max(1, (count - 1) // 8) for count in counts]
    steps = list(first_step)
    base = tuple(start)
    base_cost = budget([base])[0][0]

    while budget.left() > 0:
        point, value = explore(budget, base, base_cost, counts, steps)
        if value < base_cost:
            while budget.left() > 0:
                direction = [new - old for new, old in zip(point, base)]
                base, base_cost = point, value
                ahead = tuple(min(max(p + d, 0), c - 1) for p, d, c in zip(point, direction, counts))
                ahead_cost = budget([ahead])[0][0]
                point, value = explore(budget, ahead, ahead_cost, counts, steps)
                if value >= base_cost:
                    break
            if log:
                log('pattern %d: cost %.4g, steps %s' % (budget.used, base_cost, steps))
            continue
        if all(step == 1 for step in steps):
            break
        steps = [max(1, step // 2) for step in steps]
        if log:
            log('pattern %d: cost %.4g, steps %s' % (budget.used, base_cost, steps))
    return base, base_cost
