"""Segmentation note table from run folders"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "modes_corners.py"
sys.path.insert(0, str(SCRIPT.parent))

import modes_corners  # noqa: E402

NOTE = "Title\n=====\n\nText.\n\n.. modes table: begin\nstale row\n.. modes table: end\n\nAfter.\n"


def write_run(folder, benefit="1.549", extra=""):
    folder.mkdir(parents=True)
    lines = [f"{name} = {index + 0.5:g}" for index, (name, _, _) in enumerate(modes_corners.FIGURES)]
    lines[0] = f"pae_backoff_gain_pts = {benefit}"
    (folder / "post.log").write_text("modes_1: pin  -20.0 dBm\n" + "\n".join(lines) + "\n" + extra)


def run(tmp_path):
    note = tmp_path / "note.rst"
    note.write_text(NOTE)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "signoff"), str(tmp_path / "sim"),
                             str(tmp_path / "out" / "spec" / "modes"), str(note)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, note.read_text(), result.stderr


def write_corners(tmp_path):
    for corner in modes_corners.CORNERS:
        write_run(tmp_path / "out" / "spec" / "modes" / corner)
    (tmp_path / "out" / "commit").write_text("abc1234\n")


def test_signoff_run_wins_over_the_sim_run_at_tt(tmp_path):
    write_corners(tmp_path)
    write_run(tmp_path / "signoff" / "tt", benefit="2.25")
    write_run(tmp_path / "sim" / "tt", benefit="1.11")
    code, note, _ = run(tmp_path)
    assert code == 0
    assert "     - 2.25\n" in note and "1.11" not in note
    assert "``signoff run signoff/mahsplitgate.toml``" in note
    assert "abc1234" in note
    assert note.startswith("Title\n") and note.endswith(".. modes table: end\n\nAfter.\n")
    assert "stale row" not in note


def test_sim_run_gives_tt_when_there_is_no_signoff_run(tmp_path):
    write_corners(tmp_path)
    write_run(tmp_path / "sim" / "tt", benefit="1.11")
    code, note, _ = run(tmp_path)
    assert code == 0
    assert "     - 1.11\n" in note
    assert "``signoff sim signoff/mahsplitgate.toml modes --corner tt``" in note


def test_failed_or_missing_corner_fails(tmp_path):
    write_corners(tmp_path)
    (tmp_path / "out" / "spec" / "modes" / "ss_hot" / "post.log").write_text("pae_backoff_gain_pts = 1.2\nerror: modes: broken\n")
    code, note, errors = run(tmp_path)
    assert code == 1
    assert "tt (no " in note
    assert "ss_hot (error: modes: broken)" in note
    assert "ff_cold" in note


def test_garbled_figure_fails(tmp_path):
    write_corners(tmp_path)
    write_run(tmp_path / "sim" / "tt", extra="pdc_total_all_ab_mw = nan!\n")
    code, note, _ = run(tmp_path)
    assert code == 1
    assert "unparsed line" in note
