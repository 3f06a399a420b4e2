# ==============================================================================
# test_spectrum.py -- spectrum figures of a coherent held sine
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, measure

from spectrum import figures
from waves import MeasureError

SAMPLES = 4096
CYCLES = 1663


def tone(amplitude=0.5, cycles=CYCLES, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)


def test_quantised_full_scale_tone():
    # a 10-bit quantiser on a full-scale tone: 6.02*10 + 1.76 dB
    lsb = 1.0 / 1024
    values = np.round(tone(0.5 - lsb / 2) / lsb) * lsb
    found = figures(values, CYCLES)
    assert found["sndr_db"] == pytest.approx(61.96, abs=0.5)
    assert found["signal_dbfs"] == pytest.approx(0.0, abs=0.05)
    # quantisation noise spread over 2047 bins
    assert found["floor_dbfs"] == pytest.approx(-61.96 - 10 * np.log10(2047), abs=1.0)


@pytest.mark.parametrize("order, level_db", [(3, -70.0), (2, -55.0)])
def test_known_harmonic_sets_the_sfdr(order, level_db):
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    values = 0.5 * np.sin(phase) + 0.5 * 10 ** (level_db / 20) * np.sin(order * phase)
    found = figures(values, CYCLES)
    assert found["sfdr_db"] == pytest.approx(-level_db, abs=0.1)
    assert found["sndr_db"] == pytest.approx(-level_db, abs=0.1)


def test_largest_spur_in_either_order():
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    low = 0.5 * 10 ** (-80 / 20)
    high = 0.5 * 10 ** (-65 / 20)
    first = 0.5 * np.sin(phase) + high * np.sin(2 * phase) + low * np.sin(3 * phase)
    second = 0.5 * np.sin(phase) + low * np.sin(2 * phase) + high * np.sin(3 * phase)
    assert figures(first, CYCLES)["sfdr_db"] == pytest.approx(65.0, abs=0.1)
    assert figures(second, CYCLES)["sfdr_db"] == pytest.approx(65.0, abs=0.1)


def test_half_amplitude_is_minus_six_dbfs():
    assert figures(tone(0.25), CYCLES)["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("cycles", [0, 2048, 1024, 5000])
def test_incoherent_counts_fail(cycles):
    with pytest.raises(MeasureError):
        figures(tone(), cycles)


def test_command_line(table, tmp_path):
    path = table({"time": np.arange(SAMPLES) * 50e-9, "vout": tone()})
    written = tmp_path / "spectrum.txt"
    code, found, _ = measure("spectrum.py", path, "--samples", SAMPLES, "--cycles", CYCLES, "--write", written)
    assert code == 0
    assert found["sfdr_db"] > 200
    assert len(written.read_text().splitlines()) == SAMPLES // 2 + 2


def test_short_or_garbled_input_fails(table):
    short = table({"time": np.arange(100) * 50e-9, "vout": tone(samples=100, cycles=7)})
    code, _, _ = measure("spectrum.py", short, "--samples", SAMPLES, "--cycles", CYCLES)
    assert code == 1
    code, _, _ = measure("spectrum.py", CASES / "garbled_wrdata.txt", "--samples", 64, "--cycles", 7)
    assert code == 1
    code, _, _ = measure("spectrum.py", CASES / "missing.txt", "--samples", 64, "--cycles", 7)
    assert code == 1
