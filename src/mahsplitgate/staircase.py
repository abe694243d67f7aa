"""Stepped drive envelope and the tone at the end of each step"""

import numpy as np

from . import MeasurementError
from .waveform import _check_record, mean, phasor


class Staircase:
    """An envelope that rises to its first level, then steps through the rest.

    Each level is held to its end time, and the tone is read over the last
    whole cycles before that end, after the step's ramp has passed.
    """

    def __init__(self, levels_v, first_s=24e-9, step_s=8e-9, ramp_s=0.4e-9, rise_s=2e-9):
        levels = np.asarray(levels_v, dtype=float)
        if levels.ndim != 1 or levels.size < 2:
            raise MeasurementError("a staircase needs at least two levels")
        if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
            raise MeasurementError("staircase levels must be positive and finite")
        if not (0 < rise_s < first_s and 0 < ramp_s < step_s):
            raise MeasurementError("each ramp must end before its level does")
        self.levels = levels
        self.first_s = float(first_s)
        self.step_s = float(step_s)
        self.ramp_s = float(ramp_s)
        self.rise_s = float(rise_s)
        self.ends = self.first_s + self.step_s * np.arange(levels.size)

    @property
    def stop_s(self):
        return float(self.ends[-1])

    def points(self):
        """Time and level pairs of the piecewise-linear envelope."""
        points = [(0.0, 0.0), (self.rise_s, self.levels[0]), (self.ends[0], self.levels[0])]
        for end, level in zip(self.ends[1:], self.levels[1:]):
            points.append((end - self.step_s + self.ramp_s, level))
            points.append((end, level))
        return points

    def spice(self, node="envelope", **flags):
        """Source line of the envelope and .csparam lines for the deck's control section."""
        pairs = " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points())
        lines = ["* steps of the drive envelope, written by the model bench",
                 f"Venvelope {node} 0 pwl({pairs})",
                 f".csparam tstop={self.stop_s:.6g}"]
        lines += [f".csparam {name}={value}" for name, value in flags.items()]
        return "\n".join(lines) + "\n"

    def _window(self, freq, cycles):
        hold = self.step_s - self.ramp_s
        if cycles / freq > hold + 1e-15:
            raise MeasurementError(f"{cycles} cycles at {freq:.4g} Hz do not fit in a {hold:.3g} s hold")

    def phasors(self, t, x, freq, cycles):
        """Fundamental at the end of each level."""
        self._window(freq, cycles)
        t, x = _check_record(t, x)
        self._covered(t)
        return np.array([phasor(t, x, freq, cycles, end) for end in self.ends])

    def means(self, t, x, freq, cycles):
        """Average over the last cycles of each level."""
        self._window(freq, cycles)
        t, x = _check_record(t, x)
        self._covered(t)
        return np.array([mean(t, x, freq, cycles, end) for end in self.ends])

    def drift_db(self, t, x, freq, cycles):
        """Change of the fundamental between the last two windows of `cycles` in each level."""
        self._window(freq, 2 * cycles)
        late = np.abs(self.phasors(t, x, freq, cycles))
        early = np.abs(np.array([phasor(t, x, freq, cycles, end - cycles / freq) for end in self.ends]))
        if np.any(early == 0) or np.any(late == 0):
            raise MeasurementError("no tone in a step, so its settling is unknown")
        return 20.0 * np.log10(late / early)

    def _covered(self, t):
        if t[-1] < self.stop_s - 1e-3 * self.step_s:
            reached = int(np.count_nonzero(self.ends <= t[-1] + 1e-15))
            raise MeasurementError(f"the record ends at {t[-1]:.4g} s, in step {reached + 1} of "
                                   f"{self.levels.size}, before {self.stop_s:.4g} s")

