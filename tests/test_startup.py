# ==============================================================================
# test_startup.py -- start-up time from held samples
# ==============================================================================

import numpy as np

from conftest import CASES, measure

PERIOD = 50e-9
STEP = 0.1e-9


def sampled_wave(values):
    """Held output stepping to values[k] during hold k; PH2 high in the second half of each period."""
    time = np.arange(0, PERIOD * len(values), STEP)
    index = np.minimum((time // PERIOD).astype(int), len(values) - 1)
    ph2 = np.where(time % PERIOD >= PERIOD / 2, 1.8, 0.0)
    vout = np.asarray(values)[index] * (ph2 > 0)
    return {"time": time, "vout": vout, "ph2": ph2}


def test_known_start(table):
    values = [0.1, 0.3, 0.39, 0.3995] + [0.4] * 10
    code, figures, _ = measure("startup.py", table(sampled_wave(values)), "--threshold", 0.9, "--expect", 0.4)
    assert code == 0
    # the fourth sample (index 3) is within 1 LSB; its hold ends at 4 periods
    assert abs(figures["startup_ns"] - 200) < 1


def test_late_excursion_counts(table):
    values = [0.4] * 6 + [0.38] + [0.4] * 6
    code, figures, _ = measure("startup.py", table(sampled_wave(values)), "--threshold", 0.9, "--expect", 0.4)
    assert code == 0 and abs(figures["startup_ns"] - 400) < 1


def test_no_start_fails(table):
    code, _, error = measure("startup.py", table(sampled_wave([0.0] * 12)), "--threshold", 0.9, "--expect", 0.4)
    assert code != 0 and "not near" in error


def test_still_moving_fails(table):
    values = [0.4 + 0.002 * (k % 2) for k in range(12)]
    code, _, error = measure("startup.py", table(sampled_wave(values)), "--threshold", 0.9, "--expect", 0.4)
    assert code != 0 and "still moving" in error


def test_missing_and_garbled_input_fail(tmp_path):
    assert measure("startup.py", tmp_path / "none.txt", "--threshold", 0.9, "--expect", 0.4)[0] != 0
    assert measure("startup.py", CASES / "garbled_wrdata.txt", "--threshold", 0.9, "--expect", 0.4)[0] != 0
