# ==============================================================================
# selftest.py -- decode the self-test result from the logic outputs
# ==============================================================================

import argparse

import numpy as np

from waves import MeasureError, at, column, crossings, read_table, report, run

WORD_BITS = 7
EXPECTED_WORD = 0b0111001
LEVEL = 0.5


def first_rise(time, value, name, after=None):
    edges = crossings(time, value, LEVEL, True)
    if after is not None:
        edges = edges[edges > after]
    if not len(edges):
        raise MeasureError(f"{name} never rises")
    return float(edges[0])


def decode(table):
    time = column(table, "time")
    clock = column(table, "clk")
    test_rise = first_rise(time, column(table, "test"), "TEST")
    done_rise = first_rise(time, column(table, "done"), "DONE", test_rise)

    # the clock edge that raised DONE is counted, the one that met TEST is not
    edges = crossings(time, clock, LEVEL, True)
    edges = edges[edges > test_rise]
    counted = edges[edges <= done_rise + 1e-12]
    if not len(counted):
        raise MeasureError("no clock edge between TEST and DONE")
    last = counted[-1]
    clocks = len(counted)

    # the word leaves SOUT one bit per clock on the seven rises before DONE's
    if clocks < WORD_BITS + 1:
        raise MeasureError(f"DONE came {clocks} clocks after TEST, before a whole word")
    period = float(np.median(np.diff(edges))) if len(edges) > 1 else None
    if not period:
        raise MeasureError("clock period unknown")
    word = 0
    for edge in counted[-WORD_BITS - 1:-1]:
        word = 2 * word + int(at(time, column(table, "sout"), edge + period / 2) > LEVEL)

    pass_level = at(time, column(table, "pass"), last + period / 2)
    passed = int(pass_level > LEVEL)
    if passed != (word & 1):
        raise MeasureError(f"PASS reads {passed} but the word's last bit is {word & 1}")

    # held output at the second comparator decision, the positive step
    decisions = [edge for edge in edges if at(time, column(table, "holdx"), edge) > LEVEL]
    if len(decisions) < 2:
        raise MeasureError(f"{len(decisions)} comparator decisions found, the positive step needs two")
    vpos = at(time, column(table, "vout"), decisions[1])

    return {"pass": float(passed and word == EXPECTED_WORD), "clocks": float(clocks),
            "word": float(word), "vpos_mv": vpos * 1000}


def main(argv):
    parser = argparse.ArgumentParser(prog="selftest.py")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    report(decode(read_table(args.table)))


if __name__ == "__main__":
    run(main)
