"""Power sweep compression and PAE"""

import numpy as np

from . import MeasurementError

MATCH_DB = 1e-6


class Sweep:
    """Output power and PAE against available input power, in any order."""

    def __init__(self, pin_dbm, pout_dbm, pae_pct, pin_ref=-20.0):
        pin = np.asarray(pin_dbm, dtype=float)
        pout = np.asarray(pout_dbm, dtype=float)
        pae = np.asarray(pae_pct, dtype=float)
        if pin.ndim != 1 or pout.shape != pin.shape or pae.shape != pin.shape:
            raise MeasurementError(
                f"sweep columns differ in shape: {pin.shape}, {pout.shape}, {pae.shape}"
            )
        if pin.size < 3:
            raise MeasurementError(f"sweep has {pin.size} points, at least 3 are needed")
        if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout)) and np.all(np.isfinite(pae))):
            raise MeasurementError("sweep contains NaN or infinite values")

        # sort by input power
        order = np.argsort(pin, kind="stable")
        self.pin = pin[order]
        self.pout = pout[order]
        self.pae = pae[order]
        self.gain = self.pout - self.pin
        repeated = self.pin[1:][np.diff(self.pin) < MATCH_DB]
        if repeated.size:
            raise MeasurementError(f"input power {repeated[0]:g} dBm appears more than once")
        self.pin_ref = float(pin_ref)

    def reference_gain_db(self, pin_ref=None):
        """Gain at pin_ref, which must be one of the sweep points."""
        pin_ref = self.pin_ref if pin_ref is None else float(pin_ref)
        index = np.flatnonzero(np.abs(self.pin - pin_ref) < MATCH_DB)
        if index.size == 0:
            raise MeasurementError(
                f"reference input power {pin_ref:g} dBm is not a sweep point "
                f"({self.pin[0]:g} to {self.pin[-1]:g} dBm)"
            )
        return float(self.gain[index[0]])

    def _compression(self):
        # Search from the reference point upwards, so that a low gain well
        # below the reference power is not taken for compression.
        reference = self.reference_gain_db()
        target = reference - 1.0
        start = int(np.flatnonzero(np.abs(self.pin - self.pin_ref) < MATCH_DB)[0])
        below = np.flatnonzero(self.gain[start:] <= target)
        if below.size == 0:
            raise MeasurementError(
                f"gain never falls 1 dB below the reference {reference:.3f} dB "
                f"(lowest {self.gain[start:].min():.3f} dB up to {self.pin[-1]:g} dBm)"
            )
        upper = start + int(below[0])
        if upper == start:
            raise MeasurementError("gain at the reference point is already compressed")

        # interpolate between the bracketing points
        lower = upper - 1
        fraction = (self.gain[lower] - target) / (self.gain[lower] - self.gain[upper])
        pin = self.pin[lower] + fraction * (self.pin[upper] - self.pin[lower])
        return pin, pin + target, upper

    def op1db(self):
        """Output power at the first 1 dB gain compression."""
        return float(self._compression()[1])

    def ip1db(self):
        """Input power at the first 1 dB gain compression."""
        return float(self._compression()[0])

    def peak_compression(self):
        """Output power where the gain first falls 1 dB below the highest gain before it.

        For a stage whose gain expands before it compresses, this reference
        gives a lower figure than the gain at pin_ref does.
        """
        peak = self.gain[0]
        for index in range(1, self.gain.size):
            target = peak - 1.0
            if self.gain[index] <= target:
                lower = index - 1
                fraction = (self.gain[lower] - target) / (self.gain[lower] - self.gain[index])
                pin = self.pin[lower] + fraction * (self.pin[index] - self.pin[lower])
                return float(pin + target), float(peak)
            peak = max(peak, self.gain[index])
        raise MeasurementError(
            f"gain never falls 1 dB below its peak {peak:.3f} dB up to {self.pin[-1]:g} dBm"
        )

    def pae_at_pout(self, pout_dbm):
        """PAE interpolated in output power, from the first point up to OP1dB."""
        _, op1db, upper = self._compression()
        pout = self.pout[: upper + 1]
        pae = self.pae[: upper + 1]
        falling = np.flatnonzero(np.diff(pout) <= 0)
        if falling.size:
            raise MeasurementError(
                f"output power does not rise at {self.pin[falling[0] + 1]:g} dBm input, "
                "below compression"
            )
        pout_dbm = float(pout_dbm)
        if not (pout[0] - MATCH_DB <= pout_dbm <= op1db + MATCH_DB):
            raise MeasurementError(
                f"output power {pout_dbm:.3f} dBm is outside {pout[0]:.3f} to "
                f"{op1db:.3f} dBm (first point to OP1dB)"
            )
        return float(np.interp(pout_dbm, pout, pae))

    def pae_p1db(self):
        return self.pae_at_pout(self.op1db())

    def pae_backoff(self, backoff_db=6.0):
        return self.pae_at_pout(self.op1db() - backoff_db)


def mode_benefit(segmented, all_ab, backoff_db=6.0):
    """PAE of `segmented` less PAE of `all_ab`, both at segmented OP1dB - backoff_db."""
    pout = segmented.op1db() - backoff_db
    return segmented.pae_at_pout(pout) - all_ab.pae_at_pout(pout)
