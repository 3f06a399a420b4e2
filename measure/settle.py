# ==============================================================================
# settle.py -- settling time and tail error of extended holds
# ==============================================================================

import argparse

import numpy as np

from waves import MeasureError, at, column, crossings, read_table, report, run

FULL_SCALE = 1.0


def extended_holds(time, phase, threshold, least):
    """(start, end) of each hold phase longer than least seconds."""
    ends = crossings(time, phase, threshold, False)
    holds = []
    for start in crossings(time, phase, threshold, True):
        later = ends[ends > start]
        if len(later) and later[0] - start >= least:
            holds.append((start, later[0]))
    return holds


def settle(time, output, start, end, band, final_window):
    """Time from start until output stays within band of its final value."""
    window = (time >= end - final_window) & (time <= end)
    if window.sum() < 3:
        raise MeasureError("too few points in the final-value window")
    final = float(output[window].mean())
    inside = (time >= start) & (time <= end)
    outside = inside & (np.abs(output - final) > band)
    if not outside.any():
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    leave = time[last]
    if last + 1 < len(time):
        step = output[last + 1] - output[last]
        edge = final + band * np.sign(output[last] - final)
        if step != 0:
            leave += (edge - output[last]) / step * (time[last + 1] - time[last])
    return float(leave - start), final


def tail(time, output, start, final, begin, finish):
    window = (time >= start + begin) & (time <= start + finish)
    if window.sum() < 3:
        raise MeasureError("too few points in the tail window")
    return float(np.abs(output[window] - final).max())


def main(argv):
    parser = argparse.ArgumentParser(prog="settle.py")
    parser.add_argument("table")
    parser.add_argument("--output", default="vout", help="differential output column")
    parser.add_argument("--phase", default="ph2", help="hold phase column")
    parser.add_argument("--threshold", type=float, required=True, help="phase level taken as the hold start, V")
    parser.add_argument("--expect", required=True, help="final values of the extended holds, V, comma separated")
    parser.add_argument("--tolerance", type=float, default=0.02, help="allowed final-value error, V")
    parser.add_argument("--band", type=float, default=0.5e-3)
    parser.add_argument("--least", type=float, default=150e-9, help="shortest hold counted as extended, s")
    parser.add_argument("--guard", type=float, default=1e-9, help="end of hold left out, where the next phase starts, s")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    time = column(table, "time", args.table)
    output = column(table, args.output, args.table)
    phase = column(table, args.phase, args.table)
    expect = [float(value) for value in args.expect.split(",")]

    holds = extended_holds(time, phase, args.threshold, args.least)
    if len(holds) != len(expect):
        raise MeasureError(f"{len(holds)} extended holds found, {len(expect)} expected")

    times, tails = [], []
    for (start, end), wanted in zip(holds, expect):
        taken, final = settle(time, output, start, end - args.guard, args.band, 10e-9)
        if abs(final - wanted) > args.tolerance:
            raise MeasureError(f"hold at {start * 1e9:.1f} ns ends at {final:.4f} V, not near {wanted:.4f} V")
        times.append(taken)
        tails.append(tail(time, output, start, final, 20e-9, 100e-9))

    report({"settle_ns": max(times) * 1e9, "tail_pct": max(tails) / FULL_SCALE * 100})


if __name__ == "__main__":
    run(main)
