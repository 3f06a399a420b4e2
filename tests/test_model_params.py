# ==============================================================================
# test_model_params.py -- hold-model parameter extraction
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import CASES

import loopgain
from model_params import (agreement, figures, fit_slow_component, pulse_centre, pwl_source, settling_opens, slew_rate,
                          step_edges, step_settle, two_pole)
from waves import MeasureError


# ------------------------------------------------------------------------------
# Two-pole loop from crossover and margin
# ------------------------------------------------------------------------------

def loop_of(wn_hz, zeta):
    """Loop gain of the closed loop with wn and zeta, with a DC gain of 1e5
    in place of the integrator so that the loop starts at 0 deg."""
    wn = 2 * math.pi * wn_hz
    pole2, unity = 2 * zeta * wn, wn / (2 * zeta)
    frequency = np.logspace(1, 10, 1801)
    s = 2j * math.pi * frequency
    return frequency, 1e5 / ((1 + s * 1e5 / unity) * (1 + s / pole2))


@pytest.mark.parametrize("margin", [45.0, 60.0, 76.0])
def test_two_pole_round_trip(margin):
    # the loop rebuilt from wn and zeta must show the margin and crossover again
    wn_hz, zeta = two_pole(80e6, margin)
    found_margin, found_crossover = loopgain.phase_margin(*loop_of(wn_hz, zeta))
    assert abs(found_margin - margin) < 0.2
    assert abs(found_crossover / 80e6 - 1) < 0.01


def test_two_pole_known_values():
    # 45 deg: wn = fc/sqrt(cos 45), zeta = sin 45/(2 sqrt(cos 45))
    wn_hz, zeta = two_pole(100e6, 45.0)
    assert abs(wn_hz - 118.92e6) < 0.1e6
    assert abs(zeta - 0.4204) < 1e-3


@pytest.mark.parametrize("crossover, margin", [(0.0, 60.0), (1e8, 0.0), (1e8, 90.0), (1e8, -10.0)])
def test_two_pole_rejects(crossover, margin):
    with pytest.raises(MeasureError):
        two_pole(crossover, margin)


# ------------------------------------------------------------------------------
# Slew rate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_of_a_clipped_ramp(sign):
    # 0.4 V/ns between two flat parts
    time = np.arange(0, 10e-9, 10e-12)
    value = sign * np.clip((time - 2e-9) * 0.4e9, 0, 0.5)
    assert slew_rate(time, value) == pytest.approx(0.4e9, rel=1e-3)


def test_slew_of_an_exponential():
    # from 20% to 60% of a 0.5 V step takes tau*ln(2)
    time = np.arange(0, 30e-9, 5e-12)
    value = -0.5 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9))
    assert slew_rate(time, value) == pytest.approx(0.2 / (2e-9 * np.log(2)), rel=2e-3)


def test_slew_needs_a_step_and_rising_time():
    time = np.arange(20) * 1e-9
    with pytest.raises(MeasureError):
        slew_rate(time, np.zeros(20))
    with pytest.raises(MeasureError):
        slew_rate(time[::-1], np.arange(20.0))
    with pytest.raises(MeasureError):
        slew_rate(time[:5], np.arange(5.0))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_agreement_takes_the_larger_step_in_either_order():
    assert agreement([10.0, 12.0], [10.5, 13.5]) == pytest.approx(1.5)
    assert agreement([12.0, 10.0], [13.5, 10.5]) == pytest.approx(1.5)
    assert agreement([13.5, 10.0], [12.0, 10.5]) == pytest.approx(1.5)


def test_agreement_needs_matching_steps():
    with pytest.raises(MeasureError):
        agreement([10.0], [10.0, 11.0])
    with pytest.raises(MeasureError):
        agreement([], [])


# ------------------------------------------------------------------------------
# Logs and decks
# ------------------------------------------------------------------------------

def test_figures_of_a_log():
    text = "noise_uv = 1.25e+02\nheadroom 3\nnoise_uv = 1.5e+02\nbad = value\n"
    assert figures(text) == {"noise_uv": 150.0}


def test_pwl_sources_of_a_deck():
    text = (CASES / "model_pwl.sp").read_text()
    times, values = pwl_source(text, "vclk", {"vddd": 1.8})
    assert list(times * 1e9) == pytest.approx([0, 5, 5.3, 30, 30.3, 55, 55.3, 80, 80.3])
    assert list(values) == pytest.approx([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    times, values = pwl_source(text, "vinn", {})
    assert values[-1] == pytest.approx(0.725)


@pytest.mark.parametrize("name, params", [("vbad", {}), ("vback", {}), ("vmissing", {}), ("vclk", {})])
def test_pwl_garbled_or_missing(name, params):
    with pytest.raises(MeasureError):
        pwl_source((CASES / "model_pwl.sp").read_text(), name, params)


# ------------------------------------------------------------------------------
# Single-step settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_settle_of_an_exponential(sign):
    # 0.5 V to within 0.5 mV takes tau*ln(1000) after the step starts at 3 ns;
    # leaving 1% of the step takes tau*ln(1/0.99) more
    time = np.arange(0, 40e-9, 5e-12)
    value = sign * 0.5 * (1 - np.exp(-np.clip(time - 3e-9, 0, None) / 2e-9))
    expected = 2e-9 * (np.log(1000) - np.log(1 / 0.99))
    assert step_settle(time, value, 0.5e-3, 5e-9) == pytest.approx(expected, rel=2e-3)


def test_step_settle_fails_without_a_settled_step():
    time = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(MeasureError):
        step_settle(time, 0.5 * np.sin(time * 1e9), 0.5e-3, 5e-9)
    with pytest.raises(MeasureError):
        step_settle(time, np.full_like(time, 0.1), 0.5e-3, 5e-9)
    with pytest.raises(MeasureError):
        step_settle(time[:5], time[:5], 0.5e-3, 5e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_edges(sign):
    time = np.arange(0, 40e-9, 5e-12)
    value = sign * 0.5 * (1 - np.exp(-np.clip(time - 3e-9, 0, None) / 2e-9))
    start, final = step_edges(time, value, 5e-9)
    assert start == pytest.approx(3e-9 + 2e-9 * np.log(1 / 0.99), abs=10e-12)
    assert final == pytest.approx(sign * 0.5, abs=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_window_opens_within_ten_percent(sign):
    # 10% of the step is left tau*ln(10) after the step starts
    time = np.arange(0, 40e-9, 5e-12)
    value = sign * 0.5 * (1 - np.exp(-np.clip(time - 3e-9, 0, None) / 2e-9))
    assert settling_opens(time, value, 5e-9, 0.1) == pytest.approx(3e-9 + 2e-9 * np.log(10), abs=10e-12)


def test_settling_window_needs_a_settled_step():
    time = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(MeasureError):
        settling_opens(time, np.where(time > 19.99e-9, 0.5, 0.0), 10e-12, 0.1)
    with pytest.raises(MeasureError):
        settling_opens(time, np.full_like(time, np.nan), 5e-9, 0.1)


# ------------------------------------------------------------------------------
# Slow settling component
# ------------------------------------------------------------------------------

SHARES = np.linspace(0.0, 0.9, 10)
TIME_CONSTANTS = np.geomspace(0.1e-9, 20e-9, 13)


def two_parts(step, share, time_constant, start=2e-9, fast=0.4e-9):
    """A step whose error decays with a fast part and a slow share."""
    time = np.arange(0, 40e-9, 10e-12)
    elapsed = np.clip(time - start, 0, None)
    return time, step * (1 - (1 - share) * np.exp(-elapsed / fast) - share * np.exp(-elapsed / time_constant))


def response_of(step):
    return lambda share, time_constant: two_parts(step, share, time_constant)


@pytest.mark.parametrize("step", [0.5, -0.5])
@pytest.mark.parametrize("share, time_constant", [(0.3, 2e-9), (0.6, 1.2e-9), (0.05, 7e-9)])
def test_fit_finds_a_known_slow_component(step, share, time_constant):
    time, value = two_parts(step, share, time_constant)
    found_share, found_time_constant, rms = fit_slow_component(response_of(step), time, value, 4e-9,
                                                               SHARES, TIME_CONSTANTS)
    assert found_share == pytest.approx(share, abs=0.005)
    assert found_time_constant == pytest.approx(time_constant, rel=0.02)
    assert rms < 1e-4


def test_fit_of_a_single_pole_leaves_no_share():
    time, value = two_parts(0.5, 0.0, 1e-9)
    share, _, rms = fit_slow_component(response_of(0.5), time, value, 4e-9, SHARES, TIME_CONSTANTS)
    assert share < 0.005 and rms < 1e-4


def test_fit_of_the_opposite_step_fails():
    # no share of the other sign of step comes near, so the fit runs to its bound
    time, value = two_parts(0.5, 0.3, 2e-9)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(-0.5), time, value, 4e-9, SHARES, TIME_CONSTANTS)


@pytest.mark.parametrize("share, time_constant", [(0.3, 60e-9), (0.97, 2e-9)])
def test_fit_at_a_bound_fails(share, time_constant):
    time, value = two_parts(0.5, share, time_constant)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(0.5), time, value, 4e-9, SHARES, TIME_CONSTANTS)


def test_fit_fails_on_garbled_input():
    time, value = two_parts(0.5, 0.3, 2e-9)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(0.5), time, np.where(time > 10e-9, np.nan, value), 4e-9,
                           SHARES, TIME_CONSTANTS)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(0.5), time[::-1], value, 4e-9, SHARES, TIME_CONSTANTS)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(0.5), time, value, 50e-9, SHARES, TIME_CONSTANTS)
    with pytest.raises(MeasureError):
        fit_slow_component(lambda share, tau: (np.arange(5) * 1e-9, np.zeros(5)), time, value, 4e-9,
                           SHARES, TIME_CONSTANTS)
    with pytest.raises(MeasureError):
        fit_slow_component(response_of(0.5), time, value, 4e-9, [0.1, 0.2], TIME_CONSTANTS)


# ------------------------------------------------------------------------------
# Injected charge
# ------------------------------------------------------------------------------

def test_centre_of_a_symmetric_pulse():
    deck = "iinj 0 sum pulse(0 1.5m 5n 10p 10p 40p 1)\n"
    assert pulse_centre(deck, "iinj", {}) == pytest.approx(5.03e-9, abs=1e-15)


def test_centre_of_a_pulse_with_unequal_edges():
    # 0 to 1 over 30 ps, then straight back over 10 ps: centre at (0 + 30 + 40)/3 ps
    assert pulse_centre("iinj 0 sum pulse(0 1 2n 30p 10p 0 1)\n", "iinj", {}) == pytest.approx(2e-9 + 70e-12 / 3)
    assert pulse_centre("iinj 0 sum pulse(0 1 2n 10p 30p 0 1)\n", "iinj", {}) == pytest.approx(2e-9 + 50e-12 / 3)


@pytest.mark.parametrize("deck", ["iinj 0 sum pulse(0 1 5n 10p)\n", "iinj 0 sum pulse(0 1 5n 0 0 0 1)\n",
                                  "iinj 0 sum pwl(0 0 1n 1)\n", "iother 0 sum pulse(0 1 5n 10p 10p 40p 1)\n",
                                  "iinj 0 sum pulse(0 1 5n 10p 10p fortyp 1)\n"])
def test_garbled_or_missing_pulse_fails(deck):
    with pytest.raises(MeasureError):
        pulse_centre(deck, "iinj", {})
