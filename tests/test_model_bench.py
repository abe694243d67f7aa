"""Model bench: staircase reading, ngspice logs, raw files and the noise figures"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError
from mahsplitgate.model_bench import failures, noise_figures, read_raw
from mahsplitgate.staircase import Staircase, available_levels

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
