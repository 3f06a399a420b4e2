# ==============================================================================
# model_bench.py -- hold-model parameters, model and transistor settling
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import loopgain  # noqa: E402
from model_params import (agreement, figures, need, pwl_source, slew_rate, step_settle,  # noqa: E402
                          tail_time_constant, two_pole)  # noqa: E402
from settle import extended_holds, settle  # noqa: E402
from waves import MeasureError, column, read_table, report  # noqa: E402

BAND_V        = 0.5e-3
PHASE_LEVEL   = 0.5
LEAST_HOLD_S  = 150e-9
GUARD_S       = 1e-9
FINAL_S       = 10e-9
EXPECT_V      = (-0.5, 0.5)
TOLERANCE_V   = 0.02
CAP_GAIN      = 2.0
STEP_PS       = 10
STEP_FINAL_S  = 3e-9
DOUBLET_MAX   = 0.95
BISECTIONS    = 24
TAIL_HIGH     = 0.01
WAVE_PS       = 50
MID_LEVEL     = re.compile(r"^cm 0\.85 level 0 gain_db (\S+)", re.MULTILINE)
INCLUDE       = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CELL_NAME     = re.compile(r"\b(sky130_fd_sc_hd__\w+)")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks through the sign-off header and netlist
# ------------------------------------------------------------------------------

def flatten(path):
    """Lines of a project deck with its project includes inlined."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1).strip("\"'")).resolve()
            if ROOT in target.parents:
                if not target.exists():
                    raise BenchError(f"{path.name} includes {target}, which is missing")
                lines += flatten(target)
                continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def library_cells(deck_lines, netlist, header):
    """Subcircuits of the kit's standard cells that the deck uses and the
    sign-off netlist lacks, taken from the kit that the header names."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))
    wanted = sorted({name for line in deck_lines if not line.lstrip().startswith("*")
                     for name in CELL_NAME.findall(line)} - defined)
    if not wanted:
        return []
    library = kit_folder(header) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = library.read_text().splitlines()
    lines = []
    for name in wanted:
        start = next((index for index, line in enumerate(text)
                      if line.lower().startswith(f".subckt {name} ")), None)
        if start is None:
            raise BenchError(f"{name} is not in {library}")
        end = next(index for index in range(start, len(text)) if text[index].lower().startswith(".ends"))
        lines += text[start:end + 1]
    return lines


def kit_folder(header):
    kit = re.search(r"(\S+)/libs\.tech/", header)
    if not kit:
        raise BenchError("the sign-off header names no kit folder")
    return Path(kit.group(1))


def startup(header):
    """The kit's own ngspice start-up lines, one thread for each run."""
    spinit = kit_folder(header) / "libs.tech" / "ngspice" / "spinit"
    lines = [line for line in spinit.read_text().splitlines() if line.strip() and not line.startswith("*")]
    return "\n".join(lines + ["set num_threads=1", "set numdgt=10"]) + "\n"


def simulate(name, deck, folder):
    """Run one bench deck in its own folder; the folder and its log."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    body = flatten(ROOT / deck)[1:]
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = library_cells(body, netlist.read_text(), header.read_text())
    text = [f"{name} -- model bench run of {deck}", f".include {header}", f".include {netlist}"] + cells + body
    (where / "run.sp").write_text("\n".join(text) + "\n")
    (where / ".spiceinit").write_text(startup(header.read_text()))
    with open(where / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    output = (where / "run.log").read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {where / 'run.log'}")
    if re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {deck}; see {where / 'run.log'}")
    return where, output


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def gain_bench(folder):
    where, output = simulate("gain", "benches/gain.sp", folder)
    found = figures(output)
    worst = need(found, "gain_db", "gain")
    middle = MID_LEVEL.findall(output)
    if not middle:
        raise BenchError("gain: no gain at the middle of the range")
    return {"a0": 10 ** (worst / 20), "a0_mid": 10 ** (float(middle[-1]) / 20)}


def loop_bench(folder):
    where, _ = simulate("loop", "benches/loop.sp", folder)
    frequency, gain = loopgain.loop_gain(["main_tv.txt", "main_ti.txt"], str(where))
    margin, crossover = loopgain.phase_margin(frequency, gain)
    if crossover is None or margin <= 0:
        raise BenchError(f"loop: margin {margin:.1f} deg, no usable crossover")
    return {"loop_fc_hz": crossover, "loop_pm_deg": margin, "loop_dc": float(abs(gain[0]))}


def boost_bench(folder):
    where, _ = simulate("boostloop", "benches/boostloop.sp", folder)
    crossovers = []
    for booster in ("boostp", "boostn"):
        files = [f"{booster}_tv.txt", f"{booster}_ti.txt"]
        margin, crossover = loopgain.phase_margin(*loopgain.loop_gain(files, str(where)))
        if crossover is None or margin <= 0:
            raise BenchError(f"boostloop: {booster} margin {margin:.1f} deg, no usable crossover")
        crossovers.append(crossover)
    return {"boost_fc_hz": min(crossovers)}


def slew_bench(folder):
    where, _ = simulate("slew", "benches/slew.sp", folder)
    table = read_table(where / "slew.txt")
    time, vout = column(table, "time"), column(table, "vout")
    return {"slew_v_s": slew_rate(time, vout),
            "step_v": float(np.mean(vout[time >= time[-1] - STEP_FINAL_S]) - vout[0]),
            "step_settle_s": step_settle(time, vout, BAND_V, STEP_FINAL_S),
            "tail_s": tail_time_constant(time, vout, STEP_FINAL_S, high=TAIL_HIGH)}


def offset_bench(folder):
    _, output = simulate("offset", "benches/offset.sp", folder)
    return {"offset_v": need(figures(output), "offset_mv", "offset") * 1e-3}


def noise_bench(folder):
    _, output = simulate("noise", "benches/noise.sp", folder)
    return {"noise_v": need(figures(output), "noise_uv", "noise") * 1e-6}


# ------------------------------------------------------------------------------
# Settling on the settle stimulus
# ------------------------------------------------------------------------------

def hold_times(table_path, phase_name):
    table = read_table(table_path)
    time = column(table, "time", table_path)
    output = column(table, "vout", table_path)
    holds = extended_holds(time, column(table, phase_name, table_path), PHASE_LEVEL, LEAST_HOLD_S)
    if len(holds) != len(EXPECT_V):
        raise MeasureError(f"{table_path}: {len(holds)} extended holds, {len(EXPECT_V)} expected")
    times = []
    for (start, end), wanted in zip(holds, EXPECT_V):
        taken, final = settle(time, output, start, end - GUARD_S, BAND_V, FINAL_S)
        if abs(final - wanted) > TOLERANCE_V:
            raise MeasureError(f"{table_path}: hold at {start * 1e9:.1f} ns ends at {final:.4f} V")
        times.append(taken * 1e9)
    return times, [start for start, _ in holds]


def transistor_settle(folder):
    where, _ = simulate("settle", "benches/settle.sp", folder)
    return hold_times(where / "settle.txt", "ph2")


def stimulus(deck_text, vddd, path):
    """Model stimulus from the clock and input sources of the settle deck."""
    params = {"vddd": vddd, "vdd": vddd}
    clock_t, clock_v = pwl_source(deck_text, "vclk", params)
    inp_t, inp_v = pwl_source(deck_text, "vinp", params)
    inn_t, inn_v = pwl_source(deck_text, "vinn", params)

    # clock edges at half swing, input sampled at each of them
    level = vddd / 2
    edges = []
    for index in range(len(clock_t) - 1):
        low, high = clock_v[index], clock_v[index + 1]
        if (low - level) * (high - level) < 0:
            share = (level - low) / (high - low)
            edges.append((clock_t[index] + share * (clock_t[index + 1] - clock_t[index]), int(high > level)))
    if len(edges) < 4:
        raise MeasureError("settle deck: fewer than four clock edges")
    quarter = 0.125
    with open(path, "w") as handle:
        handle.write(f"0 {int(clock_v[0] > level)} 0 0 0 {quarter}\n")
        for when, state in edges:
            vin = np.interp(when, inp_t, inp_v) - np.interp(when, inn_t, inn_v)
            handle.write(f"{when * 1e9:.6f} {state} 0 0 {vin:.9f} {quarter}\n")
        handle.write(f"{clock_t[-1] * 1e9:.6f} {int(clock_v[-1] > level)} 0 0 0 {quarter}\n")
    return [when for when, state in edges if not state]


def build_model(where):
    binary = where / "hold.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                            str(ROOT / "model" / "hold_model.sv"), str(ROOT / "model" / "hold_tb.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    return binary


def run_model(binary, parameters, stimulus_path, wave, overrides=()):
    log = wave.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+stimulus={stimulus_path}",
                               f"+wave={wave}", f"+wave_ps={WAVE_PS}", *overrides],
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "FATAL" in log.read_text():
        raise BenchError(f"the model run failed; see {log}")


def model_settle(where, binary, parameters):
    run_model(binary, parameters, where / "stimulus.txt", where / "wave.txt")
    return hold_times(where / "wave.txt", "ph2")


def doublet_share(where, binary, parameters, step_v, bench_settle_s):
    """Share of the step left to the slow doublet, chosen so that the model
    settles a lone step of the slew bench's size as late as that bench."""
    stimulus_path = where / "step.txt"
    stimulus_path.write_text(f"0 1 0 0 {step_v / CAP_GAIN:.9f} 0.125\n25 0 0 0 {step_v / CAP_GAIN:.9f} 0.125\n"
                             f"75 1 0 0 0 0.125\n")

    def late(share):
        wave = where / "step_wave.txt"
        run_model(binary, parameters, stimulus_path, wave, ["+offset_v=0", "+noise_v=0", f"+doublet_frac={share}"])
        table = read_table(wave)
        time, vout, hold = column(table, "time"), column(table, "vout"), column(table, "ph2")
        inside = np.nonzero(hold > 0.5)[0]
        span = slice(inside[0] - 1, inside[-1] + 1)
        return step_settle(time[span], vout[span], BAND_V, STEP_FINAL_S) - bench_settle_s

    if late(0.0) >= 0:
        return 0.0
    if late(DOUBLET_MAX) < 0:
        raise BenchError(f"no doublet share up to {DOUBLET_MAX} settles as late as the slew bench")
    low, high = 0.0, DOUBLET_MAX
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if late(middle) < 0 else (low, middle)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, measured, hold_delay_s):
    wn_hz, zeta = two_pole(measured["loop_fc_hz"], measured["loop_pm_deg"])
    beta = measured["loop_dc"] / measured["a0_mid"]
    rows = [
        ("cap_gain",      CAP_GAIN,                       "flip-around gain, Cs/Cf + 1"),
        ("a0",            measured["a0"],                 "lowest DC gain over the output range"),
        ("beta",          beta,                           "loop bench DC loop gain over mid-range gain"),
        ("slew_v_ns",     measured["slew_v_s"] * 1e-9,    "differential, 20 to 60% of the slew bench step"),
        ("wn_mhz",        wn_hz * 1e-6,                   f"loop bench crossover {measured['loop_fc_hz'] * 1e-6:.4g} MHz"),
        ("zeta",          zeta,                           f"loop bench margin {measured['loop_pm_deg']:.4g} deg"),
        ("doublet_mhz",   1e-6 / (2 * np.pi * measured["tail_s"]), "tail of the slew bench step"),
        ("doublet_frac",  measured.get("doublet_frac", 0.0), "share that settles the slew bench step as late"),
        ("offset_v",      measured["offset_v"],           "input-referred, offset bench"),
        ("noise_v",       measured["noise_v"],            "input-referred rms, noise bench"),
        ("hold_delay_ns", hold_delay_s * 1e9,             "clock fall to PH2, settle run"),
        ("step_ps",       STEP_PS,                        "integration step"),
        ("seed",          int(os.environ.get("SIGNOFF_SEED") or 1), ""),
        ("stuck",         0,                              ""),
    ]
    with open(path, "w") as handle:
        handle.write(f"# hold model at {os.environ.get('SIGNOFF_CORNER', '?')}, written by model/model_bench.py\n")
        for name, value, note in rows:
            handle.write(f"{name:<14} {value:<14.8g}" + (f" # {note}" if note else "") + "\n")
    return {name: value for name, value, _ in rows}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the transistor settle run is the longest, so it takes one slot alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(transistor_settle, folder)
        measured = {}
        for bench in (gain_bench, loop_bench, boost_bench, slew_bench, noise_bench, offset_bench):
            measured.update(bench(folder))
        transistor_ns, starts = transistor.result()

    # model on the same clock and input, its hold starting as late as PH2
    where = folder / "model"
    where.mkdir(parents=True, exist_ok=True)
    deck_text = (ROOT / "benches" / "settle.sp").read_text()
    falls = stimulus(deck_text, float(os.environ["SIGNOFF_VDDD"]), where / "stimulus.txt")
    delays = [start - max(fall for fall in falls if fall < start) for start in starts]
    parameters = folder / "hold_model.params"
    binary = build_model(where)
    write_parameters(parameters, measured, float(np.mean(delays)))
    measured["doublet_frac"] = doublet_share(where, binary, parameters, measured["step_v"],
                                             measured["step_settle_s"])
    written = write_parameters(parameters, measured, float(np.mean(delays)))
    model_ns, _ = model_settle(where, binary, parameters)

    report({
        "slew_v_ns":            written["slew_v_ns"],
        "loop_fc_mhz":          measured["loop_fc_hz"] * 1e-6,
        "loop_pm_deg":          measured["loop_pm_deg"],
        "wn_mhz":               written["wn_mhz"],
        "zeta":                 written["zeta"],
        "a0_db":                20 * np.log10(written["a0"]),
        "beta":                 written["beta"],
        "offset_mv":            written["offset_v"] * 1e3,
        "noise_uv":             written["noise_v"] * 1e6,
        "hold_delay_ns":        written["hold_delay_ns"],
        "doublet_mhz":          written["doublet_mhz"],
        "boost_fc_mhz":         measured["boost_fc_hz"] * 1e-6,
        "doublet_frac":         written["doublet_frac"],
        "step_settle_ns":       measured["step_settle_s"] * 1e9,
        "model_settle_ns":      max(model_ns),
        "transistor_settle_ns": max(transistor_ns),
        "agree_ns":             agreement(model_ns, transistor_ns),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, loopgain.LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
