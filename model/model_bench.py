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
from model_params import (agreement, figures, fit_slow_component, need, pulse_centre, pwl_source,  # noqa: E402
                          settling_opens, slew_rate, step_edges, step_settle, two_pole)  # noqa: E402
from settle import extended_holds, settle  # noqa: E402
from waves import MeasureError, column, read_table, report  # noqa: E402

BAND_V          = 0.5e-3
PHASE_LEVEL     = 0.5
GUARD_S         = 1e-9
FINAL_S         = 10e-9
FULL_V          = (-0.5, 0.5)
FULL_HOLD_S     = 150e-9
QUARTER_V       = (-0.125, 0.125)
QUARTER_HOLD_S  = 40e-9
TOLERANCE_V     = 0.02
CAP_GAIN        = 2.0
STEP_PS         = 10
STEP_FINAL_S    = 3e-9
SETTLING_SHARE  = 0.1
SLOW_SHARES     = np.linspace(0.0, 0.9, 10)
SLOW_S          = np.geomspace(0.1e-9, 20e-9, 13)
WAVE_PS         = 50
FIT_WAVE_PS     = 10
MID_LEVEL       = re.compile(r"^cm 0\.85 level 0 gain_db (\S+)", re.MULTILINE)
INCLUDE         = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CELL_NAME       = re.compile(r"\b(sky130_fd_sc_hd__\w+)")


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
    injected = pulse_centre((ROOT / "benches" / "slew.sp").read_text(), "iinjp", {})
    return {"slew_v_s": slew_rate(time, vout),
            "step_settle_s": step_settle(time, vout, BAND_V, STEP_FINAL_S),
            "slew_wave": (time, vout - vout[0]),
            "injected_s": injected}


def offset_bench(folder):
    _, output = simulate("offset", "benches/offset.sp", folder)
    return {"offset_v": need(figures(output), "offset_mv", "offset") * 1e-3}


def noise_bench(folder):
    _, output = simulate("noise", "benches/noise.sp", folder)
    return {"noise_v": need(figures(output), "noise_uv", "noise") * 1e-6}


# ------------------------------------------------------------------------------
# Settling on the settle stimuli
# ------------------------------------------------------------------------------

def hold_times(table_path, phase_name, expect, least):
    table = read_table(table_path)
    time = column(table, "time", table_path)
    output = column(table, "vout", table_path)
    holds = extended_holds(time, column(table, phase_name, table_path), PHASE_LEVEL, least)
    if len(holds) != len(expect):
        raise MeasureError(f"{table_path}: {len(holds)} extended holds, {len(expect)} expected")
    times = []
    for (start, end), wanted in zip(holds, expect):
        taken, final = settle(time, output, start, end - GUARD_S, BAND_V, FINAL_S)
        if abs(final - wanted) > TOLERANCE_V:
            raise MeasureError(f"{table_path}: hold at {start * 1e9:.1f} ns ends at {final:.4f} V")
        times.append(taken * 1e9)
    return times, [start for start, _ in holds]


def transistor_settle(folder):
    """Full-scale and quarter-scale steps, one run after the other."""
    where, _ = simulate("settle", "benches/settle.sp", folder)
    full = hold_times(where / "settle.txt", "ph2", FULL_V, FULL_HOLD_S)
    where, _ = simulate("settle_quarter", "benches/settle_quarter.sp", folder)
    quarter = hold_times(where / "settle_quarter.txt", "ph2", QUARTER_V, QUARTER_HOLD_S)
    return full, quarter


def stimulus(deck_text, vddd, path):
    """Model stimulus from the clock and input sources of a settle deck."""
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


def run_model(binary, parameters, stimulus_path, wave, overrides=(), wave_ps=WAVE_PS):
    log = wave.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+stimulus={stimulus_path}",
                               f"+wave={wave}", f"+wave_ps={wave_ps}", *overrides],
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "FATAL" in log.read_text():
        raise BenchError(f"the model run failed; see {log}")


def model_settle(where, binary, parameters, name, expect, least):
    run_model(binary, parameters, where / f"{name}_stimulus.txt", where / f"{name}_wave.txt")
    return hold_times(where / f"{name}_wave.txt", "ph2", expect, least)


# ------------------------------------------------------------------------------
# Slow settling component, fitted to the slew bench waveform
# ------------------------------------------------------------------------------

def slew_step_model(where, binary, parameters, wave, static_gain, start):
    """Response of the model to the slew bench step, as a function of the
    slow component's share and time constant. The model's hold starts at
    start, the centre of the injected charge."""
    time, vout = wave
    _, final = step_edges(time, vout, STEP_FINAL_S)
    vin = final / static_gain
    stimulus_path = where / "slew_step.txt"
    stimulus_path.write_text(f"0 1 0 0 {vin:.9f} 0.125\n{start * 1e9:.6f} 0 0 0 {vin:.9f} 0.125\n"
                             f"{time[-1] * 1e9 + 1:.6f} 1 0 0 {vin:.9f} 0.125\n")

    def response(share, time_constant):
        path = where / "slew_step_wave.txt"
        run_model(binary, parameters, stimulus_path, path,
                  ["+hold_delay_ns=0", "+offset_v=0", "+noise_v=0", f"+slow_share={share:.9f}",
                   f"+slow_ns={time_constant * 1e9:.9f}"], wave_ps=FIT_WAVE_PS)
        table = read_table(path)
        model_time, model_vout, hold = column(table, "time"), column(table, "vout"), column(table, "ph2")
        return model_time[hold > 0.5], model_vout[hold > 0.5]

    return response


def fit_slow(where, binary, parameters, wave, static_gain, start):
    """Slow component by least squares over the settling part of the slew
    bench step, from where the transistor output stays within 10% of the
    step to the end of the record."""
    time, vout = wave
    response = slew_step_model(where, binary, parameters, wave, static_gain, start)

    # The model's slew limit is a hard clamp where the transistors leave the
    # slew gradually, so the window opens after that knee.
    opens = settling_opens(time, vout, STEP_FINAL_S, SETTLING_SHARE)
    share, time_constant, rms = fit_slow_component(response, time, vout, opens, SLOW_SHARES, SLOW_S)

    model_time, model_vout = response(share, time_constant)
    return {"slow_share": share, "slow_s": time_constant, "fit_rms_v": rms, "fit_opens_s": opens,
            "step_model_s": step_settle(model_time, model_vout, BAND_V, STEP_FINAL_S)}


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
        ("slow_share",    measured["slow_share"],         "slow settling component, fitted to the slew bench step"),
        ("slow_ns",       measured["slow_s"] * 1e9,       "its time constant, same fit"),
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
    where = folder / "model"
    where.mkdir(parents=True, exist_ok=True)
    binary = build_model(where)

    # The two settle runs take one slot, the block benches and the fit the
    # other, because the full-scale settle run alone is about as long as all
    # the block benches.
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(transistor_settle, folder)
        measured = {}
        for bench in (gain_bench, loop_bench, boost_bench, slew_bench, noise_bench, offset_bench):
            measured.update(bench(folder))
        fitting = write_parameters(where / "fit.params", {**measured, "slow_share": 0.0, "slow_s": 1e-9}, 0.0)
        static_gain = CAP_GAIN / (1 + 1 / (fitting["a0"] * fitting["beta"]))
        measured.update(fit_slow(where, binary, where / "fit.params", measured["slew_wave"], static_gain,
                                 measured["injected_s"]))
        (transistor_ns, starts), (quarter_transistor_ns, _) = transistor.result()

    # model on the same clock and input, its hold starting as late as PH2
    vddd = float(os.environ["SIGNOFF_VDDD"])
    falls = stimulus((ROOT / "benches" / "settle.sp").read_text(), vddd, where / "settle_stimulus.txt")
    stimulus((ROOT / "benches" / "settle_quarter.sp").read_text(), vddd, where / "settle_quarter_stimulus.txt")
    delays = [start - max(fall for fall in falls if fall < start) for start in starts]
    parameters = folder / "hold_model.params"
    written = write_parameters(parameters, measured, float(np.mean(delays)))
    model_ns, _ = model_settle(where, binary, parameters, "settle", FULL_V, FULL_HOLD_S)
    quarter_model_ns, _ = model_settle(where, binary, parameters, "settle_quarter", QUARTER_V, QUARTER_HOLD_S)

    report({
        "slew_v_ns":              written["slew_v_ns"],
        "loop_fc_mhz":            measured["loop_fc_hz"] * 1e-6,
        "loop_pm_deg":            measured["loop_pm_deg"],
        "wn_mhz":                 written["wn_mhz"],
        "zeta":                   written["zeta"],
        "a0_db":                  20 * np.log10(written["a0"]),
        "beta":                   written["beta"],
        "offset_mv":              written["offset_v"] * 1e3,
        "noise_uv":               written["noise_v"] * 1e6,
        "hold_delay_ns":          written["hold_delay_ns"],
        "boost_fc_mhz":           measured["boost_fc_hz"] * 1e-6,
        "slow_share":             written["slow_share"],
        "slow_ns":                written["slow_ns"],
        "fit_from_ns":            measured["fit_opens_s"] * 1e9,
        "fit_rms_mv":             measured["fit_rms_v"] * 1e3,
        "step_settle_ns":         measured["step_settle_s"] * 1e9,
        "step_model_ns":          measured["step_model_s"] * 1e9,
        "model_settle_ns":        max(model_ns),
        "transistor_settle_ns":   max(transistor_ns),
        "agree_ns":               agreement(model_ns, transistor_ns),
        "quarter_model_ns":       max(quarter_model_ns),
        "quarter_transistor_ns":  max(quarter_transistor_ns),
        "agree_quarter_ns":       agreement(quarter_model_ns, quarter_transistor_ns),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, loopgain.LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
