"""Compression point and back-off PAE"""

import numpy as np
import pytest

from mahsplitgate import MeasurementError
from mahsplitgate.sweep import Sweep, mode_benefit

PIN = np.arange(-30.0, 11.0, 1.0)


def compressing(knee_dbm, pae_slope=3.0, pae_offset=0.0, pin=PIN):
    """Gain of 20 dB that falls 0.4 dB per dB above the knee; PAE linear in output power."""
    gain = 20.0 - 0.4 * np.clip(pin - knee_dbm, 0.0, None)
    pout = pin + gain
    return Sweep(pin, pout, pae_slope * pout + pae_offset)


# find compression

def test_piecewise_gain_gives_known_op1db():
    # The gain is 1 dB down at -2.8 dBm input, between the -3 and -2 dBm points.
    sweep = compressing(-5.3)
    print(f"OP1dB {sweep.op1db():.4f} dBm, IP1dB {sweep.ip1db():.4f} dBm")
    assert sweep.reference_gain_db() == pytest.approx(20.0)
    assert sweep.ip1db() == pytest.approx(-2.8, abs=0.01)
    assert sweep.op1db() == pytest.approx(16.2, abs=0.01)


def test_order_of_points_does_not_matter():
    sweep = compressing(-5.3)
    reverse = Sweep(sweep.pin[::-1], sweep.pout[::-1], sweep.pae[::-1])
    shuffle = np.random.default_rng(3).permutation(PIN.size)
    shuffled = Sweep(sweep.pin[shuffle], sweep.pout[shuffle], sweep.pae[shuffle])
    assert reverse.op1db() == pytest.approx(sweep.op1db(), abs=1e-12)
    assert shuffled.op1db() == pytest.approx(sweep.op1db(), abs=1e-12)
    assert reverse.pae_backoff() == pytest.approx(sweep.pae_backoff(), abs=1e-12)


def test_first_crossing_is_used():
    # The gain recovers after the first dip, which must still count.
    gain = np.full(PIN.size, 20.0)
    gain[PIN == 0.0] = 18.5
    gain[PIN == 1.0] = 20.0
    gain[PIN >= 5.0] = 17.0
    sweep = Sweep(PIN, PIN + gain, np.linspace(1, 40, PIN.size))
    assert sweep.ip1db() == pytest.approx(-1.0 + 1.0 / 1.5, abs=1e-9)


def test_sweep_without_compression_raises():
    sweep = Sweep(PIN, PIN + 20.0, np.linspace(1, 40, PIN.size))
    with pytest.raises(MeasurementError, match="never falls"):
        sweep.op1db()
    with pytest.raises(MeasurementError):
        sweep.pae_backoff()


@pytest.mark.parametrize(
    "pin, message",
    [([-20.0, -10.0], "at least 3"), ([-20.0, -10.0, -10.0], "more than once")],
    ids=["two-points", "duplicate"],
)
def test_bad_sweep_raises(pin, message):
    with pytest.raises(MeasurementError, match=message):
        Sweep(pin, np.array(pin) + 20.0, [10.0] * len(pin))


def test_reference_must_be_a_sweep_point():
    sweep = Sweep([-25.5, -15.5, -5.5, 4.5], [-5.5, 4.5, 14.0, 18.0], [1, 5, 20, 40])
    with pytest.raises(MeasurementError, match="not a sweep point"):
        sweep.reference_gain_db()
    assert sweep.reference_gain_db(-15.5) == pytest.approx(20.0)


# interpolate PAE in output power

def test_pae_at_pout_interpolates_in_output_power():
    sweep = compressing(-5.3, pae_slope=2.0, pae_offset=5.0)
    assert sweep.pae_at_pout(3.25) == pytest.approx(2.0 * 3.25 + 5.0, abs=1e-9)
    assert sweep.pae_p1db() == pytest.approx(2.0 * sweep.op1db() + 5.0, abs=1e-9)
    assert sweep.pae_backoff() == pytest.approx(2.0 * (sweep.op1db() - 6.0) + 5.0, abs=1e-9)
    assert sweep.pae_backoff(3.0) == pytest.approx(2.0 * (sweep.op1db() - 3.0) + 5.0, abs=1e-9)


def test_pae_outside_range_raises():
    sweep = compressing(-5.3)
    with pytest.raises(MeasurementError, match="outside"):
        sweep.pae_at_pout(sweep.op1db() + 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        sweep.pae_at_pout(sweep.pout[0] - 1.0)


# compare modes

def test_identical_pae_curves_give_no_benefit():
    segmented = compressing(-5.3)
    all_ab = compressing(-6.8)
    assert segmented.op1db() - all_ab.op1db() == pytest.approx(1.5, abs=1e-9)
    assert mode_benefit(segmented, all_ab) == pytest.approx(0.0, abs=1e-9)


def test_benefit_uses_segmented_backoff_power():
    # At 10.2 dBm (segmented OP1dB less 6 dB) the PAE is 33.6 against 30.6 %.
    segmented = compressing(-5.3, pae_slope=4.0, pae_offset=-7.2)
    all_ab = compressing(-6.8, pae_slope=3.0)
    benefit = mode_benefit(segmented, all_ab)
    swapped = mode_benefit(all_ab, segmented)
    print(f"benefit {benefit:+.3f} points, arguments swapped {swapped:+.3f} points")
    assert benefit == pytest.approx(3.0, abs=1e-9)
    assert swapped == pytest.approx(-1.5, abs=1e-9)
    assert segmented.pae_backoff() == pytest.approx(33.6, abs=1e-9)
    assert all_ab.pae_backoff() == pytest.approx(3.0 * 8.7, abs=1e-9)


# compression from the peak gain

def expanding_curve():
    pin = np.arange(-20.0, 13.0, 1.0)
    # gain expands by 3 dB up to 8 dBm, then falls 0.5 dB a step
    gain = np.where(pin <= 8.0, 2.0 + 3.0 * (pin + 20.0) / 28.0, 5.0 - 0.5 * (pin - 8.0))
    return pin, pin + gain


def test_peak_compression_is_taken_from_the_peak_gain():
    pin, pout = expanding_curve()
    curve = Sweep(pin, pout, np.linspace(1, 20, pin.size))
    op1db, peak = curve.peak_compression()
    # the gain reaches 4.0 dB, 1 dB under its 5.0 dB peak, at 10 dBm input
    assert peak == pytest.approx(5.0)
    assert op1db == pytest.approx(14.0, abs=1e-9)


def test_peak_compression_does_not_depend_on_the_order():
    pin, pout = expanding_curve()
    paes = np.linspace(1, 20, pin.size)
    forward = Sweep(pin, pout, paes).peak_compression()
    backward = Sweep(pin[::-1], pout[::-1], paes[::-1]).peak_compression()
    assert backward == pytest.approx(forward)


def test_peak_compression_without_a_fall_fails():
    pin = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        Sweep(pin, pin + 3.0, np.ones_like(pin)).peak_compression()
