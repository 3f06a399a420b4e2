# ==============================================================================
# conftest.py -- helpers shared by the measurement tests
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in data:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def measure(script, *args):
    """Run a measurement script; (exit code, {figure: value}, stderr)."""
    done = subprocess.run([sys.executable, str(ROOT / "measure" / script), *map(str, args)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture
def table(tmp_path):
    return lambda columns, name="wave.txt": write_table(tmp_path / name, columns)
