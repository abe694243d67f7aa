"""Netlist flattening and device voltage scan"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, benches
from mahsplitgate.stress import Device, flatten, save_line, save_vectors, worst_pair
from mahsplitgate.waveform import read_table

from conftest import FREQ

EXPECTED = [
    Device("xdut.xcell.xm1", "sg13_hv_nmos", {"d": "xdut.n_mid", "g": "rfin", "s": "xdut.xcell.mid", "b": "0"}),
    Device("xdut.xcell.xm2", "sg13_hv_pmos", {"d": "xdut.xcell.mid", "g": "xdut.bias", "s": "vdd_g", "b": "vdd_g"}),
    Device("xdut.xcell.xc1", "cap_cmim", {"plus": "xdut.n_mid", "minus": "0"}),
    Device("xdut.xcell.r1", "r", {"plus": "rfin", "minus": "xdut.bias"}),
    Device("xdut.xr1", "rppd", {"1": "xdut.n_mid", "2": "rfout", "bn": "0"}),
    Device("xdut.xiso", "isolbox", {"isosub": "0", "nwell": "vdd_g", "bn": "0"}),
    Device("xdut.c1", "c", {"plus": "rfout", "minus": "0"}),
    Device("rload", "r", {"plus": "rfout", "minus": "0"}),
]


def node_voltages():
    """Drain of xm1 swings against its source, which swings in antiphase: 5.5 V peak."""
    t = np.linspace(0.0, 4 / FREQ, 801)
    swing = np.sin(2 * math.pi * FREQ * t)
    return {
        "time": t,
        "v(rfin)": 0.1 * swing,
        "v(rfout)": 0.5 * swing,
        "v(vdd_g)": np.full_like(t, 1.5),
        "v(xdut.bias)": 0.75 + 0.05 * swing,
        "v(xdut.n_mid)": 3.0 * swing,
        "v(xdut.xcell.mid)": -2.5 * swing,
    }


def reversed_deck(cases, folder):
    """Copy the scan case with the element lines of every block in reverse order."""
    for name in ("scan_top.sp", "scan_cells.inc"):
        lines = (cases / name).read_text().splitlines()
        head = lines[:1] if name.endswith(".sp") else []
        body = lines[len(head):]

        # join continuation lines onto their element
        logical = []
        for line in body:
            if line.startswith("+"):
                logical[-1] += "\n" + line
            else:
                logical.append(line)

        # reverse runs of element lines between dot commands
        result, run = [], []
        for line in logical:
            if line and line[0].isalpha():
                run.append(line)
            else:
                result.extend(reversed(run))
                run = []
                result.append(line)
        result.extend(reversed(run))
        (folder / name).write_text("\n".join(head + result) + "\n")
    return folder / "scan_top.sp"


# flatten netlists

def test_flatten_names_hierarchical_nodes(cases):
    devices = flatten(cases / "scan_top.sp")
    for device in devices:
        print(f"{device.name:16} {device.kind:13} {device.nodes}")
    assert devices == EXPECTED
    assert {device.kind for device in devices} >= {
        "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "isolbox", "r", "c"
    }


def test_flatten_reversed_file_gives_same_devices(cases, tmp_path):
    devices = flatten(reversed_deck(cases, tmp_path))
    assert [device.name for device in devices] != [device.name for device in EXPECTED]
    assert sorted(devices) == sorted(EXPECTED)


def test_save_vectors_cover_every_node(cases):
    vectors = save_vectors(cases / "scan_top.sp")
    assert vectors == [
        "v(rfin)", "v(rfout)", "v(vdd_g)", "v(xdut.bias)", "v(xdut.n_mid)", "v(xdut.xcell.mid)"
    ]
    card = save_line(cases / "scan_top.sp", width=40)
    print(card)
    lines = card.splitlines()
    assert lines[0].startswith(".save v(")
    assert all(line.startswith("+ v(") for line in lines[1:])
    assert card.replace("\n+", "").split()[1:] == vectors
    assert save_vectors(EXPECTED, kinds="cap_cmim") == ["v(xdut.n_mid)"]


@pytest.mark.parametrize(
    "top, cells, message",
    [
        ("t\n.include missing.inc\n", None, "no such netlist"),
        ("t\nx1 a b nokit_cell\n", None, "unknown subcircuit"),
        ("t\nx1 a b c sg13_hv_nmos w=1u l=1u\n", None, "has 3 nodes"),
        ("t\n.include cells.inc\nx1 a b pair\n", ".subckt pair p n q\nr1 p n 1k\n.ends\n", "3 ports"),
        ("t\nd1 a 0 dmod\n", None, "does not handle"),
        ("t\n.include cells.inc\n", ".subckt open a b\nr1 a b 1k\n", "no .ends"),
    ],
    ids=["missing-include", "unknown-cell", "kit-node-count", "port-count", "diode", "no-ends"],
)
def test_flatten_errors(tmp_path, top, cells, message):
    (tmp_path / "top.sp").write_text(top)
    if cells:
        (tmp_path / "cells.inc").write_text(cells)
    with pytest.raises(MeasurementError, match=message):
        flatten(tmp_path / "top.sp")


# scan terminal voltages

def test_worst_pair_names_the_known_device(cases, write_table):
    table = read_table(write_table(node_voltages()))
    devices = flatten(cases / "scan_top.sp")
    vmax, name, pair = worst_pair(devices, table)
    print(f"worst {name} {pair}: {vmax:.3f} V")
    assert name == "xdut.xcell.xm1"
    assert pair == ("d", "s")
    assert vmax == pytest.approx(5.5, abs=1e-3)
    assert worst_pair(devices[::-1], table) == (vmax, name, pair)


def test_worst_pair_with_reversed_file(cases, tmp_path, write_table):
    table = read_table(write_table(node_voltages()))
    vmax, name, pair = worst_pair(flatten(reversed_deck(cases, tmp_path)), table)
    assert (name, pair) == ("xdut.xcell.xm1", ("d", "s"))
    assert vmax == pytest.approx(5.5, abs=1e-3)


def test_worst_pair_by_kind(cases):
    devices = flatten(cases / "scan_top.sp")
    table = node_voltages()
    assert worst_pair(devices, table, kinds={"cap_cmim"})[1:] == ("xdut.xcell.xc1", ("plus", "minus"))
    vmax, name, pair = worst_pair(devices, table, kinds="sg13_hv_pmos")
    assert (name, pair) == ("xdut.xcell.xm2", ("d", "s"))
    assert vmax == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["larger-second", "larger-first"])
def test_unequal_peaks_give_the_larger(order):
    # The larger peak is a negative excursion, so it only wins on magnitude.
    t = np.linspace(0.0, 1e-9, 101)
    table = {"time": t, "v(a)": 3.0 * np.sin(2e10 * t), "v(b)": -4.0 * np.abs(np.sin(2e10 * t))}
    devices = [
        Device("xsmall", "cap_cmim", {"plus": "a", "minus": "0"}),
        Device("xlarge", "cap_cmim", {"plus": "0", "minus": "b"}),
    ][::order]
    vmax, name, pair = worst_pair(devices, table)
    assert name == "xlarge"
    assert pair == ("plus", "minus")
    assert vmax == pytest.approx(4.0, rel=1e-3)


def test_missing_node_raises(cases):
    table = node_voltages()
    del table["v(xdut.xcell.mid)"]
    with pytest.raises(MeasurementError, match=r"v\(xdut\.xcell\.mid\)"):
        worst_pair(flatten(cases / "scan_top.sp"), table)


# scan pairs that carry signal

def static_and_swinging(t):
    """xrail sits at a steady 3.3 V with 50 mV of ripple, xsignal swings 2.4 V peak."""
    swing = np.sin(2 * math.pi * FREQ * t)
    table = {"time": t, "v(vdd)": 3.3 + 0.025 * swing, "v(out)": 2.4 * swing}
    devices = [
        Device("xrail", "cap_cmim", {"plus": "vdd", "minus": "0"}),
        Device("xsignal", "sg13_hv_nmos", {"d": "0", "g": "0", "s": "out", "b": "0"}),
    ]
    return table, devices


@pytest.mark.parametrize("order", [1, -1], ids=["static-first", "swinging-first"])
def test_swinging_pair_wins_the_signal_figure(order):
    t = np.linspace(0.0, 4 / FREQ, 801)
    table, devices = static_and_swinging(t)
    devices = devices[::order]
    vmax, name, pair = worst_pair(devices, table)
    print(f"all pairs: {name} {pair} {vmax:.4f} V")
    assert (name, pair) == ("xrail", ("plus", "minus"))
    assert vmax == pytest.approx(3.325, abs=1e-3)
    vmax, name, pair = worst_pair(devices, table, min_swing=0.1)
    print(f"moving pairs: {name} {pair} {vmax:.4f} V")
    assert (name, pair) == ("xsignal", ("d", "s"))
    assert vmax == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_equal_moving_peaks_go_to_the_lower_name(order):
    t = np.linspace(0.0, 4 / FREQ, 801)
    swing = np.sin(2 * math.pi * FREQ * t)
    table = {"time": t, "v(a)": 2.0 * swing, "v(b)": -2.0 * swing, "v(vdd)": np.full_like(t, 3.3)}
    devices = [
        Device("xa", "cap_cmim", {"plus": "a", "minus": "0"}),
        Device("xb", "cap_cmim", {"plus": "b", "minus": "0"}),
        Device("xdecap", "cap_cmim", {"plus": "vdd", "minus": "0"}),
    ][::order]
    vmax, name, pair = worst_pair(devices, table, min_swing=0.1)
    assert (name, pair) == ("xa", ("plus", "minus"))
    assert vmax == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("swing, expected", [(0.099, "xstatic"), (0.101, "xmoving")])
def test_swing_threshold_is_exclusive(swing, expected):
    # The moving pair has the larger peak, so it wins only once it is counted.
    t = np.linspace(0.0, 1 / FREQ, 201)
    wave = np.sin(2 * math.pi * FREQ * t)
    table = {"time": t, "v(a)": 3.0 + 0.5 * swing * wave, "v(b)": 2.0 + 0.1 * wave}
    devices = [
        Device("xmoving", "cap_cmim", {"plus": "a", "minus": "0"}),
        Device("xstatic", "cap_cmim", {"plus": "b", "minus": "0"}),
    ]
    for candidates in (devices, devices[::-1]):
        vmax, name, _ = worst_pair(candidates, table, min_swing=0.1)
        print(f"swing {swing * 1e3:.0f} mV: {name} {vmax:.4f} V")
        assert name == expected


def test_no_moving_pair_raises():
    t = np.linspace(0.0, 1 / FREQ, 201)
    table = {"time": t, "v(vdd)": 3.3 + 0.02 * np.sin(2 * math.pi * FREQ * t)}
    devices = [Device("xdecap", "cap_cmim", {"plus": "vdd", "minus": "0"})]
    assert worst_pair(devices, table)[1] == "xdecap"
    with pytest.raises(MeasurementError, match="no terminal pair moves"):
        worst_pair(devices, table, min_swing=0.1)


# s1 peak and C gate trough

def halves(high, low):
    """s1_p peaks at `high` and s1_n at `low`, c_p dips to -`high` and c_n to -`low`, in antiphase."""
    t = np.linspace(0.0, 4 / FREQ, 801)
    swing = np.sin(2 * math.pi * FREQ * t)
    return {"time": t,
            "v(xdut.s1_p)": 1.0 + (high - 1.0) * swing, "v(xdut.s1_n)": 1.0 - (low - 1.0) * swing,
            "v(xdut.c_p)": 0.5 - (high + 0.5) * swing, "v(xdut.c_n)": 0.5 + (low + 0.5) * swing}


@pytest.mark.parametrize("high, low, node", [(2.6, 2.2, "p"), (2.2, 2.6, "n")], ids=["p-higher", "n-higher"])
def test_s1_peak_and_c_trough_take_the_worse_half(high, low, node):
    table = halves(high, low)
    peak, where = benches.extreme(table, ("xdut.s1_p", "xdut.s1_n"), highest=True)
    print(f"s1 peak {peak:.4f} V on {where}")
    assert peak == pytest.approx(2.6, abs=1e-3)
    assert where == f"xdut.s1_{node}"
    trough, where = benches.extreme(table, ("xdut.c_p", "xdut.c_n"), highest=False)
    print(f"C gate trough {trough:.4f} V on {where}")
    assert trough == pytest.approx(-2.6, abs=1e-3)
    assert where == f"xdut.c_{node}"


def test_s1_peak_without_its_node_fails():
    table = halves(2.6, 2.2)
    del table["v(xdut.s1_n)"]
    with pytest.raises(MeasurementError, match=r"xdut\.s1_n"):
        benches.extreme(table, ("xdut.s1_p", "xdut.s1_n"), highest=True)
