# ==============================================================================
# long_record.py -- coherent sine and slow ramp on the hold model
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import linearity  # noqa: E402
import spectrum  # noqa: E402
from waves import MeasureError, column, read_table, report  # noqa: E402

PERIOD_NS  = 50.0
QUARTER_V  = 0.125
FULL_IN_V  = 0.25
SAMPLES    = 4096
CYCLES     = 1663
SETTLING   = 8


def write_stimulus(path, inputs):
    """One clock period a sample: CLK high for the first half, then low."""
    with open(path, "w") as handle:
        handle.write(f"0 1 0 0 {inputs[0]:.9f} {QUARTER_V}\n")
        for index, value in enumerate(inputs):
            start = index * PERIOD_NS
            handle.write(f"{start + PERIOD_NS / 2:.3f} 0 0 0 {value:.9f} {QUARTER_V}\n")
            handle.write(f"{start + PERIOD_NS:.3f} 1 0 0 {value:.9f} {QUARTER_V}\n")


def run_model(folder, params, inputs, overrides=()):
    """Held outputs, one for each input, read at the end of its hold."""
    folder.mkdir(parents=True, exist_ok=True)
    write_stimulus(folder / "stimulus.txt", inputs)
    binary = folder / "hold.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "hold_model.sv"),
                            str(ROOT / "model" / "hold_tb.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={folder / 'stimulus.txt'}",
                           f"+held={folder / 'held.txt'}", *overrides], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise MeasureError(f"the model run failed: {done.stdout.strip()[-400:]}")
    held = column(read_table(folder / "held.txt"), "vout")
    # the first line is the rise at time zero, before any sample
    held = held[1:]
    if len(held) != len(inputs):
        raise MeasureError(f"{len(held)} held samples for {len(inputs)} inputs")
    return held


def sine(args):
    index = np.arange(SETTLING + SAMPLES)
    inputs = FULL_IN_V * np.sin(2 * np.pi * CYCLES * index / SAMPLES + 0.1)
    held = run_model(args.folder, args.params, inputs)[SETTLING:]
    found = spectrum.figures(held, CYCLES)
    if args.write:
        power = spectrum.spectrum(held, CYCLES)
        with open(args.write, "w") as handle:
            handle.write("# bin frequency_hz dbfs\n")
            for number, value in enumerate(power):
                frequency = number / SAMPLES / (PERIOD_NS * 1e-9)
                handle.write(f"{number} {frequency:.6e} {10 * np.log10(max(value, 1e-30)):.4f}\n")
    report({**found, "input_mhz": CYCLES / SAMPLES / PERIOD_NS * 1e3})


def ramp(args):
    inputs = np.linspace(-FULL_IN_V, FULL_IN_V, SAMPLES)
    quiet = run_model(args.folder / "quiet", args.params, inputs, ["+noise_v=0"])
    noisy = run_model(args.folder / "noisy", args.params, inputs)
    report({"deviation_lsb": linearity.endpoint_deviation(inputs, quiet),
            "deviation_noise_lsb": linearity.endpoint_deviation(inputs, noisy)})


def main():
    parser = argparse.ArgumentParser(prog="long_record.py")
    parser.add_argument("record", choices=["sine", "ramp"])
    parser.add_argument("--params", type=Path, required=True, help="parameter file of a model bench run")
    parser.add_argument("--folder", type=Path, required=True, help="work folder")
    parser.add_argument("--write", help="spectrum table to write, sine only")
    args = parser.parse_args()
    if not args.params.is_file():
        raise MeasureError(f"no parameter file {args.params}")
    {"sine": sine, "ramp": ramp}[args.record](args)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
