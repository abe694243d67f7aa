"""Spectral lines of a tone record"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasurementError
from .waveform import uniform


class Spur(NamedTuple):
    freq_hz: float
    dbc: float
    fundamental_v: float


def hann_lines(t, x, freq, cycles, end=None, points_per_cycle=64):
    """Peak amplitude of each bin over whole cycles of the tone, Hann windowed.

    The record spans exactly `cycles` periods, so the tone and its harmonics
    fall on bins k * cycles and stay within one bin either side.
    """
    tu, xu = uniform(t, x, freq, cycles, end, points_per_cycle)
    if np.iscomplexobj(xu):
        raise MeasurementError("a tone record must be real")
    window = np.hanning(xu.size + 1)[:-1]
    spectrum = np.fft.rfft((xu - np.mean(xu)) * window)
    magnitude = 2.0 * np.abs(spectrum) / np.sum(window)
    bin_hz = freq / cycles
    return magnitude, bin_hz


def _hann_peak(magnitude, free, index):
    # Correct the scalloping of a line that falls between two bins, from the
    # ratio of its two largest bins under the Hann window. A neighbour inside
    # a harmonic's guard holds that harmonic, so it is not used.
    left = magnitude[index - 1] if index > 0 and free[index - 1] else 0.0
    right = magnitude[index + 1] if index + 1 < magnitude.size and free[index + 1] else 0.0
    neighbour, sign = (right, 1) if right >= left else (left, -1)
    if magnitude[index] <= 0 or neighbour <= 0:
        return float(index), float(magnitude[index])
    ratio = neighbour / magnitude[index]
    offset = min(max((2.0 * ratio - 1.0) / (ratio + 1.0), 0.0), 0.5)
    if offset < 1e-9:
        return float(index), float(magnitude[index])
    gain = math.sin(math.pi * offset) / (math.pi * offset * (1.0 - offset**2))
    return index + sign * offset, float(magnitude[index] / gain)


def strongest_spur(t, x, freq, cycles, top_hz, end=None, guard_bins=1):
    """Strongest line below top_hz that is no harmonic of freq, relative to the fundamental.

    Bins within guard_bins of a harmonic (DC included) belong to that
    harmonic, so a line closer than that to a harmonic is not resolved. A
    fundamental 60 dB under the largest line means the tone is missing.
    """
    if not top_hz > freq:
        raise MeasurementError(f"search band ends at {top_hz:.6g} Hz, below the tone")
    magnitude, bin_hz = hann_lines(t, x, freq, cycles, end)
    index = np.arange(magnitude.size)
    band = index * bin_hz <= top_hz
    fundamental = magnitude[cycles]
    if not fundamental > 1e-3 * np.max(magnitude[band]):
        raise MeasurementError(f"no tone at {freq:.6g} Hz")

    # mask the harmonics and everything above the band
    distance = np.abs(index - cycles * np.round(index / cycles))
    free = (distance > guard_bins) & band
    if not np.any(free):
        raise MeasurementError(f"{cycles} cycles leave no bin between the harmonics")

    # take the largest free bin
    peak = int(index[free][np.argmax(magnitude[free])])
    if magnitude[peak] == 0:
        raise MeasurementError("the record holds nothing but harmonics, so it is no simulation")
    position, amplitude = _hann_peak(magnitude, free, peak)
    return Spur(position * bin_hz, 20.0 * math.log10(amplitude / fundamental), fundamental)
