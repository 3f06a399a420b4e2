# ==============================================================================
# test_settle.py -- settling and tail measurement
# ==============================================================================

import numpy as np

from conftest import CASES, measure

STEP = 0.1e-9


def holds_wave(finals, taus, ring=0.0, period=250e-9, hold=200e-9):
    """Two long holds, each an exponential approach to its final value."""
    time = np.arange(0, period * len(finals), STEP)
    vout = np.zeros_like(time)
    ph2 = np.zeros_like(time)
    for index, (final, tau) in enumerate(zip(finals, taus)):
        start = index * period + 20e-9
        inside = (time >= start) & (time < start + hold)
        elapsed = time[inside] - start
        vout[inside] = final * (1 - np.exp(-elapsed / tau)) + ring * np.exp(-elapsed / 30e-9) * np.sin(elapsed * 2e8)
        ph2[inside] = 1.8
    return {"time": time, "vout": vout, "ph2": ph2}


def test_known_time_constant(table):
    # 0.5 V to within 0.5 mV takes tau * ln(1000)
    path = table(holds_wave([0.5, -0.5], [2e-9, 1e-9]))
    code, figures, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code == 0
    assert abs(figures["settle_ns"] - 2 * np.log(1000)) < 0.1


def test_worst_hold_in_either_order(table):
    fast_first = table(holds_wave([0.5, -0.5], [1e-9, 2e-9]), "a.txt")
    slow_first = table(holds_wave([0.5, -0.5], [2e-9, 1e-9]), "b.txt")
    for path in (fast_first, slow_first):
        code, figures, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
        assert code == 0
        assert abs(figures["settle_ns"] - 2 * np.log(1000)) < 0.1


def test_tail_reports_late_ringing(table):
    path = table(holds_wave([0.5, -0.5], [1e-9, 1e-9], ring=0.01))
    code, figures, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code == 0
    # ringing amplitude 10 mV decays by exp(-20/30) at 20 ns, about 0.5% of full scale
    assert 0.2 < figures["tail_pct"] < 0.52
    assert figures["settle_ns"] > 20


def test_switching_at_hold_end_is_left_out(table):
    wave = holds_wave([0.5, -0.5], [2e-9, 1e-9])
    kick = np.zeros_like(wave["time"])
    for end in (220e-9, 470e-9):
        kick[(wave["time"] > end - 0.4e-9) & (wave["time"] < end)] = 0.05
    wave["vout"] = wave["vout"] + kick
    path = table(wave)
    code, figures, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code == 0
    assert abs(figures["settle_ns"] - 2 * np.log(1000)) < 0.1
    code, figures, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5", "--guard", 0)
    assert figures["settle_ns"] > 190


def test_dead_output_fails(table):
    path = table(holds_wave([0.0, 0.0], [1e-9, 1e-9]))
    code, _, error = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code != 0 and "not near" in error


def test_swapped_sign_fails(table):
    path = table(holds_wave([-0.5, 0.5], [1e-9, 1e-9]))
    code, _, _ = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code != 0


def test_missing_hold_fails(table):
    path = table(holds_wave([0.5], [1e-9]))
    code, _, error = measure("settle.py", path, "--threshold", 0.9, "--expect", "0.5,-0.5")
    assert code != 0 and "extended holds" in error


def test_missing_and_garbled_input_fail(tmp_path):
    assert measure("settle.py", tmp_path / "none.txt", "--threshold", 0.9, "--expect", "0.5")[0] != 0
    assert measure("settle.py", CASES / "garbled_wrdata.txt", "--threshold", 0.9, "--expect", "0.5")[0] != 0
