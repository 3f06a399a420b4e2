# ==============================================================================
# test_size_search.py -- tests of the sizing cost and the two search stages
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'size'))

import search  # noqa: E402
from grid import Bound  # noqa: E402

GAIN = Bound('gain_db', 'min', 81, 100)
NOISE = Bound('noise_uv', 'max', 140, 1)
PM_LOW = Bound('pm_deg', 'min', 65, 10)
PM_HIGH = Bound('pm_deg', 'max', 80, 10)


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

def test_met_bounds_cost_nothing():
    assert search.cost([{'gain_db': 81, 'noise_uv': 140}], [GAIN, NOISE]) == 0
    assert search.cost([{'pm_deg': 72}], [PM_LOW, PM_HIGH]) == 0


def test_known_misses():
    assert search.cost([{'gain_db': 79}], [GAIN]) == pytest.approx(100 * (2 / 81) ** 2)
    assert search.cost([{'noise_uv': 210}], [NOISE]) == pytest.approx(0.25)
    assert search.cost([{'pm_deg': 52}], [PM_LOW, PM_HIGH]) == pytest.approx(10 * 0.2 ** 2)
    assert search.cost([{'pm_deg': 96}], [PM_LOW, PM_HIGH]) == pytest.approx(10 * 0.2 ** 2)


@pytest.mark.parametrize('corners', [
    [{'gain_db': 78, 'noise_uv': 150}, {'gain_db': 80, 'noise_uv': 170}],
    [{'gain_db': 80, 'noise_uv': 170}, {'gain_db': 78, 'noise_uv': 150}],
])
def test_worst_corner_in_either_order(corners):
    expected = 100 * (3 / 81) ** 2 + (30 / 140) ** 2
    assert search.cost(corners, [GAIN, NOISE]) == pytest.approx(expected)


@pytest.mark.parametrize('bounds', [[GAIN, NOISE], [NOISE, GAIN]])
def test_larger_miss_costs_more(bounds):
    small = {'gain_db': 80, 'noise_uv': 150}
    large = {'gain_db': 78, 'noise_uv': 150}
    assert search.cost([large], bounds) > search.cost([small], bounds) > 0
    near = {'gain_db': 81, 'noise_uv': 145}
    far = {'gain_db': 81, 'noise_uv': 175}
    assert search.cost([far], bounds) > search.cost([near], bounds) > 0


def test_missing_or_bad_figure_fails():
    assert search.cost([{'gain_db': 85}], [GAIN, NOISE]) == search.FAILED
    assert search.cost([{'gain_db': 85, 'noise_uv': math.nan}], [GAIN, NOISE]) == search.FAILED
    assert search.cost([{'gain_db': 85, 'noise_uv': 100}, {}], [GAIN, NOISE]) == search.FAILED


# ------------------------------------------------------------------------------
# Search on plain grid costs
# ------------------------------------------------------------------------------

COUNTS = [21, 21, 21, 21]
TARGET = (13, 4, 17, 9)


def bowl(point):
    return sum(((value - target) / 20) ** 2 for value, target in zip(point, TARGET))


def bumpy(point):
    # a bowl with a ripple of five grid steps, in whose wells pattern search
    # from the far corner stalls
    return bowl(point) + 0.05 * sum(1 - math.cos(2 * math.pi * (value - target) / 5)
                                    for value, target in zip(point, TARGET))


def plain(function):
    def batch(points, limits):
        return [(function(point), True) for point in points]
    return batch


def test_budget_counts_and_caches():
    budget = search.Budget(plain(bowl), 5)
    budget([(0, 0, 0, 0), (0, 0, 0, 0), (1, 0, 0, 0)])
    assert budget.used == 2
    budget([(1, 0, 0, 0)])
    assert budget.used == 2
    results = budget([(2, 0, 0, 0), (3, 0, 0, 0), (4, 0, 0, 0), (5, 0, 0, 0)])
    assert budget.used == 5
    assert results[-1] == (math.inf, False)


def test_partial_point_is_rerun_above_its_limit():
    calls = []

    def batch(points, limits):
        calls.append(limits[0])
        return [(2.0, False) if limit < 5 else (7.0, True) for limit in limits]

    budget = search.Budget(batch, 10)
    assert budget([(0,)], 1.0) == [(2.0, False)]
    assert budget([(0,)], 1.5) == [(2.0, False)]
    assert budget([(0,)], 9.0) == [(7.0, True)]
    assert calls == [1.0, 9.0]


def test_pattern_search_finds_bowl_minimum():
    budget = search.Budget(plain(bowl), 2000)
    point, value = search.pattern_search(budget, (0, 20, 0, 20), COUNTS)
    assert point == TARGET and value == 0
    assert budget.used < 400


@pytest.mark.parametrize('seed', range(1, 6))
def test_anneal_reaches_bowl_minimum(seed):
    # the annealing's wide steps stop it within one grid step, and pattern
    # search from there finishes the job
    budget = search.Budget(plain(bowl), 800)
    point, _ = search.anneal(budget, (0, 20, 0, 20), COUNTS, 600, np.random.default_rng(seed))
    assert max(abs(value - target) for value, target in zip(point, TARGET)) <= 1
    point, value = search.pattern_search(budget, point, COUNTS)
    assert point == TARGET and value == 0


def test_anneal_then_pattern_finds_global_minimum():
    alone = search.Budget(plain(bumpy), 2000)
    stuck, stuck_cost = search.pattern_search(alone, (0, 20, 0, 20), COUNTS)
    assert stuck != TARGET and stuck_cost > 0.01

    budget = search.Budget(plain(bumpy), 700)
    search.anneal(budget, (0, 20, 0, 20), COUNTS, 400, np.random.default_rng(1))
    point, value = search.pattern_search(budget, budget.best[0], COUNTS)
    assert point == TARGET and value == pytest.approx(0)


def test_same_seed_same_path():
    runs = []
    for _ in range(2):
        budget = search.Budget(plain(bumpy), 200)
        runs.append(search.anneal(budget, (0, 20, 0, 20), COUNTS, 200, np.random.default_rng(7)))
    assert runs[0] == runs[1]
