"""Stability factor and S-parameter reading"""

import math
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from mahsplitgate import MeasurementError
from mahsplitgate.stability import (
    from_wrdata, least_mu_frequency, load, mu, mu_min, s11_max_db, s21_db
)

Z0 = 50.0
FREQUENCIES = np.linspace(0.05e9, 12e9, 60)

# Output of ngspice-45 for cases/sp_unilateral.sp (wr_singlescale, wr_vecnames, numdgt=7).
NGSPICE_SP_TABLE = (
    " frequency      S_1_1          S_1_1          S_2_1          S_2_1          S_1_2          S_1_2          S_2_2          S_2_2         \n"
    " 1.0000000e+09  2.7730449e-01 -2.6751803e-01 -2.0436872e+00  4.2802884e-01  0.0000000e+00  0.0000000e+00  6.0000000e-01  0.0000000e+00 \n"
    " 2.0000000e+09  1.3430806e-01 -4.7513785e-01 -1.8148929e+00  7.6022056e-01  0.0000000e+00  0.0000000e+00  6.0000000e-01  0.0000000e+00 \n"
    " 3.0000000e+09 -4.4057600e-02 -6.0063632e-01 -1.5295078e+00  9.6101812e-01  0.0000000e+00  0.0000000e+00  6.0000000e-01  0.0000000e+00 \n"
)


def network(s11, s21, s12, s22, frequencies=FREQUENCIES):
    s = np.zeros((frequencies.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0)


def pi_pad(loss_db):
    """S-parameters of a matched resistive pi pad, from its ABCD matrix."""
    k = 10 ** (loss_db / 20)
    shunt = Z0 * (k + 1) / (k - 1)
    series = Z0 * (k * k - 1) / (2 * k)
    abcd = np.array([[1, 0], [1 / shunt, 1]]) @ np.array([[1, series], [0, 1]]) @ np.array([[1, 0], [1 / shunt, 1]])
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s21 = 2 / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s11, s21, s12, s22


def mu_by_hand(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def unilateral_s(f):
    """S-parameters of cases/sp_unilateral.sp: 100 ohm || 1 pF input, 40 mS transconductance, 200 ohm output."""
    z_in = 1 / (1 / 100 + 2j * math.pi * f * 1e-12)
    s11 = (z_in - Z0) / (z_in + Z0)
    s21 = -2 * 0.04 * (2 * z_in / (z_in + Z0)) * (200 * Z0 / (200 + Z0)) / 2
    return s11, s21, 0.0, (200 - Z0) / (200 + Z0)


# compute mu

def test_pi_pad_mu_matches_formula():
    s = pi_pad(3.0)
    expected = mu_by_hand(*s)
    value = mu_min(network(*s))
    print(f"3 dB pad: S21 {20 * math.log10(abs(s[1])):.4f} dB, mu {value:.6f}, by hand {expected:.6f}")
    assert value > 1
    assert value == pytest.approx(expected, rel=1e-12)
    assert value == pytest.approx(10 ** 0.3, rel=1e-9)


def test_high_reflection_with_gain_is_unstable():
    value = mu_min(network(0.9, 5.0, 0.2, 0.9))
    print(f"S11 = S22 = 0.9, S21 = 5, S12 = 0.2: mu {value:.5f}")
    assert value < 1
    assert value == pytest.approx(0.19 / (abs(0.9 + 0.19 * 0.9) + 1.0), rel=1e-12)


def test_mu_min_takes_the_least_point_in_band():
    s11 = np.where(FREQUENCIES > 8e9, 0.9, 0.0)
    data = network(s11, 0.5, 0.5, 0.0)
    assert mu_min(data, 0.1e9, 7e9) == pytest.approx(4.0)
    assert mu_min(data, 0.1e9, 10e9) == pytest.approx(mu(data)[-1])
    assert mu_min(data) < 1


@pytest.mark.parametrize("inside, outside", [(0.5, 0.9), (0.9, 0.5)], ids=["least-outside-band", "least-inside-band"])
def test_least_mu_frequency_in_a_sub_band(inside, outside):
    # One reflection peak at 3 GHz, inside 0.5 to 6 GHz, and one at 8 GHz outside it.
    s11 = np.zeros(FREQUENCIES.size)
    at_3 = np.argmin(np.abs(FREQUENCIES - 3e9))
    at_8 = np.argmin(np.abs(FREQUENCIES - 8e9))
    s11[at_3], s11[at_8] = inside, outside
    data = network(s11, 0.5, 0.5, 0.0)
    band_mu = mu_by_hand(inside, 0.5, 0.5, 0.0)
    print(f"S11 {inside} at 3 GHz, {outside} at 8 GHz: band mu {band_mu:.4f}")
    assert mu_min(data, 0.5e9, 6e9) == pytest.approx(band_mu, rel=1e-12)
    assert least_mu_frequency(data, 0.5e9, 6e9) == FREQUENCIES[at_3]
    whole = FREQUENCIES[at_3] if inside > outside else FREQUENCIES[at_8]
    assert least_mu_frequency(data, 0.1e9, 10e9) == whole
    with pytest.raises(MeasurementError, match="not covered"):
        least_mu_frequency(data, 0.01e9, 6e9)


def test_band_not_covered_raises():
    data = network(*pi_pad(3.0))
    with pytest.raises(MeasurementError, match="not covered"):
        mu_min(data, 0.1e9, 20e9)
    with pytest.raises(MeasurementError, match="not covered"):
        mu_min(data, 0.01e9, 10e9)
    with pytest.raises(MeasurementError, match="not covered"):
        s21_db(data, 13e9)


# read S-parameters

def test_s21_and_s11_readings():
    assert s21_db(network(*pi_pad(3.0)), 2.5e9) == pytest.approx(-3.0, abs=1e-9)
    assert s11_max_db(network(0.9, 5.0, 0.2, 0.9), 2e9, 3e9) == pytest.approx(20 * math.log10(0.9), abs=1e-9)
    rising = network(np.linspace(0.1, 0.5, FREQUENCIES.size), 0.5, 0.5, 0.0)
    top = np.interp(3.3e9, FREQUENCIES, np.linspace(0.1, 0.5, FREQUENCIES.size))
    assert s11_max_db(rising, 1e9, 3.3e9) == pytest.approx(20 * math.log10(top), abs=0.05)


# read files

def test_load_touchstone(tmp_path):
    data = network(*pi_pad(6.0))
    data.write_touchstone(str(tmp_path / "pad"))
    loaded = load(tmp_path / "pad.s2p")
    np.testing.assert_allclose(loaded.s, data.s, atol=1e-9)
    assert s21_db(loaded, 1e9) == pytest.approx(-6.0, abs=1e-6)


def test_load_errors(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        load(tmp_path / "absent.s2p")
    (tmp_path / "bad.s2p").write_text("# GHz S RI R 50\n1.0 0.1 zero 0.5 0.0 0.5 0.0 0.1 0.0\n")
    with pytest.raises(MeasurementError):
        load(tmp_path / "bad.s2p")
    one_port = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=np.full(FREQUENCIES.size, 0.2 + 0j), z0=Z0)
    one_port.write_touchstone(str(tmp_path / "single"))
    with pytest.raises(MeasurementError, match="2-port"):
        load(tmp_path / "single.s1p")


def check_unilateral(data):
    assert list(data.f) == [1e9, 2e9, 3e9]
    for index, f in enumerate(data.f):
        s11, s21, s12, s22 = unilateral_s(f)
        assert data.s[index, 0, 0] == pytest.approx(s11, abs=1e-6)
        assert data.s[index, 1, 0] == pytest.approx(s21, abs=1e-6)
        assert data.s[index, 0, 1] == pytest.approx(s12, abs=1e-6)
        assert data.s[index, 1, 1] == pytest.approx(s22, abs=1e-6)


def test_from_wrdata_reads_ngspice_sp_table(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(NGSPICE_SP_TABLE)
    data = from_wrdata(path)
    check_unilateral(data)

    # With S12 = 0, mu reduces to 1/|S22| and the port-1 form would give 1/|S11|.
    np.testing.assert_allclose(mu(data), 1 / 0.6, rtol=1e-6)


def test_from_wrdata_needs_complex_columns(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text(
        " frequency      S_1_1          S_2_1          S_1_2          S_2_2         \n"
        " 1.0000000e+09  1.0000000e-01  5.0000000e-01  5.0000000e-01  1.0000000e-01 \n"
    )
    with pytest.raises(MeasurementError, match="real and imaginary"):
        from_wrdata(path)
    path.write_text(" frequency      S_1_1          S_1_1         \n 1.0000000e+09  1.0000000e-01  0.0000000e+00 \n")
    with pytest.raises(MeasurementError, match="s_2_1"):
        from_wrdata(path)


def test_from_wrdata_on_live_ngspice_run(cases, tmp_path):
    # a missing simulator fails here, it is never skipped
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    shutil.copy(cases / "sp_unilateral.sp", tmp_path)
    run = subprocess.run(
        ["ngspice", "-b", "sp_unilateral.sp"], cwd=tmp_path, capture_output=True, text=True, check=False
    )
    assert run.returncode == 0, run.stdout + run.stderr
    check_unilateral(from_wrdata(tmp_path / "sp_unilateral.txt"))


# passive two-ports

OMEGA_BALUN = 2 * math.pi * 2.5e9


def coupled_windings(q1, q2, k, l1=2e-9, l2=3e-9):
    """Z matrix of two coupled windings with series loss."""
    x1, x2 = OMEGA_BALUN * l1, OMEGA_BALUN * l2
    mutual = 1j * k * math.sqrt(x1 * x2)
    return complex(x1 / q1, x1), mutual, mutual, complex(x2 / q2, x2)


def least_loss_formula(q1, q2, k):
    figure = k * k * q1 * q2
    return -10 * math.log10(figure / (1 + math.sqrt(1 + figure)) ** 2)


@pytest.mark.parametrize("k, expected", [(1.0, 0.8671), (0.7, 1.2367)])
def test_least_loss_of_q10_windings(k, expected):
    from mahsplitgate.stability import least_loss_db
    assert least_loss_db(*coupled_windings(10, 10, k)) == pytest.approx(expected, abs=2e-4)


def test_least_loss_is_the_same_from_either_port():
    from mahsplitgate.stability import least_loss_db
    z11, z12, z21, z22 = coupled_windings(8, 14, 0.75)
    forward = least_loss_db(z11, z12, z21, z22)
    assert forward == pytest.approx(least_loss_formula(8, 14, 0.75), rel=1e-6)
    assert least_loss_db(z22, z21, z12, z11) == pytest.approx(forward, rel=1e-9)


def test_least_loss_refuses_an_active_network():
    from mahsplitgate.stability import least_loss_db
    z11, z12, z21, z22 = coupled_windings(10, 10, 0.7)
    with pytest.raises(MeasurementError):
        least_loss_db(complex(-1.0, z11.imag), z12, z21, z22)
    with pytest.raises(MeasurementError):
        least_loss_db(z11, 0, 0, z22)
    with pytest.raises(MeasurementError):
        least_loss_db(z11, z12, complex(math.nan, 0), z22)


def test_winding_q_and_coupling():
    from mahsplitgate.stability import coupling, winding_q
    z11, z12, _, z22 = coupled_windings(10, 20, 0.6)
    assert winding_q(z11) == pytest.approx(10.0, rel=1e-9)
    assert winding_q(z22) == pytest.approx(20.0, rel=1e-9)
    assert coupling(z11, z12, z22) == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(MeasurementError):
        winding_q(complex(0.0, 5.0))
