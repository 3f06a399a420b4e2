#!/usr/bin/env python3
# ==============================================================================
# loopgain.py -- phase margin and crossover from AC loop probes
# ==============================================================================

import math
import os
import sys

import numpy as np

USAGE = """\
usage: python3 measure/loopgain.py [--dir DIR] [--lowest NAME] NAME=TV,TI [NAME=T ...]

  NAME=TV,TI  Middlebrook double injection at one break: TV holds
              Tv = -v(driver side)/v(load side) with the voltage injected
              between them, TI holds Ti = -i(out of the driver)/i(into the load)
              with the current injected on the load side
  NAME=T      one file that holds the loop gain T itself

Each file is ngspice wrdata output of one complex vector: three columns per
line (frequency in Hz, real part, imaginary part), rising frequency, no header.
Relative names are read from DIR, else from $SIGNOFF_DIR, else from here.
T is taken with the negative-feedback sign, so a sound loop starts near 0 deg.

Prints, for each NAME:
  NAME_deg = phase margin at the unity crossing, worst of several crossings
  NAME_fc_mhz = frequency of that crossing
With --lowest NAME it also prints NAME_deg and NAME_fc_mhz of the loop with the
least margin, and nothing under NAME when any loop fails.
A loop whose gain at the lowest frequency has a negative real part is positive
feedback there and reports NAME_deg = -180. A loop whose gain is below one over
the whole sweep reports NAME_deg = 180 and no crossover. A loop that starts
above one and never falls to one in the sweep cannot be measured, and the
script then exits 1, as it does for a missing or unreadable file.
"""

WRONG_SIGN_DEG = -180.0
NO_CROSSING_DEG = 180.0


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_response(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError('%s: %s' % (path, error.strerror))
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise LoopError('%s:%d: expected 3 columns, found %d' % (path, number, len(fields)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError('%s:%d: not a number: %s' % (path, number, line.strip()))
    if len(rows) < 2:
        raise LoopError('%s: fewer than two points' % path)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError('%s: value is not finite' % path)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError('%s: frequency must be positive and rising' % path)
    return frequency, data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def middlebrook(tv, ti):
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    if gain[0].real < 0:
        return WRONG_SIGN_DEG, None
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError('loop gain is zero at some frequency')
    level = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)

    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(crossings) == 0:
        if level[0] < 0:
            return NO_CROSSING_DEG, None
        raise LoopError('loop gain stays above one up to %.4g Hz' % frequency[-1])

    worst = None
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        logf = math.log10(frequency[index]) + share * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        at_cross = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180.0 + at_cross
        if worst is None or margin < worst[0]:
            worst = (margin, 10.0 ** logf)
    return worst


def loop_gain(files, folder):
    paths = [name if os.path.isabs(name) else os.path.join(folder, name) for name in files]
    if len(paths) == 1:
        return read_response(paths[0])
    frequency, tv = read_response(paths[0])
    frequency_i, ti = read_response(paths[1])
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise LoopError('%s and %s have different frequencies' % (paths[0], paths[1]))
    return frequency, middlebrook(tv, ti)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    folder = os.environ.get('SIGNOFF_DIR', '.')
    lowest = None
    loops = []
    arguments = list(argv)
    while arguments:
        argument = arguments.pop(0)
        if argument == '--dir':
            if not arguments:
                raise LoopError('--dir needs a folder')
            folder = arguments.pop(0)
            continue
        if argument == '--lowest':
            if not arguments:
                raise LoopError('--lowest needs a name')
            lowest = arguments.pop(0)
            continue
        name, sign, files = argument.partition('=')
        parts = files.split(',') if files else []
        if not sign or not name or len(parts) not in (1, 2) or not all(parts):
            raise LoopError('bad argument: %s' % argument)
        loops.append((name, parts))
    if not loops:
        raise LoopError('no loop given')
    return folder, lowest, loops


def main(argv):
    try:
        folder, lowest, loops = parse(argv)
    except LoopError as error:
        sys.stderr.write('loopgain: %s\n%s' % (error, USAGE))
        return 2
    status = 0
    results = []
    for name, files in loops:
        try:
            margin, crossover = phase_margin(*loop_gain(files, folder))
        except LoopError as error:
            sys.stderr.write('loopgain: %s: %s\n' % (name, error))
            status = 1
            continue
        results.append((margin, crossover))
        report(name, margin, crossover)
    if lowest and status == 0:
        report(lowest, *min(results, key=lambda result: result[0]))
    return status


def report(name, margin, crossover):
    print('%s_deg = %.4g' % (name, margin))
    if crossover is not None:
        print('%s_fc_mhz = %.5g' % (name, crossover / 1e6))


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
