# ==============================================================================
# test_loopgain.py -- tests of the loop-margin measurement
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'measure'))

import loopgain  # noqa: E402

SCRIPT = os.path.join(HERE, '..', 'measure', 'loopgain.py')
CASES = os.path.join(HERE, 'cases')


def write(path, frequency, response):
    with open(path, 'w') as handle:
        for f, value in zip(frequency, response):
            handle.write(' %.10e %.10e %.10e \n' % (f, value.real, value.imag))


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT] + list(arguments),
                          capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(' = ')
        values[name] = float(value)
    return values


def two_pole(frequency, a0, p1, p2):
    s = 2j * math.pi * frequency
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def two_pole_exact(a0, p1, p2):
    # |T| = 1 gives a quadratic in f^2
    b = p1 ** 2 + p2 ** 2
    c = (1 - a0 ** 2) * p1 ** 2 * p2 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    return margin, crossover


SWEEP = np.logspace(0, 10, 401)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_pole_margin(tmp_path):
    a0, p1, p2 = 1000.0, 1e4, 8e6
    margin, crossover = two_pole_exact(a0, p1, p2)
    write(tmp_path / 't.txt', SWEEP, two_pole(SWEEP, a0, p1, p2))
    result = run('--dir', str(tmp_path), 'pm=t.txt')
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert margin == pytest.approx(47.5, abs=0.5)
    assert values['pm_deg'] == pytest.approx(margin, abs=0.3)
    assert values['pm_fc_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)


def test_second_pole_moved_by_two_is_seen():
    a0, p1 = 1000.0, 1e4
    near, _ = loopgain.phase_margin(SWEEP, two_pole(SWEEP, a0, p1, 8e6))
    far, _ = loopgain.phase_margin(SWEEP, two_pole(SWEEP, a0, p1, 16e6))
    assert far - near > 10


def test_wrong_sign_fails(tmp_path):
    write(tmp_path / 't.txt', SWEEP, -two_pole(SWEEP, 1000.0, 1e4, 8e6))
    result = run('--dir', str(tmp_path), 'pm_boostp=t.txt')
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)['pm_boostp_deg'] < 0


def test_gain_below_one_reports_180():
    margin, crossover = loopgain.phase_margin(SWEEP, two_pole(SWEEP, 0.5, 1e4, 8e6))
    assert margin == 180
    assert crossover is None


def test_no_crossing_above_one_cannot_be_measured(tmp_path):
    short = np.logspace(0, 5, 51)
    write(tmp_path / 't.txt', short, two_pole(short, 1000.0, 1e4, 8e6))
    result = run('--dir', str(tmp_path), 'pm=t.txt')
    assert result.returncode != 0
    assert 'pm_deg' not in result.stdout


# ------------------------------------------------------------------------------
# Middlebrook combination
# ------------------------------------------------------------------------------

def test_middlebrook_known_answer(tmp_path):
    # driver of gain A and source impedance zs into a load zl: T = A zl/(zs + zl)
    s = 2j * math.pi * SWEEP
    a = two_pole(SWEEP, 1000.0, 1e4, 8e6)
    zs = 2e3 * (1 + s / (2 * math.pi * 1e9))
    zl = 1 / (s * 50e-15) + 500
    r = zs / zl
    tv = a + r
    ti = (1 + a) / r
    expected = a * zl / (zs + zl)
    assert np.allclose(loopgain.middlebrook(tv, ti), expected, rtol=1e-9)

    write(tmp_path / 'tv.txt', SWEEP, tv)
    write(tmp_path / 'ti.txt', SWEEP, ti)
    result = run('--dir', str(tmp_path), 'pm=tv.txt,ti.txt')
    assert result.returncode == 0, result.stderr
    margin, crossover = loopgain.phase_margin(SWEEP, expected)
    values = figures(result.stdout)
    assert values['pm_deg'] == pytest.approx(margin, abs=0.01)
    assert values['pm_fc_mhz'] == pytest.approx(crossover / 1e6, rel=1e-4)
    # the voltage ratio alone would read the wrong margin here
    assert abs(loopgain.phase_margin(SWEEP, tv)[0] - margin) > 1


# ------------------------------------------------------------------------------
# Worst of several crossings, both orders
# ------------------------------------------------------------------------------

def crossings_case(first, second):
    # gain falls through one, rises above it and falls again; the phase is
    # flat across each crossing, so the margins are exactly first and second
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    level = np.array([40.0, 10.0, -10.0, 10.0, -10.0, -30.0])
    phase = np.array([0.0, first - 180, first - 180, second - 180, second - 180, -200.0])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    return frequency, gain


@pytest.mark.parametrize('first, second', [(40.0, 70.0), (70.0, 40.0)])
def test_worst_crossing_either_order(first, second):
    frequency, gain = crossings_case(first, second)
    margin, crossover = loopgain.phase_margin(frequency, gain)
    assert margin == pytest.approx(40.0, abs=1e-9)
    expected = math.sqrt(1e4 * 1e5) if first < second else math.sqrt(1e6 * 1e7)
    assert crossover == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run('--dir', str(tmp_path), 'pm=absent.txt')
    assert result.returncode != 0
    assert result.stdout == ''


def test_garbled_file_fails():
    result = run('--dir', CASES, 'pm=loopgain_garbled.txt')
    assert result.returncode != 0
    assert result.stdout == ''


def test_different_sweeps_fail(tmp_path):
    write(tmp_path / 'tv.txt', SWEEP, two_pole(SWEEP, 10.0, 1e4, 8e6))
    write(tmp_path / 'ti.txt', SWEEP[:-1], two_pole(SWEEP[:-1], 10.0, 1e4, 8e6))
    result = run('--dir', str(tmp_path), 'pm=tv.txt,ti.txt')
    assert result.returncode != 0


def test_bad_argument_fails():
    assert run('pm').returncode != 0
    assert run().returncode != 0


# ------------------------------------------------------------------------------
# Lowest of several loops, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize('order', [(8e6, 30e6), (30e6, 8e6)])
def test_lowest_either_order(tmp_path, order):
    for name, pole in zip(('a', 'b'), order):
        write(tmp_path / ('%s.txt' % name), SWEEP, two_pole(SWEEP, 1000.0, 1e4, pole))
    result = run('--dir', str(tmp_path), '--lowest', 'pm', 'pm_one=a.txt', 'pm_two=b.txt')
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    margin, crossover = two_pole_exact(1000.0, 1e4, 8e6)
    assert values['pm_deg'] == pytest.approx(margin, abs=0.3)
    assert values['pm_fc_mhz'] == pytest.approx(crossover / 1e6, rel=0.01)
    assert values['pm_deg'] < max(values['pm_one_deg'], values['pm_two_deg']) - 10


def test_lowest_withheld_when_a_loop_fails(tmp_path):
    write(tmp_path / 'a.txt', SWEEP, two_pole(SWEEP, 1000.0, 1e4, 8e6))
    result = run('--dir', str(tmp_path), '--lowest', 'pm', 'pm_one=a.txt', 'pm_two=absent.txt')
    assert result.returncode != 0
    assert 'pm_deg' not in figures(result.stdout)
