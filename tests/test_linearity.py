# ==============================================================================
# test_linearity.py -- end-point deviation of a held ramp
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, measure

from linearity import endpoint_deviation
from waves import MeasureError

LSB = 1.0 / 1024


def test_straight_line_with_gain_and_offset():
    inputs = np.linspace(-0.25, 0.25, 1001)
    assert endpoint_deviation(inputs, 1.998 * inputs + 0.003) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_bow(sign):
    # a parabola peaking 2 LSB away from the chord at mid-scale
    inputs = np.linspace(-0.25, 0.25, 1001)
    outputs = 2 * inputs + sign * 2 * LSB * (1 - (inputs / 0.25) ** 2)
    assert endpoint_deviation(inputs, outputs) == pytest.approx(2.0, abs=1e-6)


def test_worst_point_in_either_order():
    inputs = np.linspace(-0.25, 0.25, 101)
    outputs = 2 * inputs
    outputs[20] += 0.5 * LSB
    outputs[70] -= 1.5 * LSB
    assert endpoint_deviation(inputs, outputs) == pytest.approx(1.5)
    assert endpoint_deviation(inputs[::-1], outputs[::-1]) == pytest.approx(1.5)


def test_bad_ramps_fail():
    with pytest.raises(MeasureError):
        endpoint_deviation([0.1, 0.1, 0.1], [0.2, 0.2, 0.2])
    with pytest.raises(MeasureError):
        endpoint_deviation([0.1, 0.2], [0.2, 0.4])
    with pytest.raises(MeasureError):
        endpoint_deviation([0.1, 0.2, 0.3], [0.2, 0.4])


def test_command_line(table):
    inputs = np.linspace(-0.25, 0.25, 64)
    held = table({"time": np.arange(64) * 50e-9, "vout": 2 * inputs + LSB * np.sin(np.arange(64))}, "held.txt")
    sampled = table({"time": np.arange(64) * 50e-9, "vin": inputs}, "in.txt")
    code, found, _ = measure("linearity.py", held, sampled)
    assert code == 0 and 0.5 < found["deviation_lsb"] < 2.0
    code, _, _ = measure("linearity.py", CASES / "garbled_wrdata.txt", sampled)
    assert code == 1
