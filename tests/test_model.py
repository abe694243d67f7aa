"""Behavioural model: tables and cascade"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, ofdm
from mahsplitgate.model import Cascade, Table
from mahsplitgate.model_bench import backoff_scale

# cubic block y = A1 x - A3 x^3, whose fundamental gain is A1 - 0.75 A3 a^2
A1 = 10.0
A3 = 2.0
CUBIC_INPUT_1DB_V = math.sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) * A1 / (0.75 * A3))


def cubic_table(top_v=1.2, points=200, phase_deg=None, supply_a=None):
    amplitude = np.geomspace(1e-3, top_v, points)
    output = amplitude * (A1 - 0.75 * A3 * amplitude**2)
    phase = np.zeros(points) if phase_deg is None else phase_deg(amplitude)
    supply = np.full(points, 0.01) if supply_a is None else supply_a(amplitude)
    return Table(amplitude, output, phase, supply, "cubic")


def unity(top_v=10.0):
    amplitude = np.array([1e-3, top_v])
    return Table(amplitude, amplitude, np.zeros(2), np.zeros(2), "unity")


def cubic_cascade(block=None):
    return Cascade(unity(), block or cubic_table(), unity(100.0), unity(100.0), unity(100.0), 0.0, 3.3)


def available_dbm(amplitude):
    return 10.0 * math.log10(amplitude**2 / 400.0 * 1e3)


def test_cubic_gives_its_textbook_compression_point():
    curve = cubic_cascade().sweep(step_db=0.05)
    textbook = available_dbm(CUBIC_INPUT_1DB_V)

    # the gain is referred to -20 dBm, where this cubic is 0.005 dB compressed
    reference = A1 - 0.75 * A3 * 400.0 * 1e-5
    exact = available_dbm(math.sqrt((A1 - reference * 10.0 ** (-1.0 / 20.0)) / (0.75 * A3)))
    print(f"IP1dB {curve.ip1db():.4f} dBm, textbook {textbook:.4f} dBm, from -20 dBm {exact:.4f} dBm")
    assert curve.ip1db() == pytest.approx(exact, abs=0.01)
    assert curve.ip1db() == pytest.approx(textbook, abs=0.03)
    # EMF into 50 ohm against the load voltage on 50 ohm: the power gain is 4 G^2
    assert curve.op1db() == pytest.approx(exact + 10.0 * math.log10(4.0 * reference**2) - 1.0, abs=0.01)


def test_reversed_table_gives_the_same_cascade():
    forward = cubic_table(phase_deg=lambda a: 30.0 * a, supply_a=lambda a: 0.01 + a)
    backward = Table(forward.input_v[::-1], forward.output_v[::-1], np.degrees(forward.phase_rad)[::-1],
                     forward.supply_a[::-1], "reversed")
    one = cubic_cascade(forward).sweep()
    other = cubic_cascade(backward).sweep()
    assert other.op1db() == pytest.approx(one.op1db(), abs=1e-9)
    assert other.pae_backoff() == pytest.approx(one.pae_backoff(), abs=1e-9)
    source = np.array([0.01, 0.1, 0.2])
    assert np.allclose(cubic_cascade(backward).output(source), cubic_cascade(forward).output(source))


def test_gain_below_the_first_row_is_the_first_rows():
    table = cubic_table()
    assert table.gain(1e-6) == pytest.approx(table.gain(table.input_v[0]))
    assert abs(table(0.0)) == 0.0


def test_interpolation_holds_a_phase_step_and_a_supply_slope():
    table = Table([0.1, 0.2], [1.0, 2.0], [0.0, 20.0], [0.001, 0.003], "two rows")
    middle = math.sqrt(0.1 * 0.2)
    assert np.degrees(np.angle(table.gain(middle))) == pytest.approx(10.0)
    assert table.supply(0.15) == pytest.approx(0.002)
    assert table.supply(0.01) == pytest.approx(0.001)


def test_input_above_the_table_fails():
    table = cubic_table(top_v=0.3)
    with pytest.raises(MeasurementError, match="above the table's top"):
        table.gain(0.31)
    with pytest.raises(MeasurementError, match="above the table's top"):
        table.supply(0.31)


def test_cascade_stops_at_the_tables_top():
    # the driver's own top, then the interstage's top reached through the cubic
    wide = Cascade(unity(), cubic_table(top_v=0.3), unity(100.0), unity(100.0), unity(100.0), 0.0, 3.3)
    assert wide.top_dbm() == pytest.approx(available_dbm(0.3), abs=1e-6)
    narrow = Cascade(unity(), cubic_table(top_v=0.3), unity(2.0), unity(100.0), unity(100.0), 0.0, 3.3)
    roots = np.roots([-0.75 * A3, 0.0, A1, -2.0])
    limit = min(root.real for root in roots if abs(root.imag) < 1e-12 and 0 < root.real < 0.3)
    print(f"interstage top 2 V reached at {limit:.5f} V into the cubic")
    assert narrow.top_dbm() == pytest.approx(available_dbm(limit), abs=1e-3)
    with pytest.raises(MeasurementError):
        narrow.point(narrow.top_dbm() + 0.5)


def test_pae_counts_every_supply_and_the_bias():
    block = cubic_table(supply_a=lambda a: np.full(a.shape, 0.02))
    cascade = Cascade(unity(), block, unity(100.0), unity(100.0), unity(100.0), 0.01, 2.0)
    pout_dbm, pdc_w, pae = cascade.point(-20.0)
    pout_w = 1e-3 * 10 ** (pout_dbm / 10)
    assert pdc_w == pytest.approx(2.0 * 0.03)
    assert pae == pytest.approx(100.0 * (pout_w - 1e-5) / 0.06)


def write(path, text):
    path.write_text(text)
    return path


def test_table_file_round_trip(tmp_path):
    table = cubic_table(points=12, phase_deg=lambda a: 5.0 * a)
    table.write(tmp_path / "cubic.csv")
    again = Table.read(tmp_path / "cubic.csv")
    assert np.allclose(again.input_v, table.input_v)
    assert np.allclose(again.phase_rad, table.phase_rad)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("input_v,output_v,phase_deg,supply_a\n", "no rows"),
    ("input_v,output_v,phase_deg\n0.1,1,0\n0.2,2,0\n", "header"),
    ("input_v,output_v,phase_deg,supply_a\n0.1,1,0,0.01\n0.2,2,0\n", "3 fields"),
    ("input_v,output_v,phase_deg,supply_a\n0.1,1,0,0.01\n0.2,x2,0,0.01\n", "not a number"),
    ("input_v,output_v,phase_deg,supply_a\n0.1,1,0,0.01\n", "at least 2"),
    ("input_v,output_v,phase_deg,supply_a\n0.1,1,0,0.01\n0.1,2,0,0.01\n", "more than once"),
    ("input_v,output_v,phase_deg,supply_a\n0.1,1,0,0.01\n0.2,nan,0,0.01\n", "NaN"),
])
def test_truncated_or_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        Table.read(write(tmp_path / "bad.csv", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such table"):
        Table.read(tmp_path / "absent.csv")


# OFDM through the cascade

def compressing(phase_deg_at_top):
    return cubic_table(top_v=1.4, phase_deg=lambda a: phase_deg_at_top * (a / 1.4) ** 2)


def test_zero_am_pm_leaves_the_spectrum_symmetric():
    record = ofdm.envelope(3)
    cascade = cubic_cascade(compressing(0.0))
    scale = backoff_scale(cascade, record, cascade.sweep().op1db() - 6.0)
    straight = ofdm.leakage([cascade.output(scale * record)])
    mirrored = ofdm.leakage([cascade.output(scale * np.conj(record))])
    print(f"lower {straight.lower_dbc:.3f} dBc, upper {straight.upper_dbc:.3f} dBc")
    assert mirrored.upper_dbc == pytest.approx(straight.lower_dbc, abs=1e-9)
    assert mirrored.lower_dbc == pytest.approx(straight.upper_dbc, abs=1e-9)
    assert abs(straight.lower_dbc - straight.upper_dbc) < 0.3


def test_am_pm_breaks_the_mirror():
    record = ofdm.envelope(3)
    cascade = cubic_cascade(compressing(20.0))
    scale = backoff_scale(cascade, record, cascade.sweep().op1db() - 6.0)
    straight = ofdm.leakage([cascade.output(scale * record)])
    mirrored = ofdm.leakage([cascade.output(scale * np.conj(record))])
    assert abs(mirrored.upper_dbc - straight.lower_dbc) > 1e-3


def test_backoff_scale_sets_the_mean_output():
    record = ofdm.envelope(4)
    cascade = cubic_cascade(compressing(0.0))
    target = cascade.sweep().op1db() - 6.0
    scale = backoff_scale(cascade, record, target)
    mean_w = np.mean(np.abs(cascade.output(scale * record)) ** 2) / 100.0
    assert 10.0 * math.log10(mean_w * 1e3) == pytest.approx(target, abs=1e-6)


def test_backoff_beyond_the_tables_fails():
    record = ofdm.envelope(4)
    cascade = cubic_cascade(cubic_table(top_v=0.4))
    with pytest.raises(MeasurementError, match="short of"):
        backoff_scale(cascade, record, 30.0)


def test_cascade_save_and_load(tmp_path):
    stage = Table([0.01, 5.0, 50.0], [0.02, 9.0, 60.0], [0.0, 5.0, 30.0], [0.01, 0.05, 0.1], "stage")
    cascade = Cascade(unity(), cubic_table(phase_deg=lambda a: 3 * a), unity(100.0), stage, unity(500.0),
                      0.004, 3.3)
    cascade.save(tmp_path, "segmented")
    again = Cascade.load(tmp_path, "segmented")
    assert again.point(-10.0) == pytest.approx(cascade.point(-10.0))
    (tmp_path / "cascade_segmented.csv").write_text("bias_a,vdd\n0.004\n")
    with pytest.raises(MeasurementError):
        Cascade.load(tmp_path, "segmented")
    (tmp_path / "table_stage_segmented.csv").unlink()
    with pytest.raises(MeasurementError, match="no such table"):
        Cascade.load(tmp_path, "segmented")
