# ==============================================================================
# test_model_bench.py -- model bench stimuli, hold times and fit
# ==============================================================================

import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from waves import MeasureError  # noqa: E402


def test_clock_edges_and_sampled_input(tmp_path):
    path = tmp_path / "stimulus.txt"
    falls = model_bench.stimulus((CASES / "model_pwl.sp").read_text(), 1.8, path)
    assert falls == pytest.approx([30.15e-9, 80.15e-9])
    rows = np.loadtxt(path)
    # start, edges at half swing, end
    assert rows[:, 0] == pytest.approx([0, 5.15, 30.15, 55.15, 80.15, 80.3])
    assert list(rows[:, 1]) == [0, 1, 0, 1, 0, 0]
    # input moves from 0 to 0.25 V differential between 20 and 21 ns
    assert rows[:, 4] == pytest.approx([0, 0, 0.25, 0.25, 0.25, 0])


def test_deck_without_clock_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.stimulus("* no sources\nvinp inps 0 0.85\n", 1.8, tmp_path / "stimulus.txt")


# ------------------------------------------------------------------------------
# Hold settling times
# ------------------------------------------------------------------------------

def quarter_holds(finals, taus, hold=45e-9, period=70e-9):
    """Two extended holds, each an exponential approach to its final value."""
    time = np.arange(0, period * len(finals), 0.05e-9)
    vout, ph2 = np.zeros_like(time), np.zeros_like(time)
    for index, (final, tau) in enumerate(zip(finals, taus)):
        start = index * period + 10e-9
        inside = (time >= start) & (time < start + hold)
        vout[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
        ph2[inside] = 1.0
    return {"time": time, "vout": vout, "ph2": ph2}


@pytest.mark.parametrize("taus", [(1.5e-9, 2e-9), (2e-9, 1.5e-9)])
def test_hold_times_of_quarter_steps(table, taus):
    # 0.125 V to within 0.5 mV takes tau*ln(250)
    path = table(quarter_holds((-0.125, 0.125), taus))
    times, starts = model_bench.hold_times(path, "ph2", model_bench.QUARTER_V, model_bench.QUARTER_HOLD_S)
    assert times == pytest.approx([tau * 1e9 * np.log(250) for tau in taus], abs=0.06)
    assert starts == pytest.approx([10e-9, 80e-9], abs=0.1e-9)


def test_hold_times_fail_on_swapped_sign_or_missing_hold(table):
    with pytest.raises(MeasureError):
        model_bench.hold_times(table(quarter_holds((0.125, -0.125), (2e-9, 2e-9))), "ph2",
                               model_bench.QUARTER_V, model_bench.QUARTER_HOLD_S)
    with pytest.raises(MeasureError):
        model_bench.hold_times(table(quarter_holds((-0.125,), (2e-9,))), "ph2",
                               model_bench.QUARTER_V, model_bench.QUARTER_HOLD_S)
    with pytest.raises(MeasureError):
        model_bench.hold_times(table(quarter_holds((-0.125, 0.125), (2e-9, 2e-9), hold=30e-9)), "ph2",
                               model_bench.QUARTER_V, model_bench.QUARTER_HOLD_S)


def test_hold_times_fail_on_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.hold_times(CASES / "garbled_wrdata.txt", "ph2", model_bench.QUARTER_V,
                               model_bench.QUARTER_HOLD_S)
    with pytest.raises((MeasureError, OSError)):
        model_bench.hold_times(tmp_path / "missing.txt", "ph2", model_bench.QUARTER_V, model_bench.QUARTER_HOLD_S)


# ------------------------------------------------------------------------------
# Slow component of the model's own step
# ------------------------------------------------------------------------------

STAGE = {"cap_gain": 2.0, "a0": 30000, "beta": 0.35, "slew_v_ns": 0.12, "wn_mhz": 190.0, "zeta": 1.1,
         "slow_share": 0.0, "slow_ns": 1.0, "offset_v": 0.0, "noise_v": 0.0, "hold_delay_ns": 0.0, "step_ps": 10}


@pytest.mark.parametrize("step, share, slow_ns", [(-0.5, 0.25, 1.8), (0.5, 0.5, 1.2)])
def test_fit_finds_the_models_own_slow_component(tmp_path, step, share, slow_ns):
    # the model's own response to a step at 5 ns stands in for the slew bench
    binary = model_bench.build_model(tmp_path)
    parameters = tmp_path / "stage.params"
    parameters.write_text("".join(f"{name} {value}\n" for name, value in STAGE.items()))
    gain = 2.0 / (1 + 1 / (30000 * 0.35))
    ideal = np.arange(0, 60e-9, 10e-12)
    response = model_bench.slew_step_model(tmp_path, binary, parameters, (ideal, step * (ideal >= 5e-9)), gain,
                                           5e-9)
    time, vout = response(share, slow_ns * 1e-9)
    time, vout = np.concatenate([[0.0], time]), np.concatenate([[0.0], vout])
    found = model_bench.fit_slow(tmp_path, binary, parameters, (time, vout), gain, 5e-9)
    assert found["slow_share"] == pytest.approx(share, abs=0.002)
    assert found["slow_s"] == pytest.approx(slow_ns * 1e-9, rel=0.005)
    assert found["fit_rms_v"] < 1e-5
