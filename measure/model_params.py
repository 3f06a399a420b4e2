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

def source_values(deck_text, name, kind, params):
    """Numbers in the kind(...) of source name, with {param} replaced."""
    lines = []
    for line in deck_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    for line in lines:
        fields = line.split(None, 3)
        if len(fields) == 4 and fields[0].lower() == name.lower():
            match = re.search(kind + r"\s*\(([^)]*)\)", fields[3], re.IGNORECASE)
            if not match:
                break
            return [substitute(token, params) for token in match.group(1).split()]
    raise MeasureError(f"no {kind} source {name} in the deck")


def pwl_source(deck_text, name, params):
    """(times, values) of the pwl of source name, with {param} replaced."""
    tokens = source_values(deck_text, name, "pwl", params)
    if len(tokens) % 2 or len(tokens) < 4:
        raise MeasureError(f"pwl of {name} has an odd or short list")
    times = np.array(tokens[0::2])
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"pwl of {name} runs backwards")
    return times, np.array(tokens[1::2])


def pulse_centre(deck_text, name, params):
    """Centre of charge of the first pulse of source name."""
    tokens = source_values(deck_text, name, "pulse", params)
    if len(tokens) < 6:
        raise MeasureError(f"pulse of {name} lacks its delay, edges or width")
    delay, rise, fall, width = tokens[2:6]
    if min(rise, fall, width) < 0 or rise + fall + width <= 0:
        raise MeasureError(f"pulse of {name} has a negative or empty shape")
    charge = (rise + fall) / 2 + width
    moment = rise ** 2 / 3 + width * (rise + width / 2) + fall * (rise + width + fall / 3) / 2
    return float(delay + moment / charge)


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
    start, final = step_edges(time, value, final_window, departure)
    if abs(final - value[0]) <= band:
        raise MeasureError("the step is within the band")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the step does not settle within the run")
    edge = final + band * np.sign(value[last] - final)
    leave = time[last] + (edge - value[last]) / (value[last + 1] - value[last]) * (time[last + 1] - time[last])
    return float(leave - start)


def step_edges(time, value, final_window, departure=0.01):
    """(start, final) of a single step: the moment the value leaves its
    start by departure of the step, and the mean of the last final_window
    seconds."""
    if len(time) < 10 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("too few points, time does not rise, or a value is not a number")
    tail = time >= time[-1] - final_window
    if tail.sum() < 3:
        raise MeasureError("too few points in the final-value window")
    final = float(np.mean(value[tail]))
    step = final - value[0]
    if step == 0:
        raise MeasureError("the step does not move")
    moved = np.nonzero(np.abs(value - value[0]) > departure * abs(step))[0]
    return float(time[moved[0]]), final


def settling_opens(time, value, final_window, share):
    """Moment after which the value stays within share of its step from the
    final value."""
    _, final = step_edges(time, value, final_window)
    outside = np.nonzero(np.abs(value - final) > share * abs(final - value[0]))[0]
    if outside[-1] + 1 >= len(time):
        raise MeasureError(f"the step never comes within {share:.0%} of its final value")
    return float(time[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Slow settling component by least squares
# ------------------------------------------------------------------------------

def fit_slow_component(response, time, value, opens, shares, time_constants, steps=60, points=4000,
                       starts_kept=3):
    """(share, time constant, rms error in V) of the slow settling component
    for which the model's response comes closest to value, in the least
    squares sense, on points equally spaced from opens to the end of the
    record. response(share, time_constant) gives the model's (times,
    values). The best points of the grid of shares and time constants, one
    for each of the starts_kept best shares, start Levenberg-Marquardt
    searches in share and the logarithm of the time constant, and the
    lowest end point is kept."""
    shares = np.asarray(shares, dtype=float)
    time_constants = np.asarray(time_constants, dtype=float)
    if len(shares) < 3 or len(time_constants) < 3 or shares.min() < 0 or time_constants.min() <= 0:
        raise MeasureError("the fit needs at least three shares and time constants, none negative")
    if len(time) < 10 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("too few points, time does not rise, or a value is not a number")
    if not time[0] <= opens < time[-1]:
        raise MeasureError("the fit window lies outside the record")
    grid = np.linspace(opens, time[-1], points)
    wanted = np.interp(grid, time, value)
    low = np.array([shares.min(), np.log(time_constants.min())])
    high = np.array([shares.max(), np.log(time_constants.max())])

    def residual(point):
        model_time, model_value = response(float(point[0]), float(np.exp(point[1])))
        if len(model_time) < 20 or model_time[0] > opens or model_time[-1] < time[-1] \
                or not np.all(np.isfinite(model_value)):
            raise MeasureError("the model does not cover the window, or gives values that are not numbers")
        return np.interp(grid, model_time, model_value) - wanted

    def cost(point):
        return float(np.mean(residual(point) ** 2))

    def descend(best):
        damping, delta = 1e-3, 1e-4
        for _ in range(steps):
            here = residual(best)
            jacobian = np.column_stack([(residual(best + delta * axis) - here) / delta for axis in np.eye(2)])
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ here
            while damping < 1e12:
                move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
                trial = np.clip(best + move, low, high)
                if cost(trial) < np.mean(here ** 2):
                    break
                damping *= 4
            else:
                return best
            step = trial - best
            best, damping = trial, damping / 3
            if np.all(np.abs(step) < 1e-5):
                return best
        raise MeasureError(f"the fit did not converge in {steps} steps")

    # The slow part pauses while the loop slews, which can leave the cost
    # with more than one valley, so the search starts from the best time
    # constant of each of the best few shares and keeps the lowest end point.
    scored = [min((cost(point), tuple(point)) for point in ([share, np.log(tc)] for tc in time_constants))
              for share in shares]
    ends = [descend(np.array(point)) for _, point in sorted(scored)[:starts_kept]]
    best = min(ends, key=cost)

    share, time_constant = float(best[0]), float(np.exp(best[1]))
    if share >= high[0]:
        raise MeasureError(f"the fitted share runs to its bound {high[0]:g}")
    if share > 1e-6 and not low[1] < best[1] < high[1]:
        raise MeasureError(f"the fitted time constant runs to a bound, {time_constant:.3g} s")
    return share, time_constant, float(np.sqrt(cost(best)))
