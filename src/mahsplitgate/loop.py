"""Loop gain and phase margin"""

import numpy as np

from . import MeasurementError


def double_injection(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    tv is -v(return side)/v(forward side) with the voltage source injecting,
    ti is i(into return side)/i(into forward side) with the current source
    injecting. The result is exact for a bilateral break point and is zero for
    a passive reciprocal one.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasurementError(f"injection ratios differ in shape: {tv.shape}, {ti.shape}")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def from_probe(v_return, v_forward, i_probe):
    """Loop gain from the two AC runs of the probe in benches/loop.sp.

    The 0 V source runs from the forward side (+) to the return side (-), and
    the 1 A current source feeds the return side, so the forward side draws
    -i_probe and the return side the rest.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_forward = -np.asarray(i_probe, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasurementError("the probe reads zero on the forward side, so the loop is open")
    tv = -v_return / v_forward
    ti = (1.0 - i_forward) / i_forward
    return double_injection(tv, ti)


def margins(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative feedback
    loop must sit near 0 degrees. Every unity crossing is found by
    interpolation in log frequency. The margin is the least over all
    crossings and the unity-gain frequency is the highest crossing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise MeasurementError(f"frequency has shape {freq.shape}, loop gain {gain.shape}")
    if freq.size < 3:
        raise MeasurementError(f"loop gain has {freq.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop gain contains NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    # unwrap the phase
    level = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.1f} degrees at {freq[0]:.3g} Hz, so the loop is not negative feedback"
        )
    if level[0] <= 0:
        raise MeasurementError(f"loop gain is {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, never above unity")
    if level[-1] >= 0:
        raise MeasurementError(
            f"loop gain is still {abs(gain[-1]):.3g} at {freq[-1]:.3g} Hz, the sweep ends above unity"
        )

    # interpolate every crossing
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    margin, unity = np.inf, 0.0
    log_freq = np.log10(freq)
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        at = log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = min(margin, 180.0 + angle)
        unity = max(unity, 10.0**at)
    return float(margin), float(unity)
