# ==============================================================================
# test_hold_model.py -- hold model against known stage responses
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

MODEL = [str(ROOT / "model" / "hold_model.sv"), str(ROOT / "model" / "hold_tb.sv")]

NOMINAL = {"cap_gain": 2.0, "a0": 1e4, "beta": 0.44, "slew_v_ns": 100.0, "wn_mhz": 150.0, "zeta": 1.0,
           "slow_share": 0.0, "slow_ns": 5.0, "offset_v": 0.0, "noise_v": 0.0,
           "hold_delay_ns": 1.0, "step_ps": 5}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "hold.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(path), *MODEL], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def run_model(binary, folder, stimulus, overrides=(), params=None):
    """(exit code, held values, wave columns) of one model run."""
    if params is None:
        params = folder / "model.params"
        params.write_text("".join(f"{name} {value}\n" for name, value in NOMINAL.items()))
    (folder / "stimulus.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in stimulus))
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={folder / 'stimulus.txt'}",
                           f"+held={folder / 'held.txt'}", f"+wave={folder / 'wave.txt'}", "+wave_ps=20",
                           *[f"+{name}={value}" for name, value in overrides]],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        return 1, None, None
    held = np.loadtxt(folder / "held.txt", skiprows=1, ndmin=2)[:, 1]
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    return 0, held, wave


def clocked(values, sel=0, period=50.0, holdx=()):
    """Stimulus rows: one sample of each value, SEL fixed, HOLDX on the listed samples."""
    rows = [(0.0, 1, sel, 0, values[0], 0.125)]
    for index, value in enumerate(values):
        start = index * period
        rows.append((start + period / 2, 0, sel, int(index in holdx), value, 0.125))
        rows.append((start + period, 1, sel, int(index in holdx), value, 0.125))
    return rows


# ------------------------------------------------------------------------------
# Static gain and selection
# ------------------------------------------------------------------------------

def test_static_gain(binary, tmp_path):
    # 2/(1 + 1/(a0*beta)) with a0*beta = 4400
    code, held, _ = run_model(binary, tmp_path, clocked([0.2, -0.1]))
    assert code == 0
    gain = 2.0 / (1 + 1 / 4400)
    assert held[1:] == pytest.approx([0.2 * gain, -0.1 * gain], abs=2e-6)


@pytest.mark.parametrize("sel, expected", [(0, 0.4), (1, 0.0), (2, 0.25), (3, -0.25)])
def test_selection(binary, tmp_path, sel, expected):
    code, held, _ = run_model(binary, tmp_path, clocked([0.2], sel=sel), [("a0", 1e9)])
    assert code == 0
    assert held[-1] == pytest.approx(expected, abs=1e-6)


def test_offset_is_input_referred(binary, tmp_path):
    code, held, _ = run_model(binary, tmp_path, clocked([0.1]), [("a0", 1e9), ("offset_v", -0.003)])
    assert code == 0
    assert held[-1] == pytest.approx(2 * 0.097, abs=1e-6)


def test_stuck_output(binary, tmp_path):
    code, held, wave = run_model(binary, tmp_path, clocked([0.2, -0.2]), [("stuck", 1)])
    assert code == 0
    assert np.all(held == 0) and np.all(wave[:, 1] == 0)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def test_track_resets_and_hold_starts_late(binary, tmp_path):
    code, _, wave = run_model(binary, tmp_path, clocked([0.2, 0.2]), [("hold_delay_ns", 2.0)])
    assert code == 0
    time, vout, hold = wave[:, 0] * 1e9, wave[:, 1], wave[:, 2]
    assert np.all(vout[(time > 51) & (time < 74)] == 0)
    starts = time[1:][np.diff(hold) > 0]
    assert starts[:2] == pytest.approx([27.0, 77.0], abs=0.05)


def test_holdx_skips_one_track_phase(binary, tmp_path):
    # the rise at 50 ns is skipped, so the 0.1 of the second sample is never taken
    code, held, _ = run_model(binary, tmp_path, clocked([0.2, 0.1, -0.1], holdx=(0,)), [("a0", 1e9)])
    assert code == 0
    assert held[1:] == pytest.approx([0.4, 0.4, -0.2], abs=1e-6)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_ns(wave, final, band=0.5e-3):
    time, vout, hold = wave[:, 0], wave[:, 1], wave[:, 2]
    start = time[1:][np.diff(hold) > 0][0]
    inside = (time >= start) & (time < start + 22e-9) & (np.abs(vout - final) > band)
    return (time[inside][-1] - start) * 1e9


@pytest.mark.parametrize("zeta", [0.6, 1.0, 1.6])
def test_linear_settling_matches_second_order(binary, tmp_path, zeta):
    code, held, wave = run_model(binary, tmp_path, clocked([0.25]), [("a0", 1e9), ("zeta", zeta)])
    assert code == 0
    wn = 2 * math.pi * 150e6
    time = np.arange(0, 22e-9, 1e-12)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        step = 1 - np.exp(-zeta * wn * time) * (np.cos(wd * time) + zeta * wn / wd * np.sin(wd * time))
    elif zeta == 1:
        step = 1 - np.exp(-wn * time) * (1 + wn * time)
    else:
        fast, slow = wn * (zeta + math.sqrt(zeta ** 2 - 1)), wn * (zeta - math.sqrt(zeta ** 2 - 1))
        step = 1 + (slow * np.exp(-fast * time) - fast * np.exp(-slow * time)) / (fast - slow)
    expected = time[np.abs(0.5 * step - 0.5) > 0.5e-3][-1] * 1e9
    assert settle_ns(wave, 0.5) == pytest.approx(expected, abs=0.1)


def test_slew_limits_the_step(binary, tmp_path):
    # at 0.1 V/ns the 0.5 V step needs at least 5 ns, against about 3 ns linear
    code, _, wave = run_model(binary, tmp_path, clocked([0.25]), [("a0", 1e9), ("slew_v_ns", 0.1)])
    assert code == 0
    time, vout, hold = wave[:, 0], wave[:, 1], wave[:, 2]
    inside = (hold[1:] > 0) & (hold[:-1] > 0)
    assert np.max(np.abs(np.diff(vout) / np.diff(time))[inside]) == pytest.approx(0.1e9, rel=0.02)
    assert settle_ns(wave, 0.5) > 5.0


def test_slow_component_slows_the_tail(binary, tmp_path):
    code, _, fast = run_model(binary, tmp_path, clocked([0.25]), [("a0", 1e9)])
    code_slow, _, slow = run_model(binary, tmp_path, clocked([0.25]), [("a0", 1e9), ("slow_share", 0.01)])
    assert code == 0 and code_slow == 0
    # 1% decaying with 5 ns reaches 0.1% of the step after 5 ns * ln(10),
    # 11.5 ns, and the loop follows it 2 zeta/wn (2.1 ns) late; the loop alone
    # settles within 10 ns
    assert settle_ns(fast, 0.5) < 10.0
    assert settle_ns(slow, 0.5) == pytest.approx(13.7, abs=0.4)


def test_slow_component_starts_short_of_the_target(binary, tmp_path):
    # 40% of the step left to a 20 ns component: 2 ns after the hold starts
    # the output is 0.5 V * (1 - 0.4 * exp(-2/20)) less the loop's lag
    code, _, wave = run_model(binary, tmp_path, clocked([0.25]),
                              [("a0", 1e9), ("slow_share", 0.4), ("slow_ns", 20.0), ("wn_mhz", 1000.0)])
    assert code == 0
    time, vout, hold = wave[:, 0], wave[:, 1], wave[:, 2]
    start = time[1:][np.diff(hold) > 0][0]
    for elapsed in (2e-9, 10e-9):
        expected = 0.5 * (1 - 0.4 * math.exp(-(elapsed - 2 / (2 * math.pi * 1e9)) / 20e-9))
        assert np.interp(start + elapsed, time, vout) == pytest.approx(expected, abs=1e-3)


def test_slow_component_starts_when_slewing_ends(binary, tmp_path):
    # 0.5 V at 0.1 V/ns with 20% left to a 20 ns component: the goal stays
    # at 0.4 V while the output slews, and the loop leaves the slew limit
    # slew/unity = 0.1 V/ns / (pi/ns) = 32 mV short of it, at 3.68 ns. 10 ns
    # later the output is 0.5 V * (1 - 0.2 * exp(-10/20)) less the loop's
    # lag; a slow part that decayed from the start of the hold would be
    # about 10 mV higher.
    code, _, wave = run_model(binary, tmp_path, clocked([0.25]),
                              [("a0", 1e9), ("slew_v_ns", 0.1), ("slow_share", 0.2), ("slow_ns", 20.0),
                               ("wn_mhz", 1000.0)])
    assert code == 0
    time, vout, hold = wave[:, 0], wave[:, 1], wave[:, 2]
    start = time[1:][np.diff(hold) > 0][0]
    inside = (hold[1:] > 0) & (hold[:-1] > 0) & (time[1:] > start)
    rate = np.diff(vout) / np.diff(time)
    slewing = time[1:][inside & (rate > 0.099e9)]
    assert slewing[-1] - start == pytest.approx(3.68e-9, abs=0.05e-9)
    lag = 2 / (2 * math.pi * 1e9)
    expected = 0.5 * (1 - 0.2 * math.exp(-(10e-9 - lag) / 20e-9))
    assert np.interp(slewing[-1] + 10e-9, time, vout) == pytest.approx(expected, abs=0.5e-3)


@pytest.mark.parametrize("name, value", [("slow_share", 1.0), ("slow_share", -0.1), ("slow_ns", 0.0)])
def test_slow_component_out_of_range_stops_the_run(binary, tmp_path, name, value):
    code, _, _ = run_model(binary, tmp_path, clocked([0.1]), [(name, value)])
    assert code == 1


def test_noise_is_seeded(binary, tmp_path):
    values = [0.0] * 200
    _, first, _ = run_model(binary, tmp_path, clocked(values), [("noise_v", 1e-3), ("seed", 7)])
    _, again, _ = run_model(binary, tmp_path, clocked(values), [("noise_v", 1e-3), ("seed", 7)])
    _, other, _ = run_model(binary, tmp_path, clocked(values), [("noise_v", 1e-3), ("seed", 8)])
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    # input-referred sigma of 1 mV is about 2 mV at the output
    assert np.std(first[1:]) == pytest.approx(2e-3, rel=0.2)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_unknown.params", "model_garbled.params", "missing.params"])
def test_bad_parameter_files_stop_the_run(binary, tmp_path, case):
    code, _, _ = run_model(binary, tmp_path, clocked([0.1]), params=CASES / case)
    assert code == 1


def test_tools_are_present():
    assert shutil.which("iverilog") and shutil.which("vvp")
