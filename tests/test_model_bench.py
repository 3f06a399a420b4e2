# ==============================================================================
# test_model_bench.py -- settle stimulus for the hold model
# ==============================================================================

import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from waves import MeasureError  # noqa: E402


def test_clock_edges_and_sampled_input(tmp_path):
    path = tmp_path / "stimulus.txt"
    falls = model_bench.stimulus((CASES / "model_pwl.sp").read_text(), 1.8, path)
    assert falls == pytest.approx([30.15e-9, 80.15e-9])
    rows = np.loadtxt(path)
    # start, edges at half swing, end
    assert rows[:, 0] == pytest.approx([0, 5.15, 30.15, 55.15, 80.15, 80.3])
    assert list(rows[:, 1]) == [0, 1, 0, 1, 0, 0]
    # input moves from 0 to 0.25 V differential between 20 and 21 ns
    assert rows[:, 4] == pytest.approx([0, 0, 0.25, 0.25, 0.25, 0])


def test_deck_without_clock_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.stimulus("* no sources\nvinp inps 0 0.85\n", 1.8, tmp_path / "stimulus.txt")
