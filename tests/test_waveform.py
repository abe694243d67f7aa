"""Table reader and waveform windows"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError
from mahsplitgate.waveform import harmonic, mean, phasor, read_table, uniform

from conftest import FREQ, PERIOD

OMEGA = 2 * math.pi * FREQ


# read tables

def test_read_table_returns_named_columns(write_table):
    t = np.array([0.0, 4e-14, 1e-13])
    path = write_table({"time": t, "v(rfout)": [0.0, 6.2831849e-4, 1.5e-3], "i(vsupply)": [0.0, -6.2831849e-6, -1e-5]})
    table = read_table(path, required=("v(rfout)", "i(vsupply)"))
    print(f"columns {list(table)}")
    assert list(table) == ["time", "v(rfout)", "i(vsupply)"]
    np.testing.assert_allclose(table["time"], t, rtol=1e-7)
    assert table["i(vsupply)"][1] == pytest.approx(-6.2831849e-6, rel=1e-7)


def test_read_table_ngspice_transient_header(tmp_path):
    # Lines copied from a wrdata file written by ngspice-45 for a transient run.
    text = (
        " time           v(in)          v(xdut.q)      v(xdut.xin.mid) i(v1)         \n"
        " 0.0000000e+00  0.0000000e+00  0.0000000e+00  0.0000000e+00  0.0000000e+00 \n"
        " 1.0000000e-13  6.2831849e-04  3.1414354e-08  3.1417495e-04 -3.1414354e-07 \n"
    )
    path = tmp_path / "tran.txt"
    path.write_text(text)
    table = read_table(path, required=("v(xdut.xin.mid)",))
    assert table["i(v1)"][1] == pytest.approx(-3.1414354e-07)
    assert table["v(xdut.xin.mid)"][1] == pytest.approx(3.1417495e-04)


def test_read_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency      v(out)         v(out)         v(in)         \n"
        " 1.0000000e+09  3.0000000e-01 -4.0000000e-01  1.0000000e+00 \n"
    )
    table = read_table(path)
    assert table["v(out)"][0] == pytest.approx(0.3 - 0.4j)
    assert not np.iscomplexobj(table["v(in)"])


def test_missing_required_column_raises(write_table):
    path = write_table({"time": [0.0, 1e-12], "v(rfout)": [0.0, 1.0]})
    with pytest.raises(MeasurementError, match=r"i\(vsupply\)"):
        read_table(path, required=("v(rfout)", "i(vsupply)"))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time           v(a)          \n", "no data"),
        (" time           v(a)          \n 0.0000000e+00  1.0000000e+00 \n 1.0000000e-12  abc \n", "not a number"),
        (" time           v(a)          \n 0.0000000e+00  1.0000000e+00 \n 1.0000000e-12 \n", "fields"),
        (" time           v(a)          \n 0.0000000e+00  1.0 2.0 \n", "fields"),
        (" time           v(a)          \n 0.0000000e+00  nan \n", "non-finite"),
        (" 0.0000000e+00  1.0000000e+00 \n", "column names"),
    ],
    ids=["empty", "header-only", "text-field", "short-row", "long-row", "nan", "no-header"],
)
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path)


def test_file_cut_mid_row_raises(write_table):
    t = np.linspace(0, 4 * PERIOD, 200)
    path = write_table({"time": t, "v(rfout)": np.cos(OMEGA * t), "i(vsupply)": -0.1 + 0 * t})
    text = path.read_text()
    path.write_text(text[: len(text) - 20])
    with pytest.raises(MeasurementError, match="fields"):
        read_table(path)


# resample

def test_uniform_spans_whole_cycles_ending_at_end(ragged_time):
    t = ragged_time(20)
    x = np.cos(OMEGA * t)
    end = 15.3 * PERIOD
    tu, xu = uniform(t, x, FREQ, 4, end=end, points_per_cycle=32)
    assert tu.size == 4 * 32
    assert tu[-1] == pytest.approx(end, rel=1e-12)
    assert tu[0] == pytest.approx(end - 4 * PERIOD + PERIOD / 32, rel=1e-12)
    np.testing.assert_allclose(np.diff(tu), PERIOD / 32, rtol=1e-6)
    np.testing.assert_allclose(xu, np.cos(OMEGA * tu), atol=2e-3)


def test_uniform_short_record_raises(ragged_time):
    t = ragged_time(5)
    with pytest.raises(MeasurementError, match="needs 10"):
        uniform(t, np.sin(OMEGA * t), FREQ, 10)
    with pytest.raises(MeasurementError):
        uniform(t, np.sin(OMEGA * t), FREQ, 4, end=3 * PERIOD)


def test_uniform_rejects_nan_and_partial_cycles(ragged_time):
    t = ragged_time(12)
    x = np.sin(OMEGA * t)
    with pytest.raises(MeasurementError, match="whole number"):
        uniform(t, x, FREQ, 2.5)
    x[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        uniform(t, x, FREQ, 10)


# extract harmonics

def test_phasor_amplitude_and_phase(ragged_time):
    t = ragged_time(12)
    x = 0.2 + 0.7 * np.cos(OMEGA * t + 0.3) + 0.1 * np.cos(3 * OMEGA * t - 1.0)
    fundamental = phasor(t, x, FREQ, 10)
    third = harmonic(t, x, FREQ, 3, 10)
    print(f"fundamental {fundamental:.5f}, third {third:.5f}")
    assert abs(fundamental) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(fundamental) == pytest.approx(0.3, abs=2e-3)
    assert abs(third) == pytest.approx(0.1, rel=1e-2)
    assert np.angle(third) == pytest.approx(-1.0, abs=2e-2)
    assert harmonic(t, x, FREQ, 0, 10).real == pytest.approx(0.2, abs=1e-4)
    assert mean(t, x, FREQ, 10) == pytest.approx(0.2, abs=1e-4)


def test_sine_has_negative_imaginary_phasor(ragged_time):
    t = ragged_time(12)
    value = phasor(t, np.sin(OMEGA * t), FREQ, 10)
    assert value.real == pytest.approx(0.0, abs=1e-3)
    assert value.imag == pytest.approx(-1.0, abs=1e-3)


def test_window_end_selects_cycles(ragged_time):
    t = ragged_time(30)
    amplitude = np.where(t < 15 * PERIOD, 1.0, 2.0)
    x = amplitude * np.cos(OMEGA * t)
    assert abs(phasor(t, x, FREQ, 10)) == pytest.approx(2.0, rel=1e-3)
    assert abs(phasor(t, x, FREQ, 10, end=14 * PERIOD)) == pytest.approx(1.0, rel=1e-3)


def test_harmonic_above_nyquist_raises(ragged_time):
    t = ragged_time(12)
    with pytest.raises(MeasurementError, match="Nyquist"):
        harmonic(t, np.cos(OMEGA * t), FREQ, 40, 10)
