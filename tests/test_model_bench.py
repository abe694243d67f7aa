"""Model bench: staircase reading, ngspice logs, raw files and the noise figures"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError
from mahsplitgate.model_bench import MODES, failures, noise_figures, read_amplifier, read_driver, read_raw, read_stage
from mahsplitgate.power import source_amplitude
from mahsplitgate.staircase import Staircase

FREQ = 2.5e9


def record(steps, phase=0.3, offset=0.0, settle_s=0.0, end_s=None):
    """The staircase's envelope times a tone, sampled every 2 ps, with an optional first-order lag."""
    t = np.arange(0.0, (end_s or steps.stop_s) + 1e-15, 2e-12)
    times, levels = zip(*steps.points())
    envelope = np.interp(t, times, levels)
    if settle_s:
        lagged = np.empty_like(envelope)
        lagged[0] = envelope[0]
        alpha = 2e-12 / settle_s
        for index in range(1, t.size):
            lagged[index] = lagged[index - 1] + alpha * (envelope[index] - lagged[index - 1])
        envelope = lagged
    return t, envelope * np.cos(2 * np.pi * FREQ * t + phase) + offset


def test_staircase_reads_each_level_and_phase():
    steps = Staircase([0.1, 0.2, 0.4])
    t, x = record(steps, phase=0.3, offset=1.5)
    phasors = steps.phasors(t, x, FREQ, 10)
    assert np.allclose(np.abs(phasors), [0.1, 0.2, 0.4], rtol=1e-4)
    assert np.allclose(np.angle(phasors), 0.3, atol=1e-3)
    assert np.allclose(steps.means(t, x, FREQ, 10), 1.5, atol=1e-4)
    assert np.allclose(steps.drift_db(t, x, FREQ, 5), 0.0, atol=1e-3)


def test_staircase_drift_shows_a_slow_step():
    steps = Staircase([0.1, 0.2, 0.4])
    t, x = record(steps, settle_s=3e-9)
    drift = steps.drift_db(t, x, FREQ, 5)
    print(f"drift with a 3 ns lag: {np.round(drift, 4)} dB")
    assert drift[1] > 0.3 and drift[2] > 0.3


def test_staircase_points_follow_the_levels():
    steps = Staircase([1.0, 2.0], first_s=20e-9, step_s=10e-9, ramp_s=1e-9, rise_s=2e-9)
    expected = [(0.0, 0.0), (2e-9, 1.0), (20e-9, 1.0), (21e-9, 2.0), (30e-9, 2.0)]
    assert np.allclose(steps.points(), expected, rtol=1e-12, atol=0)
    text = steps.spice(modes=2)
    assert "pwl(0 0 2e-09 1 2e-08 1 2.1e-08 2 3e-08 2)" in text
    assert ".csparam tstop=3e-08" in text and ".csparam modes=2" in text


def test_truncated_staircase_record_fails():
    steps = Staircase([0.1, 0.2, 0.4])
    t, x = record(steps, end_s=steps.stop_s - 5e-9)
    with pytest.raises(MeasurementError, match="in step 3 of 3"):
        steps.phasors(t, x, FREQ, 10)


def test_window_longer_than_the_hold_fails():
    steps = Staircase([0.1, 0.2], step_s=3e-9)
    t, x = record(steps)
    with pytest.raises(MeasurementError, match="do not fit"):
        steps.phasors(t, x, FREQ, 10)


@pytest.mark.parametrize("levels", [[0.1], [0.1, -0.2], [0.1, float("nan")]])
def test_bad_levels_fail(levels):
    with pytest.raises(MeasurementError):
        Staircase(levels)


def available_levels(pins_dbm):
    return source_amplitude(np.array(pins_dbm, dtype=float))


def test_available_levels():
    assert available_levels([0.0])[0] == pytest.approx(math.sqrt(0.4))
    assert available_levels([-20.0, -10.0])[1] / available_levels([-20.0, -10.0])[0] == pytest.approx(
        math.sqrt(10.0))


# ngspice logs

def test_failures_keep_errors_and_drop_range_warnings():
    log = "\n".join([
        "OSDI(debug) n.xbias.xrring_bottom.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
        " WARNING: V(i2,c) voltage is greater than specified by vmax",
        "No. of Data Rows : 40114",
        "doAnalyses: TRAN:  Timestep too small; time = 1.7e-07, timestep = 6.25e-24",
        "Error: no such plot named noise2",
    ])
    found = failures(log)
    assert found == ["doAnalyses: TRAN:  Timestep too small; time = 1.7e-07, timestep = 6.25e-24",
                     "Error: no such plot named noise2"]
    assert failures("No. of Data Rows : 1\nNote: Simulation executed from .control section") == []


# raw files and noise

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{names}
Values:
 0\t{values}
"""


def raw_text(vectors):
    names = "\n".join(f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors))
    values = "\n\t".join(f"{value:.9e}" for value in vectors.values())
    return RAW.format(count=len(vectors), names=names, values=values)


def noise_vectors(poly=2e-9):
    return {
        "frequency": 2.5e9,
        "inoise_spectrum": 1.6e-9,
        "onoise_spectrum": 1e-8,
        "onoise_rsource": 6e-9,
        "onoise_rsource_thermal": 6e-9,
        "onoise_n.xdut.xdrv.xrf_n.nr1": poly,
        "onoise_n.xdut.xdrv.xrf_n.nr1_body thermal noise": poly,
        "onoise_n.xdut.xdrv.xmcs_n.nsg13_hv_nmos": 7e-9,
        "onoise_n.xdut.xdrv.xmcs_n.nsg13_hv_nmos_idid": 7e-9,
    }


def test_raw_file_round_trip(tmp_path):
    vectors = noise_vectors()
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(vectors))
    again = read_raw(path)
    assert list(again) == list(vectors)
    assert again["onoise_spectrum"] == pytest.approx(1e-8)


def test_truncated_raw_file_fails(tmp_path):
    text = raw_text(noise_vectors())
    path = tmp_path / "noise.raw"
    path.write_text(text[: text.rindex("\t")])
    with pytest.raises(MeasurementError, match="values for"):
        read_raw(path)
    path.write_text(text.replace("1.000000000e-08", "1.0x-08"))
    with pytest.raises(MeasurementError, match="not a number"):
        read_raw(path)
    path.write_text("garbage\n")
    with pytest.raises(MeasurementError, match="not an ASCII raw file"):
        read_raw(path)


def test_noise_figures_of_known_densities():
    figures = noise_figures(noise_vectors(poly=2e-9))
    # 1e-8 V/rtHz on 50 ohm is 2e-18 W/Hz
    assert figures["noise_dbm_hz"] == pytest.approx(10 * math.log10(2e-18 * 1e3))
    assert figures["noise_channel_dbm"] == pytest.approx(figures["noise_dbm_hz"] + 70.0)
    assert figures["noise_figure_db"] == pytest.approx(10 * math.log10(1.0 / 0.36))
    assert figures["poly_share_pct"] == pytest.approx(4.0)


def test_noise_without_poly_resistors_fails():
    vectors = {name: value for name, value in noise_vectors().items() if ".nr1" not in name}
    with pytest.raises(MeasurementError, match="poly resistor"):
        noise_figures(vectors)


def test_noise_without_output_fails():
    vectors = noise_vectors()
    del vectors["onoise_spectrum"]
    with pytest.raises(MeasurementError, match="output noise"):
        noise_figures(vectors)


# tables from synthetic staircases

def staircase_columns(steps, gains, currents=None, every=2e-12):
    """Node columns of a staircase whose node n carries the source times gains[n], a complex ratio each."""
    t = np.arange(0.0, steps.stop_s + 1e-15, every)
    times, levels = zip(*steps.points())
    envelope = np.interp(t, times, levels)
    columns = {"time": t}
    for name, gain in gains.items():
        wave = envelope * np.abs(gain) * np.cos(2 * np.pi * FREQ * t + np.angle(gain))
        if name.endswith("_p"):
            columns[f"v({name})"] = 1.2 + wave / 2
            columns[f"v({name[:-2]}_n)"] = 1.2 - wave / 2
        else:
            columns[f"v({name})"] = wave
    for name, current in (currents or {}).items():
        columns[f"i({name})"] = -current(envelope)
    return columns


DRIVER_GAINS = {"source": 1.0, "in_p": 3.0 * np.exp(-0.2j), "drv_p": 12.0 * np.exp(2.0j),
                "ab_p": 11.0 * np.exp(2.05j), "c_p": 10.0 * np.exp(1.9j)}


def write_driver(folder, write_table, steps):
    for mode in MODES:
        columns = staircase_columns(steps, DRIVER_GAINS, {"vdriver": lambda e: 0.003 + 0.01 * e,
                                                          "vbias": lambda e: 0.001 + 0 * e})
        write_table(columns, f"driver_{mode}.txt")


def test_driver_tables_hold_the_known_ratios(tmp_path, write_table):
    steps = Staircase(available_levels([-20, -16, -12]))
    write_driver(tmp_path, write_table, steps)
    tables = read_driver(tmp_path, steps)["segmented"]
    amplitude = np.array(available_levels([-20, -16, -12]))
    balun, driver, interstage = tables["input_balun"], tables["driver"], tables["interstage"]
    assert np.allclose(balun.input_v, amplitude, rtol=1e-4)
    assert np.allclose(balun.gain_db, 20 * np.log10(3.0), atol=1e-3)
    assert np.allclose(np.degrees(balun.phase_rad), np.degrees(-0.2), atol=0.05)
    assert np.allclose(driver.gain_db, 20 * np.log10(4.0), atol=1e-3)
    assert np.allclose(np.degrees(driver.phase_rad), np.degrees(2.2), atol=0.05)
    assert np.allclose(interstage.gain_db, 20 * np.log10(11.0 / 12.0), atol=1e-3)
    assert np.allclose(driver.supply_a, 0.003 + 0.01 * amplitude, rtol=1e-3)


def test_driver_table_with_a_missing_mode_fails(tmp_path, write_table):
    steps = Staircase(available_levels([-20, -16, -12]))
    write_driver(tmp_path, write_table, steps)
    (tmp_path / "driver_all_ab.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        read_driver(tmp_path, steps)


def test_unsettled_driver_step_fails(tmp_path, write_table):
    steps = Staircase(available_levels([-20, -16, -12]))
    t, x = record(steps, settle_s=3e-9)
    for mode in MODES:
        columns = staircase_columns(steps, DRIVER_GAINS, {"vdriver": lambda e: 0.003 + 0 * e})
        columns["v(drv_p)"] = 1.2 + 6.0 * x
        columns["v(drv_n)"] = 1.2 - 6.0 * x
        write_table(columns, f"driver_{mode}.txt")
    with pytest.raises(MeasurementError, match="has not settled"):
        read_driver(tmp_path, steps)


def test_stage_tables_and_bias(tmp_path, write_table):
    steps = Staircase([0.5, 1.0, 2.0])
    gains = {"ab_p": 0.9, "c_p": 0.85, "out_p": 1.5 * np.exp(1.5j), "rfout": 0.75 * np.exp(1.2j)}
    for mode in MODES:
        columns = staircase_columns(steps, gains, {"vstage": lambda e: 0.01 + 0.02 * e,
                                                   "vbias": lambda e: 0.00085 + 0 * e})
        write_table(columns, f"stage_{mode}.txt")
    tables = read_stage(tmp_path, steps)["all_ab"]
    assert np.allclose(tables["stage"].input_v, 0.9 * np.array([0.5, 1.0, 2.0]), rtol=1e-4)
    assert np.allclose(tables["stage"].gain_db, 20 * np.log10(1.5 / 0.9), atol=1e-3)
    assert np.allclose(tables["output_balun"].gain_db, 20 * np.log10(0.5), atol=1e-3)
    assert np.allclose(np.degrees(tables["output_balun"].phase_rad), np.degrees(-0.3), atol=0.05)
    assert tables["bias"] == pytest.approx(0.00085, rel=1e-4)


def test_amplifier_sweep_reads_power_and_pae(tmp_path, write_table):
    levels = [-20, -18, -16, -14, -13, -12]
    steps = Staircase(available_levels(levels))
    # 20 dB of power gain from the EMF into 50 ohm: the load sees 5 times the EMF
    columns = staircase_columns(steps, {"source": 1.0, "rfout": 5.0}, {"vsupply": lambda e: 0.02 + 0 * e})
    write_table(columns, "amp_segmented.txt")
    curve = read_amplifier(tmp_path, steps, levels, 3.0)
    assert np.allclose(curve.gain, 20.0, atol=1e-3)
    pout_w = 1e-3 * 10 ** ((np.array(levels) + 20.0) / 10)
    pin_w = 1e-3 * 10 ** (np.array(levels) / 10)
    assert np.allclose(curve.pae, 100 * (pout_w - pin_w) / 0.06, rtol=1e-3)
