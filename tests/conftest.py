"""Shared test fixtures"""

from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
FREQ = 2.5e9
PERIOD = 1.0 / FREQ


def format_table(columns):
    """Text laid out as ngspice wrdata writes it (wr_singlescale, wr_vecnames, numdgt=7)."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<14}" for name in names)]
    for row in data:
        lines.append("".join(f"{value: .7e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_table(tmp_path):
    def write(columns, name="table.txt"):
        path = tmp_path / name
        path.write_text(format_table(columns))
        return path

    return write


@pytest.fixture
def ragged_time():
    """Non-uniform time points from 0 to cycles periods, steps of 1/200 to 1/80 period."""

    def make(cycles, seed=1):
        generator = np.random.default_rng(seed)
        steps = generator.uniform(PERIOD / 200, PERIOD / 80, size=int(cycles * 200) + 10)
        t = np.concatenate([[0.0], np.cumsum(steps)])
        t = t[t < cycles * PERIOD]
        return np.append(t, cycles * PERIOD)

    return make
