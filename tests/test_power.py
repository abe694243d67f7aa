"""Tone power, settling and PAE"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, NotSettled
from mahsplitgate.power import (
    available_power_dbm,
    check_settled,
    dbm,
    point,
    source_amplitude,
    tone_power_dbm,
    watts,
)
from mahsplitgate.waveform import read_table

from conftest import FREQ, PERIOD

OMEGA = 2 * math.pi * FREQ
TAU = 45 * PERIOD


# convert units

def test_dbm_and_watts():
    assert dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert dbm(0.5) == pytest.approx(26.9897, abs=1e-4)
    assert watts(30.0) == pytest.approx(1.0)
    assert watts(dbm(0.123)) == pytest.approx(0.123)
    with pytest.raises(MeasurementError):
        dbm(0.0)
    with pytest.raises(MeasurementError):
        dbm(-1e-3)


def test_available_power_and_source_amplitude_are_inverses():
    amplitude = source_amplitude(0.0)
    print(f"0 dBm from 50 ohm: {amplitude:.5f} V open-circuit peak")
    assert amplitude == pytest.approx(0.6325, abs=1e-4)
    assert available_power_dbm(1.0) == pytest.approx(dbm(1.0 / 400.0))
    for pin in (-30.0, -7.5, 0.0, 12.0):
        assert available_power_dbm(source_amplitude(pin)) == pytest.approx(pin, abs=1e-12)
        assert available_power_dbm(source_amplitude(pin, r=100.0), r=100.0) == pytest.approx(pin, abs=1e-12)
    assert source_amplitude(0.0, r=200.0) == pytest.approx(2 * amplitude)


# measure tone power

def test_one_volt_peak_is_10_dbm_despite_offset_and_harmonic(ragged_time):
    t = ragged_time(14)
    v = 0.35 + np.cos(OMEGA * t + 0.7) + 0.3 * np.cos(2 * OMEGA * t) + 0.1 * np.sin(3 * OMEGA * t)
    power = tone_power_dbm(t, v, FREQ, 10)
    print(f"1 V peak with offset and harmonics: {power:.4f} dBm")
    assert power == pytest.approx(10.0, abs=0.01)


def test_half_amplitude_reads_6_02_db_less(ragged_time):
    t = ragged_time(14)
    full = tone_power_dbm(t, np.cos(OMEGA * t), FREQ, 10)
    half = tone_power_dbm(t, 0.5 * np.cos(OMEGA * t), FREQ, 10)
    assert full - half == pytest.approx(6.0206, abs=0.01)
    assert tone_power_dbm(t, np.cos(OMEGA * t), FREQ, 10, r=100.0) == pytest.approx(full - 3.0103, abs=0.01)


def test_tone_power_from_file(write_table, ragged_time):
    t = ragged_time(12)
    path = write_table({"time": t, "v(rfout)": 2.0 * np.cos(OMEGA * t)})
    table = read_table(path, required=("v(rfout)",))
    assert tone_power_dbm(table["time"], table["v(rfout)"], FREQ, 10) == pytest.approx(16.0206, abs=0.01)


def test_truncated_waveform_file_raises(write_table, ragged_time):
    t = ragged_time(6)
    path = write_table({"time": t, "v(rfout)": np.cos(OMEGA * t)})
    table = read_table(path)
    with pytest.raises(MeasurementError, match="needs 10"):
        tone_power_dbm(table["time"], table["v(rfout)"], FREQ, 10)


def test_silent_output_raises():
    t = np.linspace(0, 12 * PERIOD, 2000)
    with pytest.raises(MeasurementError, match="no signal"):
        tone_power_dbm(t, np.zeros_like(t), FREQ, 10)


# check settling

def settling_record():
    t = np.linspace(0.0, 100 * PERIOD, 100 * 200 + 1)
    return t, np.exp(-t / TAU)


def window_mean(drift, first_cycle, last_cycle):
    a, b = first_cycle * PERIOD, last_cycle * PERIOD
    return drift * TAU * (math.exp(-a / TAU) - math.exp(-b / TAU)) / (b - a)


def test_drifting_tone_is_not_settled():
    t, decay = settling_record()
    drift = 1 - 10 ** (-0.4 / 20)
    vout = (1 - drift * decay) * np.cos(OMEGA * t)
    isupply = np.full_like(t, 0.12)

    # expect the window change from the envelope means
    expected = 20 * math.log10((1 - window_mean(drift, 90, 100)) / (1 - window_mean(drift, 45, 55)))
    with pytest.raises(NotSettled) as caught:
        check_settled(t, vout, isupply, FREQ)
    print(f"0.4 dB drift: {caught.value}")
    assert caught.value.delta_db == pytest.approx(expected, abs=2e-3)
    assert caught.value.delta_db > 0.05


def test_steady_tone_is_settled():
    t, _ = settling_record()
    result = check_settled(t, np.cos(OMEGA * t), np.full_like(t, 0.12), FREQ)
    print(f"steady tone: {result}")
    assert abs(result.delta_db) < 1e-3
    assert abs(result.delta_rel) < 1e-6


def test_drifting_supply_current():
    t, decay = settling_record()
    vout = np.cos(OMEGA * t)
    ripple = 0.02 * np.cos(2 * OMEGA * t)

    # measure the 3 % drift against its window means
    isupply = 0.12 * (1 - 0.03 * decay) + ripple
    early = 1 - window_mean(0.03, 45, 55)
    expected = (1 - window_mean(0.03, 90, 100) - early) / early
    with pytest.raises(NotSettled) as caught:
        check_settled(t, vout, isupply, FREQ, rel_tol=0.005)
    print(f"3 % drift: {caught.value}")
    assert caught.value.delta_rel == pytest.approx(expected, rel=0.02)

    # A 3 % drift with a 45-cycle constant moves the window mean by only
    # 0.63 %, inside the default 1 % limit, so 6 % is used to fail the defaults.
    isupply = 0.12 * (1 - 0.06 * decay) + ripple
    with pytest.raises(NotSettled, match="supply current"):
        check_settled(t, vout, isupply, FREQ)


def test_short_record_is_not_settled():
    t = np.linspace(0.0, 50 * PERIOD, 50 * 200 + 1)
    with pytest.raises(NotSettled, match="needs 55"):
        check_settled(t, np.cos(OMEGA * t), np.full_like(t, 0.1), FREQ)


# measure a sweep point

def test_point_known_pae(ragged_time):
    t = ragged_time(12)
    vout = 10.0 * np.cos(OMEGA * t)
    isupply = 0.5 + 0.2 * np.cos(2 * OMEGA * t)
    result = point(t, vout, isupply, 0.01, 2.5, 10.0, FREQ)
    print(f"point: {result}")
    assert result.pout_dbm == pytest.approx(30.0, abs=0.01)
    assert result.pdc_w == pytest.approx(2.5 * 0.51, rel=1e-4)
    assert result.pae_pct == pytest.approx(100 * (1.0 - 0.01) / 1.275, abs=0.05)
    assert result.gain_db == pytest.approx(20.0, abs=0.01)

    iref = np.full_like(t, 0.01)
    assert point(t, vout, isupply, iref, 2.5, 10.0, FREQ).pdc_w == pytest.approx(result.pdc_w)


def test_point_with_sink_current_raises(ragged_time):
    t = ragged_time(12)
    with pytest.raises(MeasurementError, match="delivered"):
        point(t, np.cos(OMEGA * t), np.full_like(t, -0.5), 0.0, 2.5, 0.0, FREQ)
