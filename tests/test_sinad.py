# ==============================================================================
# test_sinad.py -- SINAD and held error of a sampled sine
# ==============================================================================

import numpy as np

from conftest import CASES, measure

PERIOD = 50e-9
STEP = 0.05e-9
LSB = 1.0 / 1024
SKIP = 2
SAMPLES = 32
CYCLES = 13
FREQUENCY = CYCLES / SAMPLES / PERIOD
PEAK = 0.25


def sampled_wave(held=None, harmonic=0.0, offset=0.003):
    """Sine input and a stage holding held(k, instants, inputs) in each hold phase.

    PH1E falls through 0.9 V 24 ns into each period, on a 0.2 ns ramp that
    interpolates exactly, and PH2 is high from 25.5 to 49.5 ns.
    """
    periods = SKIP + SAMPLES + 1
    time = np.arange(0, PERIOD * periods, STEP)
    phase_time = time % PERIOD
    vin = PEAK * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    ph1e = 1.8 * np.clip((24.1e-9 - phase_time) / 0.2e-9, 0.0, 1.0)
    ph2 = np.where((phase_time >= 25.5e-9) & (phase_time < 49.5e-9), 1.8, 0.0)
    instants = PERIOD * np.arange(periods) + 24e-9
    inputs = PEAK * np.sin(2 * np.pi * FREQUENCY * instants + 0.3)
    if held is None:
        angle = 2 * np.pi * FREQUENCY * instants + 0.3
        values = 2 * inputs + offset + harmonic * np.sin(3 * angle)
    else:
        values = held(inputs)
    index = (time // PERIOD).astype(int)
    vout = np.where(ph2 > 0, values[index], 0.0)
    return {"time": time, "vout": vout, "vin": vin, "ph1e": ph1e, "ph2": ph2}, values


def run_sinad(path, *extra):
    return measure("sinad.py", path, "--threshold", 0.9, "--skip", SKIP, "--samples", SAMPLES,
                   "--cycles", CYCLES, *extra)


def test_known_harmonic(table):
    # third harmonic 60 dB below the 0.5 V output peak
    wave, _ = sampled_wave(harmonic=0.5e-3)
    code, figures, _ = run_sinad(table(wave))
    assert code == 0
    assert abs(figures["sinad_db"] - 60.0) < 0.05
    assert abs(figures["amplitude_v"] - 0.5) < 1e-4

    instants = PERIOD * np.arange(SKIP, SKIP + SAMPLES) + 24e-9
    error = 0.5e-3 * np.sin(3 * (2 * np.pi * FREQUENCY * instants + 0.3))
    expected = np.max(np.abs(error - error.mean())) / LSB
    assert abs(figures["err_lsb"] - expected) < 0.01


def test_clean_sine_has_no_error(table):
    wave, _ = sampled_wave()
    code, figures, _ = run_sinad(table(wave))
    assert code == 0 and figures["sinad_db"] > 120 and figures["err_lsb"] < 0.01


def test_shifted_sample_is_an_error(table):
    # each hold carries the previous period's sample
    wave, _ = sampled_wave(held=lambda inputs: 2 * np.concatenate([[0.0], inputs[:-1]]))
    code, figures, _ = run_sinad(table(wave))
    assert code == 0 and figures["err_lsb"] > 300 and figures["sinad_db"] > 120


def test_inverted_stage_is_an_error(table):
    wave, values = sampled_wave(held=lambda inputs: -2 * inputs)
    code, figures, _ = run_sinad(table(wave))
    error = 2 * values[SKIP:SKIP + SAMPLES]
    assert code == 0 and abs(figures["err_lsb"] - np.max(np.abs(error - error.mean())) / LSB) < 0.01


def test_worst_error_in_both_orders(table):
    for first, second in ((3, -5), (-5, 3)):
        def stage(inputs):
            values = 2 * inputs
            values[SKIP + 5] += first * LSB
            values[SKIP + 20] += second * LSB
            return values
        wave, _ = sampled_wave(held=stage)
        code, figures, _ = run_sinad(table(wave, f"wave{first}.txt"))
        added = np.zeros(SAMPLES)
        added[5], added[20] = first, second
        assert code == 0 and abs(figures["err_lsb"] - np.max(np.abs(added - added.mean()))) < 0.01


def test_too_few_samples_fail(table):
    wave, _ = sampled_wave()
    code, _, error = measure("sinad.py", table(wave), "--threshold", 0.9, "--skip", 6, "--samples", SAMPLES,
                             "--cycles", CYCLES)
    assert code != 0 and "held samples" in error


def test_dead_output_fails(table):
    wave, _ = sampled_wave(held=lambda inputs: 0.0 * inputs + 0.1)
    code, _, error = run_sinad(table(wave))
    assert code != 0 and "amplitude" in error


def test_bad_cycle_count_fails(table):
    wave, _ = sampled_wave()
    code, _, _ = measure("sinad.py", table(wave), "--threshold", 0.9, "--samples", SAMPLES, "--cycles", 12)
    assert code != 0


def test_missing_and_garbled_input_fail(tmp_path, table):
    wave, _ = sampled_wave()
    del wave["vin"]
    assert run_sinad(table(wave))[0] != 0
    assert run_sinad(tmp_path / "none.txt")[0] != 0
    assert run_sinad(CASES / "garbled_wrdata.txt")[0] != 0
