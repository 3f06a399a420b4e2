# ==============================================================================
# sinad.py -- SINAD and held error of a sampled sine
# ==============================================================================

import argparse
import math

import numpy as np

from waves import MeasureError, at, column, crossings, read_table, report, run

LSB = 1.0 / 1024


def held_pairs(time, output, source, sample, hold, threshold, before):
    """(input at each sampling instant, output just before the hold that follows ends)."""
    opens = crossings(time, sample, threshold, False)
    ends = crossings(time, hold, threshold, False)
    ends = ends[ends - before > time[0]]
    inputs, outputs = [], []
    for end in ends:
        earlier = opens[opens < end]
        if len(earlier) == 0:
            continue
        inputs.append(at(time, source, earlier[-1]))
        outputs.append(at(time, output, end - before))
    return np.array(inputs), np.array(outputs)


def sine_fit(values, cycles):
    """Least-squares fit of a sine of known frequency plus offset; (amplitude, residual)."""
    phase = 2 * np.pi * cycles * np.arange(len(values)) / len(values)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(values))])
    coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[0], coefficients[1]), values - basis @ coefficients


def main(argv):
    parser = argparse.ArgumentParser(prog="sinad.py")
    parser.add_argument("table")
    parser.add_argument("--output", default="vout")
    parser.add_argument("--input", default="vin")
    parser.add_argument("--sample", default="ph1e", help="phase whose fall is the sampling instant")
    parser.add_argument("--hold", default="ph2", help="phase whose fall ends the hold")
    parser.add_argument("--threshold", type=float, required=True, help="phase level taken as an edge, V")
    parser.add_argument("--before", type=float, default=0.5e-9, help="reading instant before the hold ends, s")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped at the start")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the recorded samples")
    args = parser.parse_args(argv)

    if args.samples < 8 or not 0 < args.cycles < args.samples / 2 or math.gcd(args.samples, args.cycles) != 1:
        raise MeasureError("cycles must be prime to samples and below half of them, with at least 8 samples")

    table = read_table(args.table)
    time = column(table, "time", args.table)
    inputs, outputs = held_pairs(time, column(table, args.output, args.table), column(table, args.input, args.table),
                                 column(table, args.sample, args.table), column(table, args.hold, args.table),
                                 args.threshold, args.before)
    if len(outputs) < args.skip + args.samples:
        raise MeasureError(f"only {len(outputs)} held samples, {args.skip + args.samples} needed")
    inputs = inputs[args.skip:args.skip + args.samples]
    outputs = outputs[args.skip:args.skip + args.samples]

    amplitude, residual = sine_fit(outputs, args.cycles)
    if amplitude < 100 * LSB:
        raise MeasureError(f"held sine amplitude is only {amplitude * 1e3:.3f} mV")
    sinad = 10 * math.log10(amplitude ** 2 / 2 / np.mean(residual ** 2))

    # error against the ideal stage, offset removed
    error = outputs - 2 * inputs
    error = error - np.mean(error)
    report({"sinad_db": sinad, "err_lsb": float(np.max(np.abs(error))) / LSB, "amplitude_v": amplitude})


if __name__ == "__main__":
    run(main)
