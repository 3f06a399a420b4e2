# ==============================================================================
# model_params.py -- hold-model parameters from block bench results
# ==============================================================================

import math
import re

import numpy as np

from waves import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of a log; later lines win."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise MeasureError(f"{where}: no figure {name}")
    return found[name]


def two_pole(crossover_hz, margin_deg):
    """(wn in Hz, zeta) of the closed loop whose two-pole loop gain crosses
    unity at crossover_hz with margin_deg of phase margin."""
    if crossover_hz <= 0 or not 0 < margin_deg < 90:
        raise MeasureError(f"no two-pole loop crosses at {crossover_hz:g} Hz with {margin_deg:g} deg")
    margin = math.radians(margin_deg)
    return crossover_hz / math.sqrt(math.cos(margin)), math.sin(margin) / (2 * math.sqrt(math.cos(margin)))


def slew_rate(time, value, low=0.2, high=0.6, final_share=0.1):
    """Mean rate, in V/s, while value moves from low to high shares of its
    step; the step runs from the first value to the mean of the last
    final_share of the run."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("too few points, or time does not rise")
    tail = time >= time[-1] - final_share * (time[-1] - time[0])
    start, final = float(value[0]), float(np.mean(value[tail]))
    step = final - start
    if step == 0:
        raise MeasureError("the step does not move")
    share = (value - start) / step
    times = []
    for level in (low, high):
        above = np.nonzero(share >= level)[0]
        if not len(above) or above[0] == 0:
            raise MeasureError(f"the step never crosses {level:.0%}")
        index = above[0]
        fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
        times.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return abs(step) * (high - low) / (times[1] - times[0])


def agreement(model_ns, transistor_ns):
    """Largest difference between model and transistors over matching steps."""
    if len(model_ns) != len(transistor_ns) or not len(model_ns):
        raise MeasureError(f"{len(model_ns)} model steps against {len(transistor_ns)} transistor steps")
    return max(abs(model - transistor) for model, transistor in zip(model_ns, transistor_ns))


# ------------------------------------------------------------------------------
# Piecewise-linear sources of a deck
# ------------------------------------------------------------------------------

def pwl_source(deck_text, name, params):
    """(times, values) of the pwl of source name, with {param} replaced."""
    lines = []
    for line in deck_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    for line in lines:
        fields = line.split(None, 3)
        if len(fields) == 4 and fields[0].lower() == name.lower():
            match = re.search(r"pwl\s*\(([^)]*)\)", fields[3], re.IGNORECASE)
            if not match:
                break
            tokens = [substitute(token, params) for token in match.group(1).split()]
            if len(tokens) % 2 or len(tokens) < 4:
                raise MeasureError(f"pwl of {name} has an odd or short list")
            times = np.array(tokens[0::2])
            if np.any(np.diff(times) < 0):
                raise MeasureError(f"pwl of {name} runs backwards")
            return times, np.array(tokens[1::2])
    raise MeasureError(f"no pwl source {name} in the deck")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def substitute(token, params):
    if token.startswith("{") and token.endswith("}"):
        key = token[1:-1]
        if key not in params:
            raise MeasureError(f"no value for {token}")
        return float(params[key])
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", token)
    if not match:
        raise MeasureError(f"cannot read {token}")
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except ValueError:
        raise MeasureError(f"cannot read {token}") from None


def step_settle(time, value, band, final_window, departure=0.01):
    """Settling time of a single step, from the moment the value leaves its
    start by departure of the step until it stays within band of its final
    value, the mean of the last final_window seconds."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("too few points, or time does not rise")
    tail = time >= time[-1] - final_window
    if tail.sum() < 3:
        raise MeasureError("too few points in the final-value window")
    final = float(np.mean(value[tail]))
    step = final - value[0]
    if abs(step) <= band:
        raise MeasureError("the step is within the band")
    moved = np.nonzero(np.abs(value - value[0]) > departure * abs(step))[0]
    start = time[moved[0]]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the step does not settle within the run")
    edge = final + band * np.sign(value[last] - final)
    leave = time[last] + (edge - value[last]) / (value[last + 1] - value[last]) * (time[last + 1] - time[last])
    return float(leave - start)


def tail_time_constant(time, value, final_window, high=0.02, low=0.001):
    """Time constant of the exponential tail of a step, fitted where the
    error falls from high to low shares of the step."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("too few points, or time does not rise")
    tail = time >= time[-1] - final_window
    final = float(np.mean(value[tail]))
    step = final - value[0]
    if step == 0:
        raise MeasureError("the step does not move")
    share = np.abs(value - final) / abs(step)
    outside = np.nonzero(share > high)[0]
    if not len(outside):
        raise MeasureError("the step never leaves the tail window")
    after = np.arange(len(time)) > outside[-1]
    window = after & (share < high) & (share > low) & ~tail
    if window.sum() < 5:
        raise MeasureError("too few points in the tail window")
    slope = np.polyfit(time[window], np.log(share[window]), 1)[0]
    if slope >= 0:
        raise MeasureError("the tail does not decay")
    return -1.0 / slope
