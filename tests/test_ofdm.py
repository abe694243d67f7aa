"""OFDM-like signal and channel leakage"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, ofdm


@pytest.mark.parametrize("seed", [1, 2, 7])
@pytest.mark.parametrize("target_db", [6.0, 7.0, 8.0])
def test_seeded_record_reaches_its_papr(seed, target_db):
    record = ofdm.envelope(seed, target_db)
    print(f"seed {seed}: PAPR {ofdm.papr_db(record):.3f} dB for {target_db} dB")
    assert ofdm.papr_db(record) == pytest.approx(target_db, abs=0.1)
    assert np.mean(np.abs(record) ** 2) == pytest.approx(1.0)


def test_same_seed_same_record():
    assert np.array_equal(ofdm.envelope(5), ofdm.envelope(5))
    assert not np.array_equal(ofdm.envelope(5), ofdm.envelope(6))


def test_record_stays_in_its_band():
    record = ofdm.envelope(2)
    spectrum = np.abs(np.fft.fft(record)) ** 2
    band = ofdm.occupied()
    assert spectrum[~band].sum() < 1e-20 * spectrum[band].sum()
    assert ofdm.leakage([record]).aclr_dbc < -200


def test_unreachable_papr_fails():
    with pytest.raises(MeasurementError, match="already under"):
        ofdm.envelope(1, papr_target_db=20.0)


def test_qam_points_have_unit_power():
    points = ofdm.qam_symbols(100000, 16, np.random.default_rng(0))
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=0.01)
    assert len(np.unique(np.round(points.real, 6))) == 4
    with pytest.raises(MeasurementError):
        ofdm.qam_symbols(10, 8, np.random.default_rng(0))


def test_papr_of_a_known_envelope():
    envelope = np.array([1.0, 1.0, 1.0, 2.0])
    assert ofdm.papr_db(envelope) == pytest.approx(10.0 * math.log10(4.0 / 1.75))
    with pytest.raises(MeasurementError):
        ofdm.papr_db(np.zeros(8))


SPACING = ofdm.RATE_HZ / ofdm.SAMPLES
ADJACENT_BIN = round(ofdm.CHANNEL_HZ / SPACING)


def tone(bin_offset, amplitude):
    """A line on a bin, so the record holds whole cycles of it."""
    t = np.arange(ofdm.SAMPLES) / ofdm.RATE_HZ
    return amplitude * np.exp(2j * np.pi * bin_offset * SPACING * t)


@pytest.mark.parametrize("side", [-1, 1])
def test_leakage_of_a_known_line(side):
    # the main channel holds one line of unit power, the adjacent one a line 40 dB down
    main = tone(100, 1.0)
    adjacent = tone(side * ADJACENT_BIN + 7, 0.01)
    other = tone(-side * ADJACENT_BIN, 0.001)
    result = ofdm.leakage([main + adjacent + other])
    assert result.aclr_dbc == pytest.approx(-40.0, abs=1e-6)
    louder, quieter = (result.lower_dbc, result.upper_dbc) if side < 0 else (result.upper_dbc, result.lower_dbc)
    assert louder == pytest.approx(-40.0, abs=1e-6)
    assert quieter == pytest.approx(-60.0, abs=1e-6)


def test_leakage_sums_over_records():
    one = tone(1, 1.0) + tone(ADJACENT_BIN, 0.1)
    two = tone(1, 1.0)
    assert ofdm.leakage([one, two]).upper_dbc == pytest.approx(10.0 * math.log10(0.01 / 2.0), abs=1e-6)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        ofdm.leakage([np.array([1.0, np.nan] * 20)])
    with pytest.raises(MeasurementError):
        ofdm.leakage([np.zeros(64)])
