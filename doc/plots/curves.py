# ==============================================================================
# curves.py -- read the plot runs' gain and noise data
# ==============================================================================

import re

import numpy as np

GAIN_LINE     = re.compile(r"^cm (\S+) level (\S+) gain_db (\S+)$")
GAIN_POINTS   = 15
RON_LINE      = re.compile(r"^level (\S+) ron_s (\S+) ron_f (\S+)$")
RON_POINTS    = 11
PART          = re.compile(r"^onoise[._](.+)$")
SOURCE_SUFFIX = re.compile(r"(\.msky130_fd_pr__[a-z0-9_]+\..+|_thermal|_1overf)$")
KIT_RESISTOR  = re.compile(r"\.x0\.r(?:body|head|tail)$")
TRAPEZOID     = getattr(np, "trapezoid", None) or np.trapz


class CurveError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# Gain across the output range
# ------------------------------------------------------------------------------

def logged_points(path, pattern, count, what):
    """The numbers of every log line that matches pattern, which must occur count times."""
    points = []
    for line in read_text(path).splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            point = tuple(float(value) for value in match.groups())
        except ValueError:
            raise CurveError(f"{path}: not a number: {line.strip()}") from None
        if not all(np.isfinite(point)):
            raise CurveError(f"{path}: not finite: {line.strip()}")
        points.append(point)
    if len(points) != count:
        raise CurveError(f"{path}: {len(points)} {what}, {count} expected")
    return points


def gain_points(path):
    """(common mode, differential level, gain in dB) of each operating point in a gain run's log."""
    return logged_points(path, GAIN_LINE, GAIN_POINTS, "gain points")


# ------------------------------------------------------------------------------
# On-resistance of the bootstrapped switch
# ------------------------------------------------------------------------------

def ron_points(path):
    """(input level, Ron of the Cs switch, Ron of the Cf switch) of each level in a bootsw_ron run's log."""
    points = logged_points(path, RON_LINE, RON_POINTS, "levels")
    if any(min(point[1:]) <= 0 for point in points):
        raise CurveError(f"{path}: a resistance is not positive")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise CurveError(f"{path}: levels not rising")
    return points


# ------------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------------

def read_parts(path):
    """Frequency and each device's output noise density in V/rtHz, from a wrdata table."""
    text = read_text(path).splitlines()
    if not text:
        raise CurveError(f"{path}: empty")
    header = text[0].split()
    try:
        data = np.array([line.split() for line in text[1:] if line.strip()], dtype=float)
    except ValueError:
        raise CurveError(f"{path}: a row is not numeric") from None
    if not header or header[0] != "frequency" or data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise CurveError(f"{path}: not a noise table with a frequency column")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: non-finite value or frequency not rising")
    parts = {}
    for index, name in enumerate(header):
        match = PART.match(name)
        if not match or name == "onoise_spectrum" or SOURCE_SUFFIX.search(name):
            continue
        # The kit's poly resistor is a subcircuit whose body and head parts
        # each make noise, so they are added in power under the instance name.
        piece = KIT_RESISTOR.search(match.group(1))
        device = device_name(KIT_RESISTOR.sub("", match.group(1)))
        if device in parts and not piece:
            raise CurveError(f"{path}: {device} appears twice")
        parts[device] = np.hypot(parts[device], data[:, index]) if device in parts else data[:, index]
    if not parts:
        raise CurveError(f"{path}: no device columns")
    return data[:, 0], parts


def device_name(raw):
    """m.xota.xopen.xboostn.xm1.msky130_fd_pr__nfet_01v8 becomes boostn/M1."""
    path = re.sub(r"\.msky130_fd_pr__.*$", "", raw)
    if path.startswith("m."):
        path = path[2:]
    steps = [step[1:] if step.startswith("x") else step for step in path.split(".")]
    steps = ["ota" if step == "core" else step for step in steps]
    if len(steps) == 1:
        return steps[0]
    return f"{steps[-2]}/{steps[-1].upper()}"


def noise_power(frequency, density):
    """Integrated power in V^2 of a density in V/rtHz."""
    return float(TRAPEZOID(density ** 2, frequency))


def noise_shares(track, hold, gain=2.0):
    """Total input-referred noise power and each device's part, largest first.

    The track run's output is already at the input, and the hold run's output
    is referred back by the stage gain.
    """
    powers = {}
    for (frequency, parts), scale in ((track, 1.0), (hold, 1.0 / gain ** 2)):
        for name, density in parts.items():
            powers[name] = powers.get(name, 0.0) + scale * noise_power(frequency, density)
    total = sum(powers.values())
    if not total > 0:
        raise CurveError("no noise power")
    return total, sorted(powers.items(), key=lambda item: -item[1])


def printed_totals(path):
    """The track and hold totals, V rms, that the deck printed."""
    values = re.findall(r"^onoise_total = (\S+)\s*$", read_text(path), re.M)
    if len(values) != 2:
        raise CurveError(f"{path}: {len(values)} printed noise totals, 2 expected")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise CurveError(f"{path}: a printed total is not a number") from None
