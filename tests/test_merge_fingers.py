"""Merging parallel fingers of an extracted netlist"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
sys.modules["merge_fingers"] = merge_fingers
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return [line.split() for line in lines if "sg13_hv_nmos" in line]


def test_fingers_in_both_orientations_sum_into_one_device():
    lines = (CASES / "fingers_extracted.spice").read_text().splitlines()
    names = merge_fingers.schematic_names(CASES / "fingers_schematic.spice")
    result, _ = merge_fingers.merge(lines, names)
    merged = devices(result)
    assert len(merged) == 2
    main = next(words for words in merged if words[0] == "XMmain")
    params = dict(word.split("=") for word in main[6:])
    assert params["w"] == "15u"
    assert params["ng"] == "3"
    assert params["as"] == "4p"
    assert params["ps"] == "14u"
    # the capacitor passes through unchanged
    assert "Cw0 d VSS 1e-15" in result


def test_a_group_without_a_schematic_twin_keeps_a_made_up_name():
    lines = (CASES / "fingers_extracted.spice").read_text().splitlines()
    result, _ = merge_fingers.merge(lines, {})
    assert all(words[0].startswith("XM") for words in devices(result))


def test_a_finger_without_its_area_fails():
    lines = ["X0 d g s VSS sg13_hv_nmos w=5u l=0.45u"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_a_garbled_number_fails():
    lines = ["X0 d g s VSS sg13_hv_nmos ad=1x pd=4u as=1p ps=4u w=5u l=0.45u"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)
