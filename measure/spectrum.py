# ==============================================================================
# spectrum.py -- SNDR, SFDR and noise floor of a coherent held sine
# ==============================================================================

import argparse
import math

import numpy as np

from waves import MeasureError, column, read_table, report, run

FULL_SCALE = 1.0
HARMONICS = 9


def folded(harmonic, cycles, samples):
    """Bin of a harmonic of the tone after aliasing."""
    position = (harmonic * cycles) % samples
    return min(position, samples - position)


def spectrum(values, cycles):
    """Power of each bin from DC to Nyquist, as a share of a full-scale sine."""
    samples = len(values)
    if samples < 16 or not 0 < cycles < samples / 2 or math.gcd(samples, cycles) != 1:
        raise MeasureError("cycles must be prime to samples and below half of them, with at least 16 samples")
    lines = np.abs(np.fft.rfft(values - np.mean(values))) / samples
    power = 2 * lines ** 2
    power[0] = 0.0
    if samples % 2 == 0:
        power[-1] /= 2
    return power / ((FULL_SCALE / 2) ** 2 / 2)


def figures(values, cycles):
    """SNDR and SFDR in dB, and the noise floor per bin in dBFS."""
    power = spectrum(values, cycles)
    samples = len(values)
    signal = power[cycles]
    if signal <= 0:
        raise MeasureError("no power at the tone")
    rest = power.copy()
    rest[cycles] = 0.0
    spur = rest[1:].max()
    harmonics = {folded(order, cycles, samples) for order in range(2, HARMONICS + 1)} - {0, cycles}
    noise = rest.copy()
    noise[list(harmonics)] = 0.0
    bins = len(noise) - 1 - len(harmonics) - 1
    floor = noise.sum() / bins
    return {
        "sndr_db": 10 * math.log10(signal / max(rest.sum(), 1e-30)),
        "sfdr_db": 10 * math.log10(signal / max(spur, 1e-30)),
        "floor_dbfs": 10 * math.log10(max(floor, 1e-30)),
        "signal_dbfs": 10 * math.log10(signal),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="spectrum.py")
    parser.add_argument("table", help="held samples, columns time and vout")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped at the start")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--write", help="spectrum table to write, bin and dBFS")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    values = column(table, "vout", args.table)
    if len(values) < args.skip + args.samples:
        raise MeasureError(f"only {len(values)} held samples, {args.skip + args.samples} needed")
    values = values[args.skip:args.skip + args.samples]
    found = figures(values, args.cycles)

    if args.write:
        power = spectrum(values, args.cycles)
        with open(args.write, "w") as handle:
            handle.write("bin dbfs\n")
            for index, value in enumerate(power):
                handle.write(f"{index} {10 * math.log10(max(value, 1e-30)):.4f}\n")
    report(found)


if __name__ == "__main__":
    run(main)
