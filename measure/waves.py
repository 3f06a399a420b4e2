# ==============================================================================
# waves.py -- read ngspice wrdata tables and find clock edges
# ==============================================================================

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no wrdata header starting with time")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path}: {len(header)} columns named, rows do not match")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite value or time running backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name, path="table"):
    if name.lower() not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name.lower()]


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} is outside the run")
    return float(np.interp(when, time, value))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
