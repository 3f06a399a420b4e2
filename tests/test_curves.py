# ==============================================================================
# test_curves.py -- gain points and noise shares of the datasheet curves
# ==============================================================================

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "plots"))

import curves
from curves import CurveError

FREQUENCY = np.logspace(3, 9, 121)
NMOS = "m.xota.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8"
PMOS = "m.xstage.xtopp.xmp.msky130_fd_pr__pfet_01v8_lvt"


def noise_table(path, columns):
    names = ["frequency", "frequency"] + list(columns)
    rows = [FREQUENCY, FREQUENCY] + list(columns.values())
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(rows):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def gain_log(path, levels):
    lines = ["gain tt: header line"]
    for common in (0.83, 0.85, 0.87):
        for level, gain in levels:
            lines.append(f"cm {common} level {level} gain_db {gain}")
    lines.append("gain_db = 80")
    path.write_text("\n".join(lines) + "\n")
    return path


def ron_log(path, count=11):
    lines = ["bootsw_ron tt: header line"]
    for index in range(count):
        level = 0.6 + 0.05 * index
        lines.append(f"level {level:g} ron_s {90 + index:g} ron_f {120 - index:g}")
    lines.append("ron_mean = 100")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Gain points
# ------------------------------------------------------------------------------

LEVELS = [(-0.5, 84.25), (-0.25, 86.84), (0, 87.3), (0.25, 86.84), (0.5, 84.25)]


def test_gain_points_in_order(tmp_path):
    points = curves.gain_points(gain_log(tmp_path / "run.log", LEVELS))
    assert len(points) == 15
    assert points[0] == (0.83, -0.5, 84.25)
    assert points[7] == (0.85, 0.0, 87.3)


def test_gain_point_missing_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.gain_points(gain_log(tmp_path / "run.log", LEVELS[:4]))


@pytest.mark.parametrize("kind", ["gain", "ron"])
def test_garbled_point_fails(tmp_path, kind):
    if kind == "gain":
        path, reader, old, new = gain_log(tmp_path / "run.log", LEVELS), curves.gain_points, "gain_db 87.3", "gain_db nan"
    else:
        path, reader, old, new = ron_log(tmp_path / "run.log"), curves.ron_points, "ron_s 95", "ron_s -95"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(CurveError):
        reader(path)


def test_gain_log_missing_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.gain_points(tmp_path / "none.log")


# ------------------------------------------------------------------------------
# On-resistance points
# ------------------------------------------------------------------------------

def test_ron_points_keep_both_switches_apart(tmp_path):
    points = curves.ron_points(ron_log(tmp_path / "run.log"))
    assert len(points) == 11
    assert points[0] == (0.6, 90.0, 120.0)
    assert points[10] == pytest.approx((1.1, 100.0, 110.0))


def test_ron_point_missing_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.ron_points(ron_log(tmp_path / "run.log", 10))


def test_ron_levels_out_of_order_fail(tmp_path):
    path = ron_log(tmp_path / "run.log")
    path.write_text(path.read_text().replace("level 0.65 ", "level 0.55 "))
    with pytest.raises(CurveError):
        curves.ron_points(path)


def test_ron_log_missing_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.ron_points(tmp_path / "none.log")


# ------------------------------------------------------------------------------
# Noise parts
# ------------------------------------------------------------------------------

def test_flat_density_power():
    # 10 nV/rtHz from 1 kHz to 1 GHz is 1e-16 * (1e9 - 1e3) V^2
    density = np.full_like(FREQUENCY, 10e-9)
    assert curves.noise_power(FREQUENCY, density) == pytest.approx(1e-16 * (1e9 - 1e3), rel=1e-9)
    assert curves.noise_power(FREQUENCY, 2 * density) == pytest.approx(4e-16 * (1e9 - 1e3), rel=1e-9)


def test_device_names():
    assert curves.device_name(NMOS) == "ota/M1"
    assert curves.device_name(PMOS) == "topp/MP"
    assert curves.device_name("rinp") == "rinp"


def test_read_parts_keeps_device_totals(tmp_path):
    flat = np.full_like(FREQUENCY, 1e-9)
    path = noise_table(tmp_path / "parts.txt", {
        "inoise_spectrum": flat, "onoise_spectrum": flat,
        "onoise." + NMOS: flat, "onoise." + NMOS + ".id": flat, "onoise." + NMOS + ".1overf": flat,
        "onoise_rinp": flat, "onoise_rinp_thermal": flat})
    frequency, parts = curves.read_parts(path)
    assert np.allclose(frequency, FREQUENCY)
    assert sorted(parts) == ["ota/M1", "rinp"]


def test_kit_resistor_parts_add_in_power(tmp_path):
    body = "r.xbias.xr1.x0.rbody"
    head = "r.xbias.xr1.x0.rhead"
    path = noise_table(tmp_path / "parts.txt", {
        "onoise." + body: np.full_like(FREQUENCY, 3e-9),
        "onoise." + head: np.full_like(FREQUENCY, 4e-9),
        "onoise." + NMOS: np.full_like(FREQUENCY, 1e-9)})
    _, parts = curves.read_parts(path)
    assert sorted(parts) == ["bias/R1", "ota/M1"]
    assert np.allclose(parts["bias/R1"], 5e-9)


def test_device_twice_still_fails(tmp_path):
    flat = np.full_like(FREQUENCY, 1e-9)
    path = noise_table(tmp_path / "parts.txt", {"onoise." + NMOS: flat, "onoise_" + NMOS: flat})
    with pytest.raises(CurveError, match="appears twice"):
        curves.read_parts(path)


@pytest.mark.parametrize("order", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_shares_largest_first_and_hold_referred(order):
    # the hold run's output is twice the input, so its power counts a quarter
    flat = np.ones_like(FREQUENCY)
    track = (FREQUENCY, {"ota/M1": order[0] * flat, "topp/MP": order[1] * flat})
    hold = (FREQUENCY, {"ota/M1": 2 * order[0] * flat, "topp/MP": 2 * order[1] * flat})
    total, shares = curves.noise_shares(track, hold)
    span = FREQUENCY[-1] - FREQUENCY[0]
    assert total == pytest.approx(2 * (order[0] ** 2 + order[1] ** 2) * span, rel=1e-9)
    largest = "topp/MP" if order[1] > order[0] else "ota/M1"
    assert shares[0][0] == largest
    assert shares[0][1] == pytest.approx(2 * max(order) ** 2 * span, rel=1e-9)


def test_parts_garbled_fails(tmp_path):
    path = noise_table(tmp_path / "parts.txt", {"onoise." + NMOS: np.ones_like(FREQUENCY)})
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError):
        curves.read_parts(path)


def test_parts_without_devices_fails(tmp_path):
    path = noise_table(tmp_path / "parts.txt", {"onoise_spectrum": np.ones_like(FREQUENCY)})
    with pytest.raises(CurveError):
        curves.read_parts(path)


def test_parts_missing_file_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.read_parts(tmp_path / "none.txt")


def test_printed_totals(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("onoise_total = 1.25e-04\nnoise\nonoise_total = 2.5e-04\n")
    assert curves.printed_totals(path) == [1.25e-4, 2.5e-4]
    path.write_text("onoise_total = 1.25e-04\n")
    with pytest.raises(CurveError):
        curves.printed_totals(path)
