"""Floating well check on extracted netlists with known answers"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_wells.py"


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_a_floating_well_fails(cases):
    code, out = run(cases / "wells_floating.spice")
    assert code == 1
    assert "floating well: well_n4_15_n3_65_dw" in out


def test_tied_wells_pass_and_a_resistor_body_is_only_noted(cases):
    code, out = run(cases / "wells_tied.spice")
    assert code == 0
    assert "note: net_12_5_21_75 floats but is not a well" in out
    assert "PASS" in out


def test_a_missing_netlist_fails(tmp_path):
    code, out = run(tmp_path / "absent.spice")
    assert code == 2
    assert "no such netlist" in out


def test_a_file_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing extracted\n")
    code, out = run(path)
    assert code == 2
