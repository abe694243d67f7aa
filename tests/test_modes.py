"""Mode comparison from synthetic sweeps"""

import math
import re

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


def parts(output, idle_a, c_share):
    """Supply current split into stage, driver and bias, and the C segment's share of the stage's RF current."""
    driver = 0.3 * idle_a + 0.004 * output
    bias = 0.1 * idle_a
    stage = 0.6 * idle_a + 0.026 * output
    share = c_share(output)
    return {"stage": stage, "driver": driver, "bias": bias, "c_share": share}


def segmented_share(output):
    return 0.1 + 0.3 * output


def all_ab_share(output):
    return 0.45


def budget_columns(output, idle_a, c_share):
    """The loss budget's vectors of one point, both halves in antiphase."""
    split = parts(output, idle_a, c_share)
    wave = np.sin(2 * math.pi * FREQ * TIME)
    segments = 0.03 * output * wave
    columns = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        into_balun = -(0.5 * split["stage"] + sign * segments)
        columns[f"i(l.xdut.xbout.xw.lp{'a' if side == 'p' else 'b'})"] = sign * 0.8 * into_balun
        columns[f"@r.xdut.xbout.xcpri_{side}.r1[i]"] = 0.2 * into_balun
        channels = {"ab": (1 - split["c_share"]) * segments, "c": split["c_share"] * segments,
                    "g1": segments, "g2": segments}
        for device, current in channels.items():
            columns[f"@n.xdut.xout.xm{device}_{side}.nsg13_hv_nmos[ids]"] = 0.25 * split["stage"] + sign * current
        columns[f"@n.xdut.xdrv.xmcs_{side}.nsg13_hv_nmos[ids]"] = np.full_like(TIME, 0.5 * split["driver"])
        columns[f"v(xdut.out_{side})"] = VDD - sign * 60.0 * segments
        columns[f"v(xdut.s1_{side})"] = np.full_like(TIME, 0.8)
        columns[f"v(xdut.s2_{side})"] = np.full_like(TIME, 1.8)
    return columns


def write_point(folder, stem, pin_dbm, gain_db, saturation_v, idle_a, c_share=None, leave_out=()):
    output, current = amplifier(pin_dbm, gain_db, saturation_v, idle_a)
    columns = {"time": TIME, "v(rfout)": output * np.sin(2 * math.pi * FREQ * TIME),
               "i(vsupply)": np.full_like(TIME, -current)}
    if c_share:
        columns.update(budget_columns(output, idle_a, c_share))
    names = [name for name in columns if name not in leave_out]
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"{stem}_{pin_dbm:g}.txt", table, fmt="% .7e", header=" " + " ".join(names),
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


def write_sweeps(folder, all_ab_pins, budget=True, leave_out=()):
    for pin in SEGMENTED_PINS:
        write_point(folder, "modes_1", pin, *SEGMENTED, segmented_share if budget else None, leave_out)
    for pin in all_ab_pins:
        write_point(folder, "modes_0", pin, *ALL_AB, all_ab_share if budget else None, leave_out)


def expected_parts(pins, mode, c_share, pout_dbm):
    """Each part of the DC power in mW, and the C share in percent, interpolated in output power."""
    pouts, values = [], {}
    for pin in pins:
        output, _ = amplifier(pin, *mode)
        pouts.append(10 * math.log10(output**2 / 100 / 1e-3))
        for name, value in parts(output, mode[2], c_share).items():
            values.setdefault(name, []).append(value)
    result = {name: np.interp(pout_dbm, pouts, value) for name, value in values.items()}
    figures = {f"pdc_{name}": 1e3 * VDD * result[name] for name in ("stage", "driver", "bias")}
    figures["pdc_total"] = sum(figures.values())
    figures["c_share"] = 100 * result["c_share"]
    return figures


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


def test_dc_power_and_c_share_at_the_comparison_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweeps(tmp_path, ALL_AB_PINS)
    benches.modes(str(tmp_path))
    figures = printed(capsys)
    assert figures[0][0] == "pae_backoff_gain_pts"
    values = {name: float(value) for name, value in figures}

    # both modes at the segmented OP1dB less 6 dB
    pout = expected(SEGMENTED_PINS, *SEGMENTED).op1db() - 6
    known = {"segmented": expected_parts(SEGMENTED_PINS, SEGMENTED, segmented_share, pout),
             "all_ab": expected_parts(ALL_AB_PINS, ALL_AB, all_ab_share, pout)}
    for label, figures in known.items():
        for name, value in figures.items():
            unit = "pct" if name == "c_share" else "mw"
            print(f"{name}_{label}: {values[f'{name}_{label}_{unit}']:.4f} against {value:.4f}")
            assert values[f"{name}_{label}_{unit}"] == pytest.approx(value, rel=2e-3)
    assert values["c_share_all_ab_pct"] == pytest.approx(45.0, rel=1e-4)
    difference = known["all_ab"]["pdc_total"] - known["segmented"]["pdc_total"]
    assert difference > 10
    assert values["pdc_difference_mw"] == pytest.approx(difference, rel=5e-3)


@pytest.mark.parametrize("vector", ["@n.xdut.xout.xmc_n.nsg13_hv_nmos[ids]", "@r.xdut.xbout.xcpri_p.r1[i]"])
def test_point_without_a_budget_vector_fails_after_the_benefit(tmp_path, monkeypatch, capsys, vector):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweeps(tmp_path, ALL_AB_PINS, leave_out=(vector,))
    with pytest.raises(MeasurementError, match=re.escape(vector)):
        benches.modes(str(tmp_path))
    figures = printed(capsys)
    assert figures[0][0] == "pae_backoff_gain_pts"
    assert "pdc_total_segmented_mw" not in dict(figures)


def test_sweep_without_budget_vectors_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweeps(tmp_path, ALL_AB_PINS, budget=False)
    with pytest.raises(MeasurementError, match="lacks"):
        benches.modes(str(tmp_path))
    assert printed(capsys)[0][0] == "pae_backoff_gain_pts"


# C share of one point

def segment_table(ab_a, c_a, sign_n=-1.0):
    wave = np.sin(2 * math.pi * FREQ * TIME)
    table = {"time": TIME}
    for side, sign in (("p", 1.0), ("n", sign_n)):
        table[f"@n.xdut.xout.xmab_{side}.nsg13_hv_nmos[ids]"] = 4e-3 + sign * ab_a * wave
        table[f"@n.xdut.xout.xmc_{side}.nsg13_hv_nmos[ids]"] = 1e-3 + sign * c_a * wave
    return table


@pytest.mark.parametrize("ab_a, c_a, share", [(30e-3, 10e-3, 25.0), (10e-3, 30e-3, 75.0)],
                         ids=["ab-larger", "c-larger"])
def test_c_share_is_the_c_segment_over_both(ab_a, c_a, share):
    assert benches.c_share_pct(segment_table(ab_a, c_a)) == pytest.approx(share, rel=1e-4)


def test_c_share_ignores_common_mode_current():
    # Both halves in phase carry no differential fundamental, so they must not count.
    table = segment_table(20e-3, 20e-3)
    for side in ("p", "n"):
        table[f"@n.xdut.xout.xmc_{side}.nsg13_hv_nmos[ids]"] += 10e-3 * np.sin(2 * math.pi * FREQ * TIME)
    assert benches.c_share_pct(table) == pytest.approx(50.0, rel=1e-4)


def test_c_share_without_segment_current_fails():
    with pytest.raises(MeasurementError, match="no fundamental"):
        benches.c_share_pct(segment_table(10e-3, 30e-3, sign_n=1.0))


def test_comparison_point_outside_the_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sweeps(tmp_path, ALL_AB_PINS)
    curve, tables = benches.read_sweep(str(tmp_path), "modes_1", VDD)
    with pytest.raises(MeasurementError, match="no two points"):
        benches.mode_point_at(curve, tables, curve.pout.max() + 1, VDD)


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
