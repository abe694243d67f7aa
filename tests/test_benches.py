"""Bench figures from synthetic waveforms with known answers"""

import math

import numpy as np
import pytest

from mahsplitgate import MeasurementError, benches

FREQ = benches.FREQ
OMEGA = 2 * math.pi * FREQ


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<14}" for name in names)]
    lines += ["".join(f" {value: .7e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def tone_columns(t, output_scale, pin_dbm=-20.0, supply_ma=20.0):
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    rfin = 0.5 * source * np.sin(OMEGA * t)
    columns = {"time": t, "v(rfin)": rfin, "v(rfout)": output_scale * source * np.sin(OMEGA * t),
               "i(vsupply)": np.full_like(t, -supply_ma * 1e-3)}
    stages = {"in": 2.0, "drv": 8.0, "ab": 8.0, "c": 6.0, "out": 10.0}
    for name, scale in stages.items():
        columns[f"v(xdut.{name}_p)"] = 1.0 + 0.5 * scale * rfin
        columns[f"v(xdut.{name}_n)"] = 1.0 - 0.5 * scale * rfin
    return columns


# tone

def test_tone_reads_its_gain_and_block_gains(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    t = np.linspace(0, 60e-9, 60 * 200 + 1)
    columns = tone_columns(t, 10.0)
    write_table(tmp_path / "tone.txt", columns)
    benches.tone(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 10x the open-circuit source amplitude into 50 ohm is pin + 20 dB + 6.02 dB
    assert float(printed["gain_db"]) == pytest.approx(26.02, abs=0.01)
    assert float(printed["driver_db"]) == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert float(printed["idc_ma"]) == pytest.approx(20.0, rel=1e-3)


def test_tone_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasurementError):
        benches.tone(str(tmp_path))


def test_missing_supply_voltage_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        benches.supply_volts()


# ripple and windows

def test_ripple_ignores_a_ramp_and_reads_half_peak_to_peak():
    t = np.linspace(0, 4e-9, 4001)
    x = 2.0 + 1e7 * t + 0.003 * np.sin(OMEGA * t)
    assert benches.ripple(t, x) == pytest.approx(0.003, rel=0.1)
    assert benches.ripple(t, 2.0 + 1e7 * t) == pytest.approx(0.0, abs=1e-9)


def test_window_with_too_few_points_fails():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(MeasurementError):
        benches.window(t, t, 0, 1e-9)


# ringing after kicks

def kick_columns(t, decays):
    columns = {"time": t}
    for pair in benches.PAIRS:
        tau = decays.get(pair, 0.5e-9)
        x = np.zeros_like(t)
        for start in benches.KICKS_NS:
            start *= 1e-9
            after = t >= start
            x[after] += 0.05 * np.exp(-(t[after] - start) / tau) * np.sin(2 * math.pi * 6e9 * (t[after] - start))
        columns[f"v(xdut.{pair}_p)"] = 1.0 + x
        columns[f"v(xdut.{pair}_n)"] = 1.0 + x
    return columns


@pytest.mark.parametrize("slow_pair", [benches.PAIRS[0], benches.PAIRS[-1]])
def test_kick_finds_the_slowest_pair_in_either_place(tmp_path, capsys, slow_pair):
    t = np.linspace(0, 65e-9, 65 * 200 + 1)
    for mode in (0, 1):
        write_table(tmp_path / f"kick_{mode}.txt", kick_columns(t, {slow_pair: 20e-9}))
    benches.kick(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # common mode only: a 20 ns decay keeps about exp(-14/20) of its ripple
    assert float(printed["cm_ring_segmented"]) > 0.3
    assert float(printed["dm_ring_segmented"]) < 1e-6


def test_kick_of_damped_pairs_is_small(tmp_path, capsys):
    t = np.linspace(0, 65e-9, 65 * 200 + 1)
    for mode in (0, 1):
        write_table(tmp_path / f"kick_{mode}.txt", kick_columns(t, {}))
    benches.kick(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cm_ring_all_ab"]) < 1e-6


def test_kick_with_a_missing_mode_fails(tmp_path):
    t = np.linspace(0, 65e-9, 65 * 200 + 1)
    write_table(tmp_path / "kick_1.txt", kick_columns(t, {}))
    with pytest.raises(MeasurementError):
        benches.kick(str(tmp_path))


# enable step

def enable_columns(t, taus):
    edge = 200e-9
    on = t > edge
    columns = {"time": t, "i(vsupply)": np.where(on, -1e-3, -2e-9),
               "v(vdd)": np.full_like(t, 3.3), "v(iref)": np.where(on, 1.0, 0.01),
               "v(en)": np.where(on, 3.3, 0.0)}
    for gate, tau in zip(("vg_driver", "vg_ab", "vg_c"), taus):
        columns[f"v(xdut.{gate})"] = np.where(on, 1.0 * (1 - np.exp(-(t - edge) / tau)), 0.0)
    return columns


@pytest.mark.parametrize("taus", [(50e-9, 20e-9, 20e-9), (20e-9, 20e-9, 50e-9)])
def test_enable_settling_is_the_slowest_gate(tmp_path, capsys, taus):
    t = np.linspace(0, 2.2e-6, 22001)
    write_table(tmp_path / "enable.txt", enable_columns(t, taus))
    benches.enable(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # within 1 % after tau * ln(100)
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(100), abs=0.5)
    assert float(printed["off_current_ua"]) == pytest.approx(0.002, rel=1e-3)
    assert float(printed["iref_headroom_v"]) == pytest.approx(3.29, abs=1e-6)


def test_enable_still_moving_fails(tmp_path):
    t = np.linspace(0, 2.2e-6, 22001)
    write_table(tmp_path / "enable.txt", enable_columns(t, (50e-9, 20e-9, 1.5e-6)))
    with pytest.raises(MeasurementError):
        benches.enable(str(tmp_path))


# idle current

def idle_columns(t, residual, drift=0.0):
    columns = {"time": t, "i(vsupply)": -(15e-3 + drift * t / t[-1])}
    for node in benches.INNER_NODES:
        columns[f"v(xdut.{node})"] = np.full_like(t, 1.0)
    columns["v(xdut.out_n)"] = 3.3 + residual * np.sin(OMEGA * t)
    return columns


def test_idle_reads_current_and_leftover_rf(tmp_path, capsys):
    t = np.linspace(0, 1e-6, 40001)
    write_table(tmp_path / "idle.txt", idle_columns(t, 2e-3))
    benches.idle(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iq_ma"]) == pytest.approx(15.0, rel=1e-4)
    assert float(printed["rf_residual_mv"]) == pytest.approx(2.0, rel=0.05)


def test_idle_with_moving_current_fails(tmp_path):
    t = np.linspace(0, 1e-6, 40001)
    write_table(tmp_path / "idle.txt", idle_columns(t, 0.0, drift=10e-3))
    with pytest.raises(MeasurementError):
        benches.idle(str(tmp_path))


# sweep files

def test_sweep_needs_three_named_points(tmp_path):
    (tmp_path / "sweep_-20.txt").write_text("garbage\n")
    (tmp_path / "sweep_x.txt").write_text("garbage\n")
    with pytest.raises(MeasurementError):
        benches.sweep_files(str(tmp_path), "sweep")


def test_sweep_point_names_sort_by_input_power(tmp_path):
    for pin in (-2, -20, -10):
        (tmp_path / f"sweep_{pin}.txt").write_text("x\n")
    assert [pin for pin, _ in benches.sweep_files(str(tmp_path), "sweep")] == [-20, -10, -2]


# stack knees

def knee_table(t, drain_peak_ma=50.0):
    phase = OMEGA * t
    current = 1e-3 * drain_peak_ma * np.maximum(np.cos(phase), 0.0)
    return {
        "time": t,
        "@n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids]": current,
        "v(xdut.s1_p)": 0.9 - 0.5 * np.cos(phase),
        "v(xdut.s2_p)": 2.0 - 1.2 * np.cos(phase),
        "v(xdut.out_p)": 3.3 - 2.0 * np.cos(phase),
    }


def test_stack_knees_read_the_least_vds_at_the_current_peak():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    knees = benches.stack_knees(knee_table(t))
    # at the peak each device sits at its trough: 0.4, 0.8 - 0.4 and 1.3 - 0.8
    assert knees["cs"] == pytest.approx(0.4, abs=1e-3)
    assert knees["cg1"] == pytest.approx(0.4, abs=1e-3)
    assert knees["cg2"] == pytest.approx(0.5, abs=1e-3)


def test_stack_knees_ignore_the_quiet_part_of_the_cycle():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    table = knee_table(t)
    # a dip of s1 where the stack carries no current must not count
    off = np.cos(OMEGA * t) < -0.9
    table["v(xdut.s1_p)"] = np.where(off, 0.05, table["v(xdut.s1_p)"])
    assert benches.stack_knees(table)["cs"] == pytest.approx(0.4, abs=1e-3)


def test_stack_knees_without_current_fail():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    table = knee_table(t)
    table["@n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids]"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        benches.stack_knees(table)

# balun windings

def write_balun_table(path, drop=None):
    x = 2 * math.pi * FREQ * 2e-9
    names, values = ["frequency"], [FREQ]
    for prefix, size in (("in", 2), ("is", 3), ("out", 2)):
        for row in range(1, size + 1):
            for column in range(1, size + 1):
                name = f"{prefix}_z{row}{column}"
                if name == drop:
                    continue
                z = complex(x / 10, x) if row == column else complex(0, 0.7 * x)
                names += [name, name]
                values += [z.real, z.imag]
    path.write_text("".join(f" {name:<14}" for name in names) + "\n"
                    + "".join(f" {value: .7e}" for value in values) + "\n")


def test_balun_prints_q_coupling_and_least_loss(tmp_path, capsys):
    write_balun_table(tmp_path / "balun.txt")
    benches.balun(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["winding_q_interstage_c"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["coupling_output"]) == pytest.approx(0.7, rel=1e-3)
    # Q = 10 and k = 0.7 on both windings: 1.237 dB
    assert float(printed["output_least_loss_db"]) == pytest.approx(1.237, abs=1e-3)
    assert float(printed["interstage_ab_least_loss_db"]) == pytest.approx(1.237, abs=1e-3)


def test_balun_without_a_column_fails(tmp_path):
    write_balun_table(tmp_path / "balun.txt", drop="is_z23")
    with pytest.raises(MeasurementError):
        benches.balun(str(tmp_path))


# loss budget

def budget_table(t, segment_ma=30.0, tangent=0.5, side_ohm=85.0, vdd=3.3, lag=0.0):
    """A stack whose drain current is the segments' current over (1 + j tangent)."""
    phase = OMEGA * t + lag
    drain_ma = segment_ma / math.sqrt(1 + tangent**2)
    delay = math.atan(tangent)
    segments = 1e-3 * segment_ma * np.cos(phase)
    drain = 1e-3 * drain_ma * np.cos(phase - delay)
    table = {"time": t, "i(vsupply)": np.full_like(t, -49e-3),
             "v(rfout)": 1.5 * np.cos(phase - delay)}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        into_balun = -(20e-3 + sign * drain)
        # Lpb runs from the centre tap towards out_n, so its current is the negative
        winding = 0.7 * into_balun if side == "p" else -0.7 * into_balun
        table[f"i(l.xdut.xbout.xw.lp{'a' if side == 'p' else 'b'})"] = winding
        table[f"@r.xdut.xbout.xcpri_{side}.r1[i]"] = 0.3 * into_balun
        table[f"@n.xdut.xout.xmab_{side}.nsg13_hv_nmos[ids]"] = 5e-3 + sign * segments / 3
        table[f"@n.xdut.xout.xmc_{side}.nsg13_hv_nmos[ids]"] = 15e-3 + sign * 2 * segments / 3
        table[f"@n.xdut.xout.xmg1_{side}.nsg13_hv_nmos[ids]"] = 20e-3 + sign * drain
        table[f"@n.xdut.xout.xmg2_{side}.nsg13_hv_nmos[ids]"] = 20e-3 + sign * drain
        table[f"@n.xdut.xdrv.xmcs_{side}.nsg13_hv_nmos[ids]"] = np.full_like(t, 4e-3)
        table[f"v(xdut.out_{side})"] = vdd - sign * side_ohm * drain
        table[f"v(xdut.s1_{side})"] = np.full_like(t, 0.8)
        table[f"v(xdut.s2_{side})"] = np.full_like(t, 1.8)
    return table


def test_loss_budget_reads_a_known_stack():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    budget = benches.loss_budget(budget_table(t), 3.3)
    drain_a = 30e-3 / math.sqrt(1.25)
    assert budget["inner_current_ratio"] == pytest.approx(1 / math.sqrt(1.25), rel=1e-4)
    assert budget["c_s2_k_s2_pf"] == pytest.approx(1e12 * 0.5 / (OMEGA * 85.0), rel=1e-3)
    assert budget["load_ohm"] == pytest.approx(170.0, rel=1e-4)
    assert budget["load_angle_deg"] == pytest.approx(0.0, abs=0.01)
    assert budget["balun_in_mw"] == pytest.approx(1e3 * 85.0 * drain_a**2, rel=1e-4)
    assert budget["drain_rf_mw"] == pytest.approx(budget["balun_in_mw"], rel=1e-4)
    assert budget["pdc_stage_mw"] == pytest.approx(3.3 * 40.0, rel=1e-4)
    assert budget["pdc_driver_mw"] == pytest.approx(3.3 * 8.0, rel=1e-4)
    assert budget["pdc_bias_mw"] == pytest.approx(3.3 * 1.0, rel=1e-3)
    assert budget["driver_share_pct"] == pytest.approx(800.0 / 49.0, rel=1e-4)
    assert budget["stage_efficiency_pct"] == pytest.approx(
        100 * 85.0 * drain_a**2 / (3.3 * 40e-3), rel=1e-4)
    assert budget["load_mw"] == pytest.approx(1e3 * 1.5**2 / 100, rel=1e-4)
    assert budget["dissipation_cs_mw"] == pytest.approx(1e3 * 20e-3 * 0.8, rel=1e-4)
    assert budget["dissipation_cg1_mw"] == pytest.approx(1e3 * 20e-3 * 1.0, rel=1e-4)


def test_loss_budget_sees_a_reactive_load():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    table = budget_table(t)
    drain = table["@n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids]"] - 20e-3
    # the drain voltage leads the current by a quarter cycle: an inductive load
    quarter = np.cos(OMEGA * t - math.atan(0.5) + math.pi / 2) * np.abs(drain).max()
    table["v(xdut.out_p)"] = 3.3 - 85.0 * quarter
    table["v(xdut.out_n)"] = 3.3 + 85.0 * quarter
    assert benches.loss_budget(table, 3.3)["load_angle_deg"] == pytest.approx(90.0, abs=0.1)


def test_loss_budget_without_drain_current_fails():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    table = budget_table(t)
    for side in ("p", "n"):
        table[f"@n.xdut.xout.xmg2_{side}.nsg13_hv_nmos[ids]"] = np.full_like(t, 20e-3)
    with pytest.raises(MeasurementError):
        benches.loss_budget(table, 3.3)


def test_loss_budget_interpolates_between_points():
    t = np.linspace(0, 20 / FREQ, 20 * 400 + 1)
    tables = {-6.0: budget_table(t, segment_ma=20.0), -5.0: budget_table(t, segment_ma=30.0)}
    low, high = (benches.loss_budget(tables[pin], 3.3)["balun_in_mw"] for pin in (-6.0, -5.0))
    middle = benches.budget_at(tables, -5.25, 3.3)["balun_in_mw"]
    assert middle == pytest.approx(low + 0.75 * (high - low), rel=1e-6)
    with pytest.raises(MeasurementError):
        benches.budget_at(tables, -4.0, 3.3)


# segment balance

def write_balance_op(path, ab=(4.2e-3, 4.0e-3), c=(7.5e-6, 6.5e-6)):
    names = ["vdd", "ids_ab_p", "ids_ab_n", "ids_c_p", "ids_c_n", "gm_c_p", "vth_c_p", "gate_c"]
    values = [3.3, ab[0], ab[1], c[0], c[1], c[0] / 0.036, 0.619, 0.506]
    path.write_text("".join(f" {name:<14}" for name in names) + "\n"
                    + "".join(f" {value: .7e}" for value in values) + "\n")


def test_balance_reads_segment_currents_and_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_balance_op(tmp_path / "balance_op.txt")
    t = np.linspace(0, 40e-9, 40 * 200 + 1)
    write_table(tmp_path / "balance.txt", tone_columns(t, 10.0))
    benches.balance(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 0.2 mA over a mean of 4.1 mA, 1 uA over a mean of 7 uA
    assert float(printed["ab_imbalance_pct"]) == pytest.approx(100 * 0.2 / 4.1, rel=1e-3)
    assert float(printed["c_imbalance_pct"]) == pytest.approx(100 / 7, rel=1e-3)
    assert float(printed["c_n_ua"]) == pytest.approx(6.5, rel=1e-3)
    assert float(printed["gain_db"]) == pytest.approx(26.02, abs=0.01)


def test_balance_with_a_dead_segment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_balance_op(tmp_path / "balance_op.txt", c=(7.5e-6, 0.0))
    with pytest.raises(MeasurementError, match="positive"):
        benches.balance(str(tmp_path))


def test_balance_without_its_tone_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_balance_op(tmp_path / "balance_op.txt")
    with pytest.raises(MeasurementError, match="no such file"):
        benches.balance(str(tmp_path))

# stability and compression in the package

# gain against input of each mode's search, segmented compressing at -7.33 dBm
# in 1 dB steps and all-AB at -12.375 dBm after a 4 dB step filled in downwards
SEARCH_GAINS = {1: {-20: 20.0, -16: 20.0, -12: 19.9, -8: 19.6, -7: 18.7},
                0: {-20: 26.0, -16: 25.9, -13: 25.5, -12: 24.7}}
COMPRESSION_PIN = {1: -22 / 3, 0: -12.375}


def search_columns(t, pin_dbm, gain_db, end=60e-9):
    t = t[t <= end + 1e-15]
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    output = math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + gain_db) / 10))
    return {"time": t, "v(source)": source * np.sin(OMEGA * t), "v(rfout_board)": output * np.sin(OMEGA * t),
            "i(vsupply)": np.full_like(t, -0.04), "v(vdd)": np.full_like(t, 3.3)}


def package_tone_columns(t, spur_dbc, pin_dbm, gain_db=20.0):
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    source = amplitude * np.sin(OMEGA * t)
    spur = amplitude * 10 ** (spur_dbc / 20) * np.sin(2 * math.pi * 2.43e9 * t)
    scale = 0.5 * 10 ** (gain_db / 20)
    vout = scale * (source + spur)
    return {"time": t, "v(source)": source, "v(rfout_board)": vout + 0.01 * vout ** 2,
            "i(vsupply)": np.full_like(t, -0.04), "v(vdd)": 3.3 + 0.05 * np.sin(OMEGA * t + 1.0),
            "v(vss_out)": 0.02 * np.sin(OMEGA * t), "v(vss_rf)": 0.03 * np.sin(OMEGA * t)}


def write_package(folder, spur_dbc, idle_residual=0.0, gains=SEARCH_GAINS, tone_pin=COMPRESSION_PIN):
    kicked = np.linspace(0, 65e-9, 65 * 200 + 1)
    started = np.linspace(0, 600e-9, 24001)
    searched = np.linspace(0, 60e-9, 60 * 200 + 1)
    toned = np.linspace(0, 80e-9, 80 * 320 + 1)
    for mode in (0, 1):
        write_table(folder / f"package_kick_{mode}.txt", kick_columns(kicked, {}))
        write_table(folder / f"package_idle_{mode}.txt", idle_columns(started, idle_residual))
        for pin_dbm, gain_db in gains[mode].items():
            write_table(folder / f"package_search_{mode}_{pin_dbm}.txt", search_columns(searched, pin_dbm, gain_db))
        write_table(folder / f"package_tone_{mode}.txt", package_tone_columns(toned, spur_dbc, tone_pin[mode]))


def read_package(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    benches.package(str(folder))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_package_reads_compression_in_both_modes(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0)
    printed = read_package(tmp_path, capsys, monkeypatch)
    # 1 dB under the reference gain, interpolated in the 1 dB bracket
    assert float(printed["compression_pin_segmented_dbm"]) == pytest.approx(-7.333, abs=0.01)
    assert float(printed["op1db_segmented_dbm"]) == pytest.approx(11.667, abs=0.01)
    assert float(printed["compression_pin_all_ab_dbm"]) == pytest.approx(-12.375, abs=0.01)
    assert float(printed["op1db_all_ab_dbm"]) == pytest.approx(12.625, abs=0.01)
    assert float(printed["gain_ref_all_ab_db"]) == pytest.approx(26.0, abs=0.01)


def test_package_reads_spur_gain_and_residual(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0, idle_residual=3e-3)
    printed = read_package(tmp_path, capsys, monkeypatch)
    # the square term puts the second harmonic 9 dB over the spur
    assert float(printed["spur_segmented_dbc"]) == pytest.approx(-45.0, abs=0.3)
    assert float(printed["spur_all_ab_dbc"]) == pytest.approx(-45.0, abs=0.3)
    assert float(printed["rf_residual_all_ab_mv"]) == pytest.approx(3.0, rel=0.05)
    assert float(printed["vdd_ripple_segmented_mv"]) == pytest.approx(50.0, rel=1e-3)
    assert float(printed["vss_out_bounce_all_ab_mv"]) == pytest.approx(20.0, rel=1e-3)
    assert float(printed["vss_rf_bounce_all_ab_mv"]) == pytest.approx(30.0, rel=1e-3)
    # a spur 45 dB down moves a 10-cycle window by up to 0.05 dB
    assert float(printed["gain_all_ab_db"]) == pytest.approx(20.0, abs=0.06)
    assert float(printed["cm_ring_all_ab"]) < 1e-6


def test_package_search_that_never_compresses_fails(tmp_path, capsys, monkeypatch):
    flat = {mode: {pin: 20.0 - 0.1 * index for index, pin in enumerate(gains)}
            for mode, gains in SEARCH_GAINS.items()}
    write_package(tmp_path, -45.0, gains=flat)
    with pytest.raises(MeasurementError, match="never falls"):
        read_package(tmp_path, capsys, monkeypatch)


def test_package_spur_tone_away_from_compression_fails(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0, tone_pin={1: -22 / 3, 0: -10.0})
    with pytest.raises(MeasurementError, match="spur tone"):
        read_package(tmp_path, capsys, monkeypatch)


def test_package_search_point_cut_short_fails(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0)
    searched = np.linspace(0, 60e-9, 60 * 200 + 1)
    write_table(tmp_path / "package_search_1_-8.txt", search_columns(searched, -8, 19.6, end=40e-9))
    with pytest.raises(MeasurementError, match="short of"):
        read_package(tmp_path, capsys, monkeypatch)


def test_package_with_a_garbled_tone_fails(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0)
    path = tmp_path / "package_tone_0.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_package(tmp_path, capsys, monkeypatch)


def test_package_without_its_idle_record_fails(tmp_path, capsys, monkeypatch):
    write_package(tmp_path, -45.0)
    (tmp_path / "package_idle_1.txt").unlink()
    with pytest.raises(MeasurementError):
        read_package(tmp_path, capsys, monkeypatch)
