# ==============================================================================
# test_selftest.py -- self-test word decoding
# ==============================================================================

import numpy as np

from conftest import CASES, measure

PERIOD = 50e-9
STEP = 0.5e-9
FIRST_EDGE = 5e-9


def sequence(word, pass_pin, done_edge=17, test_rise=100e-9, decisions=(6, 8, 10),
             held=(0.0, 0.25, -0.25), length=30):
    """Logic outputs, normalised to the digital supply, for a word on SOUT."""
    time = np.arange(0, length * PERIOD, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(length)
    clk = ((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE)
    after = edges[edges > test_rise]
    done_time = after[done_edge - 1]

    sout = np.zeros_like(time)
    for bit in range(7):
        start = after[done_edge - 8 + bit]
        value = (word >> (6 - bit)) & 1
        sout[(time >= start + 1e-9) & (time < start + PERIOD + 1e-9)] = value

    holdx = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, level in zip(decisions, held):
        edge = after[index - 1]
        holdx[(time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)] = 1
        vout[(time >= edge - PERIOD / 2) & (time < edge + PERIOD)] = level

    return {"time": time, "clk": clk * 1.0, "test": (time >= test_rise) * 1.0, "holdx": holdx,
            "sout": sout, "done": (time >= done_time + 1e-9) * 1.0,
            "pass": (time >= done_time + 1e-9) * float(pass_pin), "vout": vout}


def test_passing_word(table):
    code, figures, error = measure("selftest.py", table(sequence(0b0111001, 1)))
    assert code == 0, error
    assert figures == {"pass": 1, "clocks": 17, "word": 57, "vpos_mv": 250}


def test_failing_word(table):
    # zero step read as (1, 0): the word and PASS both say fail
    code, figures, _ = measure("selftest.py", table(sequence(0b1011000, 0)))
    assert code == 0
    assert figures["pass"] == 0 and figures["word"] == 88


def test_word_order_and_length(table):
    code, figures, _ = measure("selftest.py", table(sequence(0b0000011, 1, done_edge=20)))
    assert code == 0
    assert figures["word"] == 3 and figures["clocks"] == 20 and figures["pass"] == 0


def test_pass_pin_disagreeing_with_word_fails(table):
    code, _, error = measure("selftest.py", table(sequence(0b0111001, 0)))
    assert code != 0 and "PASS" in error


def test_positive_step_is_the_second_decision(table):
    code, figures, _ = measure("selftest.py", table(sequence(0b0111001, 1, held=(0.01, -0.2, 0.3))))
    assert code == 0 and abs(figures["vpos_mv"] + 200) < 1e-6


def test_no_done_fails(table):
    wave = sequence(0b0111001, 1)
    wave["done"] = np.zeros_like(wave["time"])
    code, _, error = measure("selftest.py", table(wave))
    assert code != 0 and "DONE" in error


def test_missing_and_garbled_input_fail(tmp_path):
    assert measure("selftest.py", tmp_path / "none.txt")[0] != 0
    assert measure("selftest.py", CASES / "garbled_wrdata.txt")[0] != 0
