# ==============================================================================
# grid.py -- sizing grid and specification files
# ==============================================================================

import math
import re
from dataclasses import dataclass, field

CELLS = ('ota', 'boostp', 'boostn')
KEYS = {'w': 'W', 'l': 'L', 'nf': 'nf'}

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
DEVICE = r'[A-Za-z]\w*\.[A-Za-z]\w*\.[A-Za-z]\w*'
GRID_LINE = re.compile(r'^\s*(%s(?:\s*,\s*%s)*)\s*=\s*\(\s*(%s)\s*,\s*(%s)\s*,\s*(%s)\s*\)\s*$'
                       % (DEVICE, DEVICE, NUMBER, NUMBER, NUMBER))


class GridError(Exception):
    pass


@dataclass
class Parameter:
    name: str
    devices: list
    low: float
    high: float
    step: float
    values: list = field(default_factory=list)


@dataclass
class Bound:
    figure: str
    sense: str
    bound: float
    weight: float


@dataclass
class Spec:
    bounds: list
    corners: list
    noise_temp: float
    headroom: list
    fold: tuple = None


def strip(line):
    return line.split('#', 1)[0].strip()


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def grid_values(low, high, step, where):
    if step <= 0:
        raise GridError('%s: step must be positive' % where)
    if low <= 0:
        raise GridError('%s: minimum must be positive' % where)
    if high <= low:
        raise GridError('%s: maximum must exceed the minimum' % where)
    count = (high - low) / step
    if abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise GridError('%s: (max - min) is not a whole number of steps' % where)
    return [round(low + index * step, 9) for index in range(int(round(count)) + 1)]


def parse_device(text, where):
    cell, device, key = text.split('.')
    if cell not in CELLS:
        raise GridError('%s: unknown cell %s (expected one of %s)' % (where, cell, ', '.join(CELLS)))
    if key.lower() not in KEYS:
        raise GridError('%s: unknown size %s (expected W, L or nf)' % (where, key))
    return cell, device.upper(), KEYS[key.lower()]


def read_grid(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise GridError('%s: %s' % (path, error.strerror))

    parameters = []
    seen = {}
    for number, line in enumerate(lines, 1):
        text = strip(line)
        if not text:
            continue
        where = '%s:%d' % (path, number)
        match = GRID_LINE.match(text)
        if not match:
            raise GridError('%s: expected "cell.device.size = (min, max, step)": %s' % (where, line.strip()))
        devices = [parse_device(item.strip(), where) for item in match.group(1).split(',')]
        for device in devices:
            if device in seen:
                raise GridError('%s: %s.%s.%s is already on line %d' % ((where,) + device + (seen[device],)))
            seen[device] = number
        if len({key for _, _, key in devices}) != 1:
            raise GridError('%s: devices that share a value must share the size key' % where)
        low, high, step = (float(match.group(index)) for index in (2, 3, 4))
        values = grid_values(low, high, step, where)
        if devices[0][2] == 'nf' and any(value != int(value) for value in values):
            raise GridError('%s: nf takes whole numbers only' % where)
        name = '_'.join(devices[0]).lower()
        parameters.append(Parameter(name, devices, low, high, step, values))
    if not parameters:
        raise GridError('%s: no parameter' % path)
    return parameters


# ------------------------------------------------------------------------------
# Specification block
# ------------------------------------------------------------------------------

FIGURES = ('gain_db', 'tau_ns', 'pm_deg', 'noise_uv', 'headroom_mv', 'current_ma', 'fold_ratio')


def read_spec(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise GridError('%s: %s' % (path, error.strerror))

    bounds, corners, headroom, fold = [], None, None, None
    noise_temp = None
    for number, line in enumerate(lines, 1):
        fields = strip(line).split()
        if not fields:
            continue
        where = '%s:%d' % (path, number)
        head = fields[0]
        if head == 'corners' and len(fields) > 1:
            corners = fields[1:]
            for item in corners:
                corner_variant(item, where)
        elif head == 'noise_temp' and len(fields) == 2:
            noise_temp = to_number(fields[1], where)
        elif head == 'headroom' and len(fields) > 1:
            headroom = [parse_headroom(item, where) for item in fields[1:]]
        elif head == 'fold' and len(fields) == 3:
            fold = tuple(parse_device(item + '.W', where)[:2] for item in fields[1:])
        elif head in FIGURES and len(fields) == 4 and fields[1] in ('min', 'max'):
            bound, weight = to_number(fields[2], where), to_number(fields[3], where)
            if bound == 0 or weight <= 0:
                raise GridError('%s: a bound must be non-zero and a weight positive' % where)
            bounds.append(Bound(head, fields[1], bound, weight))
        else:
            raise GridError('%s: cannot read: %s' % (where, line.strip()))
    for name, value in (('corners', corners), ('noise_temp', noise_temp), ('headroom', headroom)):
        if value is None:
            raise GridError('%s: no %s line' % (path, name))
    if not bounds:
        raise GridError('%s: no bound' % path)
    if any(bound.figure == 'fold_ratio' for bound in bounds) and fold is None:
        raise GridError('%s: a fold_ratio bound needs a fold line' % path)
    return Spec(bounds, corners, noise_temp, headroom, fold)


def parse_headroom(text, where):
    """cell.device, or a cell alone for every transistor of that cell."""
    if '.' not in text:
        if text not in CELLS:
            raise GridError('%s: unknown cell %s (expected one of %s)' % (where, text, ', '.join(CELLS)))
        return text, '*'
    return parse_device(text + '.W', where)[:2]


CORNER_KEYS = ('vdd', 'temp', 'vddd')


def corner_variant(text, where):
    """NAME or NAME@key=value,... with vdd, temp or vddd moved from the corner's."""
    base, _, moved = text.partition('@')
    if not re.fullmatch(r'[A-Za-z]\w*', base):
        raise GridError('%s: bad corner name %s' % (where, text))
    overrides = {}
    if moved:
        for item in moved.split(','):
            key, equals, value = item.partition('=')
            if key not in CORNER_KEYS or not equals:
                raise GridError('%s: %s: expected key=value with key one of %s'
                                % (where, text, ', '.join(CORNER_KEYS)))
            if key in overrides:
                raise GridError('%s: %s: %s given twice' % (where, text, key))
            overrides[key] = to_number(value, where)
    return base, overrides


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GridError('%s: not a number: %s' % (where, text))
    if not math.isfinite(value):
        raise GridError('%s: not finite: %s' % (where, text))
    return value
