"""Spurious lines beside a tone"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError
from mahsplitgate.spectrum import strongest_spur

from conftest import FREQ

OMEGA = 2 * math.pi * FREQ
CYCLES = 100
TOP = 4 * FREQ


def record(lines, cycles=160, ragged_time=None):
    t = ragged_time(cycles) if ragged_time else np.linspace(0, cycles / FREQ, cycles * 128 + 1)
    x = 0.3 + np.zeros_like(t)
    for freq, amplitude in lines:
        x += amplitude * np.sin(2 * math.pi * freq * t + 0.4)
    return t, x


# known levels

@pytest.mark.parametrize("freq", [2.43e9, 2.4375e9, 1.21e9, 7.3e9])
def test_spur_of_known_level_reads_that_level(freq):
    t, x = record([(FREQ, 1.6), (freq, 1.6 * 10 ** (-35 / 20))])
    spur = strongest_spur(t, x, FREQ, CYCLES, TOP)
    print(f"spur at {spur.freq_hz / 1e9:.4f} GHz, {spur.dbc:.3f} dBc")
    assert spur.dbc == pytest.approx(-35.0, abs=0.2)
    assert spur.freq_hz == pytest.approx(freq, abs=2e6)
    assert spur.fundamental_v == pytest.approx(1.6, rel=1e-3)


def test_spur_on_ragged_simulator_steps(ragged_time):
    t, x = record([(FREQ, 1.0), (2.43e9, 0.01)], ragged_time=ragged_time)
    spur = strongest_spur(t, x, FREQ, CYCLES, TOP)
    assert spur.dbc == pytest.approx(-40.0, abs=0.3)


def test_harmonics_are_not_spurs():
    t, x = record([(FREQ, 1.0), (2 * FREQ, 0.3), (3 * FREQ, 0.1), (2.2e9, 1e-3)])
    spur = strongest_spur(t, x, FREQ, CYCLES, TOP)
    print(f"spur at {spur.freq_hz / 1e9:.4f} GHz, {spur.dbc:.3f} dBc")
    assert spur.freq_hz == pytest.approx(2.2e9, abs=2e6)
    assert spur.dbc == pytest.approx(-60.0, abs=0.3)


def test_line_above_the_band_is_left_out():
    t, x = record([(FREQ, 1.0), (11.3e9, 0.1), (1.7e9, 1e-3)])
    spur = strongest_spur(t, x, FREQ, CYCLES, TOP)
    assert spur.freq_hz == pytest.approx(1.7e9, abs=2e6)


# records that give no number

def test_record_without_the_tone_fails():
    t, x = record([(1.3e9, 0.5)])
    with pytest.raises(MeasurementError, match="no tone"):
        strongest_spur(t, x, FREQ, CYCLES, TOP)


def test_record_shorter_than_the_window_fails():
    t, x = record([(FREQ, 1.0)], cycles=60)
    with pytest.raises(MeasurementError):
        strongest_spur(t, x, FREQ, CYCLES, TOP)


def test_garbled_record_fails():
    t, x = record([(FREQ, 1.0)])
    x[len(x) // 2] = np.nan
    with pytest.raises(MeasurementError):
        strongest_spur(t, x, FREQ, CYCLES, TOP)


def test_band_below_the_tone_fails():
    t, x = record([(FREQ, 1.0), (1.7e9, 1e-3)])
    with pytest.raises(MeasurementError):
        strongest_spur(t, x, FREQ, CYCLES, 2e9)


def test_spur_beside_a_guard_of_two_bins():
    t, x = record([(FREQ, 1.0), (2.43e9, 10 ** (-55 / 20))])
    spur = strongest_spur(t, x, FREQ, CYCLES, TOP, guard_bins=2)
    assert spur.freq_hz == pytest.approx(2.43e9, abs=1e7)
    assert spur.dbc == pytest.approx(-55.0, abs=0.3)


def test_guard_of_two_bins_leaves_a_settling_ring_out():
    # a bias node ringing at 50 MHz after the tone starts modulates the tone
    t, _ = record([])
    ring = 0.05 * np.exp(-t / 30e-9) * np.sin(2 * math.pi * 50e6 * t)
    x = (1.0 + ring) * np.sin(OMEGA * t)
    near = strongest_spur(t, x, FREQ, CYCLES, TOP, guard_bins=1)
    far = strongest_spur(t, x, FREQ, CYCLES, TOP, guard_bins=2)
    print(f"guard 1: {near.freq_hz / 1e9:.4f} GHz {near.dbc:.2f} dBc, guard 2: {far.freq_hz / 1e9:.4f} GHz {far.dbc:.2f} dBc")
    assert abs(abs(near.freq_hz - FREQ) - 50e6) < 15e6
    assert far.dbc < near.dbc - 5.0
