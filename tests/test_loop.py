"""Loop gain, phase margin and the loop bench"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, benches
from mahsplitgate.loop import double_injection, from_probe, margins

FREQ = np.logspace(3, math.log10(3e9), 260)


def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def probe_readings(yaa, yab, yba, ybb):
    """What the deck's probe reads on a loop given by its admittances at the break."""
    size = np.broadcast(yaa, yab, yba, ybb).shape
    v_return, v_forward, i_probe = (np.empty(size, dtype=complex) for _ in range(3))
    for index in np.ndindex(size):
        y = [[np.broadcast_to(value, size)[index] for value in row] for row in ((yaa, yab), (yba, ybb))]
        # 1 V from the return side (a) to the forward side (b), no net current in
        voltage = np.linalg.solve([[-1, 1], [y[0][0] + y[1][0], y[0][1] + y[1][1]]], [1, 0])
        v_return[index], v_forward[index] = voltage
        # 1 A into the return side, both sides at one voltage
        level = 1 / (y[0][0] + y[0][1] + y[1][0] + y[1][1])
        i_probe[index] = -(y[1][0] + y[1][1]) * level
    return v_return, v_forward, i_probe


# margins of known loops

def test_second_pole_at_the_gain_bandwidth_gives_the_textbook_margin():
    # The closed loop is second order with damping 0.5, so the margin is
    # 51.8 degrees and unity gain falls at 0.786 of the second pole.
    gain = two_pole(FREQ, 1e4, 1e3, 1e7)
    margin, unity = margins(FREQ, gain)
    print(f"margin {margin:.3f} degrees, unity gain at {unity / 1e6:.4f} MHz")
    assert margin == pytest.approx(51.83, abs=0.1)
    assert unity == pytest.approx(1e7 * math.sqrt((math.sqrt(5) - 1) / 2), rel=0.01)


def test_single_pole_loop_has_ninety_degrees():
    margin, unity = margins(FREQ, 1e3 / (1 + 1j * FREQ / 1e4))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert unity == pytest.approx(1e7, rel=0.01)


def test_third_pole_past_unity_makes_the_margin_negative():
    gain = two_pole(FREQ, 1e5, 1e2, 1e6) / (1 + 1j * FREQ / 2e6)
    margin, _ = margins(FREQ, gain)
    assert margin < 0


@pytest.mark.parametrize(
    "gain, message",
    [(two_pole(FREQ, 0.5, 1e3, 1e7), "never above unity"),
     (two_pole(FREQ, 1e9, 1e3, 1e7), "ends above unity"),
     (-two_pole(FREQ, 1e4, 1e3, 1e7), "not negative feedback")],
    ids=["below-unity", "above-unity", "positive-feedback"],
)
def test_loop_without_a_proper_crossing_fails(gain, message):
    with pytest.raises(MeasurementError, match=message):
        margins(FREQ, gain)


def test_garbled_loop_gain_fails():
    gain = two_pole(FREQ, 1e4, 1e3, 1e7)
    with pytest.raises(MeasurementError, match="rising"):
        margins(FREQ[::-1], gain[::-1])
    gain[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        margins(FREQ, gain)


# double injection

def test_unilateral_loop_gives_gm_over_the_node_conductance():
    s = 2j * math.pi * FREQ
    output, transfer, inward = 1e-6 + s * 1e-12, 1e-3, 1e-7
    loop = from_probe(*probe_readings(output, transfer, 0.0, inward))
    assert np.allclose(loop, transfer / (output + inward), rtol=1e-9)


def test_passive_reciprocal_break_has_no_loop_gain():
    loop = from_probe(*probe_readings(2e-3, -1e-3, -1e-3, 3e-3))
    assert np.allclose(loop, 0.0, atol=1e-12)


def test_double_injection_needs_equal_shapes():
    with pytest.raises(MeasurementError):
        double_injection(np.ones(3), np.ones(4))


# loop bench files

def write_complex(path, frequency, columns):
    names = ["frequency"]
    data = [frequency]
    for name, vector in columns.items():
        names += [name, name]
        data += [np.real(vector), np.imag(vector)]
    rows = np.column_stack(data)
    lines = ["".join(f" {name:<14}" for name in names)]
    lines += ["".join(f" {value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_mode(folder, mode, second_pole, loop_level=1.23):
    (folder / f"loop_{mode}_op.txt").write_text(
        " vdd v(loop_out) v(xbias.c_gate) v(vg_c) v(vg_ab)\n"
        f" 3.3 {loop_level} 0.506 0.506 1.05\n")
    s = 2j * math.pi * FREQ
    # follower with 1 mS into the return node, 1 MOhm and 1 pF there
    output = 1e-6 + s * 1e-12
    transfer = 1e-3 / (1 + 1j * FREQ / second_pole)
    v_return, v_forward, i_probe = probe_readings(output, transfer, 0.0, 1e-12 + s * 1e-16)
    write_complex(folder / f"loop_{mode}_voltage.txt", FREQ,
                  {"v(loop_out)": v_return, "v(loop_in)": v_forward})
    write_complex(folder / f"loop_{mode}_current.txt", FREQ, {"i(vprobe)": i_probe})


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_loop_bench_prints_margin_and_unity_gain_of_each_mode(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    # 1 mS into 1 pF reaches unity near 159 MHz, where the second pole sits in segmented mode
    write_mode(tmp_path, 1, 1e9 / (2 * math.pi))
    write_mode(tmp_path, 0, 1e12)
    benches.loop_bench(str(tmp_path))
    figures = printed(capsys)
    print(figures)
    assert figures["pm_segmented_deg"] == pytest.approx(51.83, abs=0.2)
    assert figures["ugf_segmented_mhz"] == pytest.approx(159.15 * 0.786, rel=0.01)
    assert figures["pm_all_ab_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["ugf_all_ab_mhz"] == pytest.approx(159.15, rel=0.01)


def test_loop_bench_with_a_railed_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_mode(tmp_path, 1, 1e8, loop_level=3.25)
    write_mode(tmp_path, 0, 1e8)
    with pytest.raises(MeasurementError, match="does not regulate"):
        benches.loop_bench(str(tmp_path))


def test_loop_bench_with_a_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_mode(tmp_path, 1, 1e8)
    write_mode(tmp_path, 0, 1e8)
    path = tmp_path / "loop_0_current.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        benches.loop_bench(str(tmp_path))
