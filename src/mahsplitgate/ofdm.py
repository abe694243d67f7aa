"""OFDM-like test signal and adjacent-channel leakage"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasurementError

# 3.75 kHz subcarriers, 2400 of them in a 10 MHz channel
RATE_HZ = 122.88e6
SAMPLES = 32768
OCCUPIED_HZ = 9e6
CHANNEL_HZ = 10e6
CLIP_PASSES = 8
PAPR_TOLERANCE_DB = 0.02


class Leakage(NamedTuple):
    aclr_dbc: float
    lower_dbc: float
    upper_dbc: float


def frequencies(samples=SAMPLES, rate_hz=RATE_HZ):
    return np.fft.fftfreq(samples, 1.0 / rate_hz)


def occupied(samples=SAMPLES, rate_hz=RATE_HZ, occupied_hz=OCCUPIED_HZ):
    """Bins of the active subcarriers: within half the occupied band, DC left empty."""
    freq = frequencies(samples, rate_hz)
    return (np.abs(freq) <= occupied_hz / 2) & (freq != 0)


def qam_symbols(count, order, rng):
    """Square QAM points of unit mean power."""
    side = math.isqrt(order)
    if side * side != order or side < 2:
        raise MeasurementError(f"QAM order must be a square of at least 4, got {order}")
    levels = 2.0 * np.arange(side) - (side - 1)
    points = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return points / math.sqrt(2.0 * (side * side - 1) / 3.0)


def papr_db(envelope):
    """Peak over mean power of a complex envelope."""
    power = np.abs(np.asarray(envelope)) ** 2
    if power.size == 0 or not np.all(np.isfinite(power)) or not power.mean() > 0:
        raise MeasurementError("PAPR needs a finite envelope with power")
    return 10.0 * math.log10(power.max() / power.mean())


def clip_and_filter(envelope, band, limit_db, passes=CLIP_PASSES):
    """Clip the magnitude limit_db above the RMS, then clear the bins outside the band, `passes` times."""
    x = np.asarray(envelope, dtype=complex)
    for _ in range(passes):
        limit = math.sqrt(np.mean(np.abs(x) ** 2)) * 10.0 ** (limit_db / 20.0)
        magnitude = np.abs(x)
        over = magnitude > limit
        x = x.copy()
        x[over] *= limit / magnitude[over]
        spectrum = np.fft.fft(x)
        spectrum[~band] = 0.0
        x = np.fft.ifft(spectrum)
    return x


def envelope(seed, papr_target_db=8.0, order=16, samples=SAMPLES, rate_hz=RATE_HZ,
             occupied_hz=OCCUPIED_HZ):
    """One periodic record of seeded random QAM subcarriers, clipped and filtered to a PAPR.

    The record is one long symbol, so it repeats exactly and its spectrum
    needs no window. Returns the envelope at unit RMS.
    """
    rng = np.random.default_rng(seed)
    band = occupied(samples, rate_hz, occupied_hz)
    spectrum = np.zeros(samples, dtype=complex)
    spectrum[band] = qam_symbols(int(band.sum()), order, rng)
    x = np.fft.ifft(spectrum)
    if papr_db(x) <= papr_target_db:
        raise MeasurementError(f"the record's PAPR, {papr_db(x):.2f} dB, is already under "
                               f"{papr_target_db:g} dB, so clipping cannot reach it")

    # search the clip level for the target, since filtering regrows the peaks
    low, high = 0.0, papr_target_db
    for _ in range(40):
        clipped = clip_and_filter(x, band, high)
        if papr_db(clipped) >= papr_target_db:
            break
        low, high = high, high + 1.0
    for _ in range(40):
        limit = 0.5 * (low + high)
        clipped = clip_and_filter(x, band, limit)
        error = papr_db(clipped) - papr_target_db
        if abs(error) <= PAPR_TOLERANCE_DB:
            return clipped / math.sqrt(np.mean(np.abs(clipped) ** 2))
        low, high = (limit, high) if error < 0 else (low, limit)
    raise MeasurementError(f"clipping did not reach {papr_target_db:g} dB of PAPR")


def channel_power(spectrum, freq, centre_hz, width_hz):
    chosen = np.abs(freq - centre_hz) <= width_hz / 2
    if not np.any(chosen):
        raise MeasurementError(f"no bin within {width_hz / 2:.4g} Hz of {centre_hz:.4g} Hz")
    return float(np.sum(np.abs(spectrum[chosen]) ** 2))


def leakage(records, rate_hz=RATE_HZ, occupied_hz=OCCUPIED_HZ, channel_hz=CHANNEL_HZ):
    """Adjacent channel power over main channel power, each in the occupied width, summed over records.

    Each record must be periodic, as `envelope` makes them, because the
    spectrum is taken without a window.
    """
    main = lower = upper = 0.0
    for record in records:
        record = np.asarray(record, dtype=complex)
        if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
            raise MeasurementError("a record must be a finite 1-D envelope of at least 16 samples")
        if channel_hz + occupied_hz / 2 > rate_hz / 2:
            raise MeasurementError(f"the adjacent channel lies beyond {rate_hz / 2:.4g} Hz")
        spectrum = np.fft.fft(record)
        freq = frequencies(record.size, rate_hz)
        main += channel_power(spectrum, freq, 0.0, occupied_hz)
        lower += channel_power(spectrum, freq, -channel_hz, occupied_hz)
        upper += channel_power(spectrum, freq, channel_hz, occupied_hz)
    if not main > 0:
        raise MeasurementError("no power in the main channel")
    lower_dbc = 10.0 * math.log10(max(lower, 1e-300) / main)
    upper_dbc = 10.0 * math.log10(max(upper, 1e-300) / main)
    return Leakage(max(lower_dbc, upper_dbc), lower_dbc, upper_dbc)
