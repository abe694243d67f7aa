"""Mode comparison from synthetic sweeps"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, benches
from mahsplitgate.sweep import Sweep, mode_benefit

FREQ = benches.FREQ
VDD = 3.3
POINTS_PER_CYCLE = 64
TIME = np.arange(60 * POINTS_PER_CYCLE + 1) / (POINTS_PER_CYCLE * FREQ)


def amplifier(pin_dbm, gain_db, saturation_v, idle_a):
    """Output amplitude and supply current of a Rapp amplifier into 50 ohm."""
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    linear = 0.5 * source * 10 ** (gain_db / 20)
    output = linear / (1 + (linear / saturation_v) ** 6) ** (1 / 6)
    return output, idle_a + 0.03 * output


def write_point(folder, stem, pin_dbm, gain_db, saturation_v, idle_a):
    output, current = amplifier(pin_dbm, gain_db, saturation_v, idle_a)
    table = np.column_stack([TIME, output * np.sin(2 * math.pi * FREQ * TIME), np.full_like(TIME, -current)])
    np.savetxt(folder / f"{stem}_{pin_dbm:g}.txt", table, fmt="% .7e", header=" time v(rfout) i(vsupply)",
               comments="")


def expected(pins, gain_db, saturation_v, idle_a):
    pouts, paes = [], []
    for pin in pins:
        output, current = amplifier(pin, gain_db, saturation_v, idle_a)
        pout = 10 * math.log10(output**2 / 100 / 1e-3)
        pouts.append(pout)
        paes.append(100 * (1e-3 * 10 ** (pout / 10) - 1e-3 * 10 ** (pin / 10)) / (VDD * current))
    return Sweep(pins, pouts, paes)


# all-AB mode: 8 dB more gain, compression 3 dB lower, twice the idle current
SEGMENTED = (22.0, 2.2, 0.008)
ALL_AB = (30.0, 1.5, 0.016)
SEGMENTED_PINS = list(range(-24, -2))
ALL_AB_PINS = [-40, -38, -36, -34] + list(range(-33, -11))


def write_sweeps(folder, all_ab_pins):
    for pin in SEGMENTED_PINS:
        write_point(folder, "modes_1", pin, *SEGMENTED)
    for pin in all_ab_pins:
        write_point(folder, "modes_0", pin, *ALL_AB)


def printed(capsys):
    return [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]


def test_benefit_comes_first_and_matches_the_curves(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweeps(tmp_path, ALL_AB_PINS)
    benches.modes(str(tmp_path))
    figures = printed(capsys)
    print(figures)
    segmented = expected(SEGMENTED_PINS, *SEGMENTED)
    all_ab = expected(ALL_AB_PINS, *ALL_AB)
    assert figures[0][0] == "pae_backoff_gain_pts"
    assert float(figures[0][1]) == pytest.approx(mode_benefit(segmented, all_ab), abs=0.02)
    values = dict(figures)
    assert float(values["op1db_all_ab_dbm"]) == pytest.approx(all_ab.op1db(), abs=0.02)
    assert float(values["pae_backoff_all_ab_pct"]) == pytest.approx(all_ab.pae_backoff(), abs=0.02)


def test_short_all_ab_sweep_still_prints_the_benefit(tmp_path, monkeypatch, capsys):
    # The all-AB sweep reaches the segmented back-off power but not its own.
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    segmented = expected(SEGMENTED_PINS, *SEGMENTED)
    all_ab = expected(ALL_AB_PINS, *ALL_AB)
    start = next(pin for pin, pout in zip(all_ab.pin, all_ab.pout)
                 if all_ab.op1db() - 6 < pout < segmented.op1db() - 6)
    write_sweeps(tmp_path, [pin for pin in ALL_AB_PINS if pin >= start])
    with pytest.raises(MeasurementError, match="outside"):
        benches.modes(str(tmp_path))
    figures = printed(capsys)
    assert figures[0][0] == "pae_backoff_gain_pts"
    assert "pae_backoff_all_ab_pct" not in dict(figures)


def test_all_ab_sweep_must_reach_ten_db_under_its_own_compression(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    all_ab = expected(ALL_AB_PINS, *ALL_AB)
    start = next(pin for pin, pout in zip(all_ab.pin, all_ab.pout) if pout > all_ab.op1db() - 9.5)
    write_sweeps(tmp_path, [pin for pin in ALL_AB_PINS if pin >= start])
    with pytest.raises(MeasurementError, match="10 dB"):
        benches.modes(str(tmp_path))
    assert "pae_backoff_all_ab_pct" in dict(printed(capsys))
