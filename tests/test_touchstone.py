"""Touchstone files from the sparam bench's tables"""

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from mahsplitgate import MeasurementError

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import touchstone  # noqa: E402

HEADER = " frequency  S_1_1  S_1_1  S_2_1  S_2_1  S_1_2  S_1_2  S_2_2  S_2_2\n"
# unequal entries, so that a swapped pair or a lost sign shows
ROWS = (
    (1e8, 0.5 - 0.1j, 2.0 + 0.5j, 0.01 - 0.02j, -0.3 + 0.2j),
    (2.5e9, 0.1 + 0.2j, -8.0 + 3.0j, 0.003 + 0.001j, 0.4 - 0.1j),
    (1e10, -0.2 - 0.3j, 0.5 - 0.25j, -0.05 + 0.04j, 0.6 + 0.05j),
)


def write_table(path, rows=ROWS, extra=""):
    lines = [HEADER]
    for frequency, *values in rows:
        cells = [f"{frequency:.7e}"]
        for value in values:
            cells += [f"{value.real:.7e}", f"{value.imag:.7e}"]
        lines.append(" " + "  ".join(cells) + "\n")
    path.write_text("".join(lines) + extra)


def corner_folder(tmp_path, rows=ROWS, extra=""):
    folder = tmp_path / "run"
    folder.mkdir()
    write_table(folder / "sparam.txt", rows, extra)
    write_table(folder / "sparam_all_ab.txt", rows)
    return folder


def test_round_trip_keeps_every_entry(tmp_path):
    print("writing a known two-port and reading it back", flush=True)
    written = touchstone.write_corner(corner_folder(tmp_path), "tt", tmp_path / "out")
    assert [path.name for path in written] == ["mahsplitgate_tt_segmented.s2p", "mahsplitgate_tt_all_ab.s2p"]
    network = skrf.Network(str(written[0]))
    expected = np.array([[[s11, s12], [s21, s22]] for _, s11, s21, s12, s22 in ROWS])
    assert np.allclose(network.f, [row[0] for row in ROWS], rtol=1e-6)
    assert np.allclose(network.s, expected, atol=1e-6)
    assert np.allclose(network.z0, 50.0)
    # S21 is the large entry; a swap with S12 would put it at [0, 1]
    assert abs(network.s[1, 1, 0]) > 100 * abs(network.s[1, 0, 1])


def test_other_band_fails(tmp_path):
    print("a table that stops at 6 GHz must fail", flush=True)
    rows = ROWS[:2] + ((6e9, *ROWS[2][1:]),)
    with pytest.raises(MeasurementError, match="not the bench's"):
        touchstone.write_corner(corner_folder(tmp_path, rows), "tt", tmp_path / "out")


def test_garbled_table_fails(tmp_path):
    print("a table with a garbled row must fail", flush=True)
    with pytest.raises(MeasurementError):
        touchstone.write_corner(corner_folder(tmp_path, extra=" 2.0e10 0.1 oops\n"), "tt", tmp_path / "out")


def test_missing_corner_fails(tmp_path, capsys):
    print("a runs folder without every corner must fail", flush=True)
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    write_table(runs / "tt" / "sparam.txt")
    write_table(runs / "tt" / "sparam_all_ab.txt")
    assert touchstone.main([str(runs), str(tmp_path / "out")]) == 1
    assert "no such file" in capsys.readouterr().err
