"""Tone power, settling and PAE"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasurementError, NotSettled
from .waveform import _check_record, mean, phasor


class Settling(NamedTuple):
    delta_db: float
    delta_rel: float


class Point(NamedTuple):
    pin_dbm: float
    pout_dbm: float
    pdc_w: float
    pae_pct: float
    gain_db: float


def dbm(watts):
    value = np.asarray(watts, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise MeasurementError(f"power must be positive and finite to express in dBm, got {watts}")
    result = 10.0 * np.log10(value * 1e3)
    return float(result) if result.ndim == 0 else result


def watts(dbm):
    value = np.asarray(dbm, dtype=float)
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"power in dBm must be finite, got {dbm}")
    result = 1e-3 * 10.0 ** (value / 10.0)
    return float(result) if result.ndim == 0 else result


def _check_resistance(r):
    if not (math.isfinite(r) and r > 0):
        raise MeasurementError(f"resistance must be positive, got {r}")


def available_power_dbm(amplitude_v, r=50.0):
    """Available power of a source with open-circuit peak amplitude A and resistance R."""
    _check_resistance(r)
    return dbm(np.square(amplitude_v) / (8.0 * r))


def source_amplitude(pin_dbm, r=50.0):
    """Open-circuit peak amplitude that makes pin_dbm available from resistance R."""
    _check_resistance(r)
    result = np.sqrt(8.0 * r * watts(pin_dbm))
    return float(result) if np.ndim(result) == 0 else result


def tone_power_dbm(t, v, freq, cycles, r=50.0, end=None):
    """Power of the fundamental of v delivered to a load resistor r."""
    _check_resistance(r)
    amplitude = abs(phasor(t, v, freq, cycles, end))
    if amplitude == 0:
        raise MeasurementError(f"no signal at {freq:.6g} Hz")
    return dbm(amplitude**2 / (2.0 * r))


def check_settled(t, vout, isupply, freq, window_cycles=10, lag_cycles=45,
                  db_tol=0.05, rel_tol=0.01, r=50.0):
    """Compare the last window with the window that ends lag_cycles earlier.

    Returns Settling(delta_db, delta_rel) when the fundamental output power
    moved by at most db_tol and the mean supply current by at most rel_tol
    (relative). Raises NotSettled otherwise, carrying both deltas.
    """
    t, vout = _check_record(t, vout)
    t, isupply = _check_record(t, isupply)
    if not freq > 0:
        raise MeasurementError(f"frequency must be positive, got {freq}")
    if not lag_cycles > 0:
        raise MeasurementError(f"lag_cycles must be positive, got {lag_cycles}")

    # check the record holds both windows
    period = 1.0 / freq
    span = (t[-1] - t[0]) / period
    needed = lag_cycles + window_cycles
    if span < needed - 1e-6:
        raise NotSettled(
            f"record holds {span:.2f} cycles, the settling check needs {needed}"
        )

    # measure both windows
    late_end = t[-1]
    early_end = t[-1] - lag_cycles * period
    late_db = tone_power_dbm(t, vout, freq, window_cycles, r, late_end)
    early_db = tone_power_dbm(t, vout, freq, window_cycles, r, early_end)
    late_current = mean(t, isupply, freq, window_cycles, late_end)
    early_current = mean(t, isupply, freq, window_cycles, early_end)
    if early_current == 0:
        raise MeasurementError("mean supply current is zero, relative drift is undefined")

    # compare against the limits
    delta_db = late_db - early_db
    delta_rel = (late_current - early_current) / abs(early_current)
    if abs(delta_db) > db_tol or abs(delta_rel) > rel_tol:
        raise NotSettled(
            f"not settled: output moved {delta_db:+.4f} dB (limit {db_tol}), "
            f"supply current {100 * delta_rel:+.3f} % (limit {100 * rel_tol:g} %) "
            f"over {lag_cycles} cycles",
            delta_db,
            delta_rel,
        )
    return Settling(delta_db, delta_rel)


def point(t, vout, isupply, iref, vdd, pin_dbm, freq, cycles=10, r_load=50.0):
    """One power-sweep point from the last `cycles` periods of a transient run.

    isupply and iref are delivered currents (positive into the circuit), for
    example -i(vsupply). iref can be a waveform or a constant.
    """
    pout_dbm = tone_power_dbm(t, vout, freq, cycles, r_load)

    # average the supply and reference currents
    current = mean(t, isupply, freq, cycles)
    if np.ndim(iref) == 0:
        current += float(iref)
    else:
        current += mean(t, iref, freq, cycles)
    pdc_w = float(vdd) * current
    if not pdc_w > 0:
        raise MeasurementError(
            f"DC input power is {pdc_w:.6g} W, expected delivered currents such as -i(vsupply)"
        )

    pae_pct = 100.0 * (watts(pout_dbm) - watts(pin_dbm)) / pdc_w
    return Point(float(pin_dbm), pout_dbm, pdc_w, pae_pct, pout_dbm - pin_dbm)
