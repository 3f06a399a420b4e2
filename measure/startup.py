# ==============================================================================
# startup.py -- time from supply ramp to settled held samples
# ==============================================================================

import argparse

import numpy as np

from waves import MeasureError, at, column, crossings, read_table, report, run

LSB = 1.0 / 1024


def held_samples(time, output, phase, threshold, before):
    """(time, value) of the output just before each hold phase ends."""
    ends = crossings(time, phase, threshold, False)
    ends = ends[ends - before > time[0]]
    return ends, np.array([at(time, output, end - before) for end in ends])


def first_settled(values, final, band):
    """Index of the first sample from which every later one lies within band."""
    outside = np.nonzero(np.abs(values - final) > band)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def main(argv):
    parser = argparse.ArgumentParser(prog="startup.py")
    parser.add_argument("table")
    parser.add_argument("--output", default="vout")
    parser.add_argument("--phase", default="ph2")
    parser.add_argument("--threshold", type=float, required=True, help="phase level taken as the hold end, V")
    parser.add_argument("--expect", type=float, required=True, help="settled held output, V")
    parser.add_argument("--tolerance", type=float, default=0.02, help="allowed error of the settled output, V")
    parser.add_argument("--before", type=float, default=0.5e-9, help="sampling instant before the hold ends, s")
    parser.add_argument("--confirm", type=int, default=4, help="settled samples needed at the end of the run")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    time = column(table, "time", args.table)
    stamps, values = held_samples(time, column(table, args.output, args.table), column(table, args.phase, args.table),
                                  args.threshold, args.before)
    if len(values) < args.confirm + 1:
        raise MeasureError(f"only {len(values)} held samples in the run")
    final = float(values[-1])
    if abs(final - args.expect) > args.tolerance:
        raise MeasureError(f"last held sample is {final:.4f} V, not near {args.expect:.4f} V")
    index = first_settled(values, final, LSB)
    if index > len(values) - args.confirm:
        raise MeasureError(f"held samples still moving at the end of the run (settled from sample {index} of {len(values)})")
    report({"startup_ns": stamps[index] * 1e9})


if __name__ == "__main__":
    run(main)
