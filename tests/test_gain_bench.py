# ==============================================================================
# test_gain_bench.py -- gain bench fixtures on a behavioural amplifier
# ==============================================================================

import math
import re
import subprocess

import pytest

from conftest import CASES, ROOT

BENCHES = ["gain", "gain_edge"]
SPICEINIT = "set ngbehavior=hsa\nset numdgt=10\nset num_threads=1\n"
GAIN_DB = 80.0
EDGE = 0.5


def run(tmp_path, bench, drop_amplifier=False, **values):
    """Run a gain bench with the stand-ins of tests/cases; its output."""
    fixture = (ROOT / "benches" / "fixtures" / "gain_env.spice").read_text()
    fixture = fixture.replace(".include ../../spice/ota_gb.spice", "")
    stub = (CASES / "gain_stub.spice").read_text()
    for name, value in values.items():
        stub, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", stub, flags=re.M)
        assert count == 1, name
    if drop_amplifier:
        stub = re.sub(r"^\.subckt ota_gb .*?^\.ends ota_gb$", "", stub, flags=re.M | re.S)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include fixtures/gain_env.spice", fixture + stub)
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def figure(output):
    found = re.findall(r"^gain_db = (\S+)$", output, re.M)
    return float(found[0]) if len(found) == 1 else None


def points(output):
    return [tuple(map(float, match)) for match in
            re.findall(r"^cm (\S+) level (\S+) gain_db (\S+)$", output, re.M)]


def curved_db(curve, level):
    """Small-signal gain of vod = u + curve*u^2 at vod = level."""
    return GAIN_DB + 10 * math.log10(1 + 4 * curve * level)


# ------------------------------------------------------------------------------
# Known gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_flat_gain(tmp_path, bench):
    output = run(tmp_path, bench)
    assert figure(output) == pytest.approx(GAIN_DB, abs=0.01)
    assert len(points(output)) == (15 if bench == "gain" else 6)


@pytest.mark.parametrize("bench", BENCHES)
def test_offset_is_taken_out(tmp_path, bench):
    output = run(tmp_path, bench, stub_offset=5e-3)
    offsets = [float(value) for value in re.findall(r"^cm \S+ offset (\S+)$", output, re.M)]
    assert offsets == pytest.approx([5e-3] * 3, rel=1e-3)
    assert figure(output) == pytest.approx(GAIN_DB, abs=0.01)
    for cm, level, outp, outn in re.findall(r"^cm (\S+) level (\S+) outp (\S+) outn (\S+)", output, re.M):
        assert float(outp) - float(outn) == pytest.approx(float(level), abs=1e-4)
        assert (float(outp) + float(outn)) / 2 == pytest.approx(float(cm), abs=1e-4)


# ------------------------------------------------------------------------------
# Worst point, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("curve, worst", [(0.1, -EDGE), (-0.1, EDGE)])
def test_lower_edge_in_both_orders(tmp_path, bench, curve, worst):
    output = run(tmp_path, bench, stub_curve=curve)
    assert figure(output) == pytest.approx(curved_db(curve, worst), abs=0.01)
    assert figure(output) < curved_db(curve, -worst) - 1.5
    assert min(point[2] for point in points(output)) == pytest.approx(figure(output), abs=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("slope, cm", [(10, 0.83), (-10, 0.87)])
def test_lower_common_mode_in_both_orders(tmp_path, bench, slope, cm):
    output = run(tmp_path, bench, stub_cm_slope=slope)
    expected = GAIN_DB + 20 * math.log10(1 + slope * (cm - 0.85))
    assert figure(output) == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# No figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("limit, reached", [(0.498, False), (0.4995, True)])
def test_level_within_1_mv(tmp_path, bench, limit, reached):
    output = run(tmp_path, bench, stub_limit=limit)
    assert (figure(output) is not None) == reached
    assert ("levels not reached, no figure" in output) != reached


# The common-mode fixture leaves half the shift, so 4 mV puts an output 2 mV
# past 0.579 or 1.121 V at the outer common modes and 1 mV leaves it inside.
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("shift, reached", [(-4e-3, False), (4e-3, False), (-1e-3, True), (1e-3, True)])
def test_output_window(tmp_path, bench, shift, reached):
    output = run(tmp_path, bench, stub_cm_shift=shift)
    assert (figure(output) is not None) == reached


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_amplifier(tmp_path, bench):
    output = run(tmp_path, bench, drop_amplifier=True)
    assert figure(output) is None
    assert not points(output)
