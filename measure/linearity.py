# ==============================================================================
# linearity.py -- end-point deviation of a held ramp
# ==============================================================================

import argparse

import numpy as np

from waves import MeasureError, column, read_table, report, run

LSB = 1.0 / 1024


def endpoint_deviation(inputs, outputs):
    """Largest distance of the outputs from the line through the first and
    last points, in LSB of 10 bits over 1 V."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("a ramp needs at least three matching inputs and outputs")
    if inputs[-1] == inputs[0]:
        raise MeasureError("the ramp does not move")
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    line = outputs[0] + slope * (inputs - inputs[0])
    return float(np.max(np.abs(outputs - line))) / LSB


def main(argv):
    parser = argparse.ArgumentParser(prog="linearity.py")
    parser.add_argument("held", help="held samples, columns time and vout")
    parser.add_argument("inputs", help="sampled inputs, columns time and vin")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped at the start")
    args = parser.parse_args(argv)

    outputs = column(read_table(args.held), "vout", args.held)[args.skip:]
    inputs = column(read_table(args.inputs), "vin", args.inputs)[args.skip:]
    if len(outputs) != len(inputs):
        raise MeasureError(f"{len(outputs)} held samples against {len(inputs)} inputs")
    report({"deviation_lsb": endpoint_deviation(inputs, outputs)})


if __name__ == "__main__":
    run(main)
