"""Bench figures from the waveforms that the ngspice decks write."""

import glob
import os
import re
import sys

import numpy as np

from . import MeasurementError, loop, power, spectrum, stability, stress, sweep, waveform

FREQ = 2.5e9
WINDOW_CYCLES = 10
MODES = ((1, "segmented"), (0, "all_ab"))


def run_dir():
    path = os.environ.get("SIGNOFF_DIR", "")
    if not path or not os.path.isdir(path):
        raise MeasurementError(f"run folder not found: {path!r} (set SIGNOFF_DIR)")
    return path


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD is not set, so DC power is unknown")
    return float(text)


def emit(name, value, digits=4):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def db20(ratio):
    return 20.0 * np.log10(abs(ratio))


def differential(table, prefix, name):
    return table[f"v({prefix}{name}_p)"] - table[f"v({prefix}{name}_n)"]


def tone_point(table, pin_dbm, vdd, output="v(rfout)"):
    """Settle check, then output power, DC power and PAE of one tone."""
    t = table["time"]
    vout = table[output]
    isupply = -table["i(vsupply)"]
    power.check_settled(t, vout, isupply, FREQ)
    # the bench draws IREF from the same supply, so i(vsupply) holds it already
    return power.point(t, vout, isupply, 0.0, vdd, pin_dbm, FREQ, WINDOW_CYCLES)


def phasor(table, vector):
    return waveform.phasor(table["time"], vector, FREQ, WINDOW_CYCLES)


# tone

def tone(folder):
    vdd = supply_volts()
    table = waveform.read_table(os.path.join(folder, "tone.txt"),
                                required=("v(rfin)", "v(rfout)", "i(vsupply)"))
    result = tone_point(table, -20.0, vdd)
    emit("gain_db", result.gain_db)

    # block voltage gains
    rfin = phasor(table, table["v(rfin)"])
    gates = phasor(table, differential(table, "xdut.", "in"))
    drains = phasor(table, differential(table, "xdut.", "drv"))
    segment_ab = phasor(table, differential(table, "xdut.", "ab"))
    segment_c = phasor(table, differential(table, "xdut.", "c"))
    outputs = phasor(table, differential(table, "xdut.", "out"))
    rfout = phasor(table, table["v(rfout)"])
    emit("input_balun_db", db20(gates / rfin))
    emit("driver_db", db20(drains / gates))
    emit("interstage_ab_db", db20(segment_ab / drains))
    emit("interstage_c_db", db20(segment_c / drains))
    emit("output_stage_db", db20(outputs / segment_ab))
    emit("output_balun_db", db20(rfout / outputs))
    emit("idc_ma", 1e3 * result.pdc_w / vdd)


# S-parameters

def sparam(folder):
    network = stability.from_wrdata(os.path.join(folder, "sparam.txt"))
    emit("s21_db", stability.s21_db(network, FREQ))
    emit("mu_min", stability.mu_min(network, 0.1e9, 10e9))
    emit("s11_max_db", stability.s11_max_db(network, 2.4e9, 2.6e9))
    worst = stability.least_mu_frequency(network, 0.1e9, 10e9)
    print(f"least mu at {worst / 1e9:.3f} GHz", flush=True)
    emit("mu_min_band", stability.mu_min(network, 0.5e9, 6e9))
    worst = stability.least_mu_frequency(network, 0.5e9, 6e9)
    print(f"least mu from 0.5 to 6 GHz at {worst / 1e9:.3f} GHz", flush=True)

    # the other mode
    all_ab = stability.from_wrdata(os.path.join(folder, "sparam_all_ab.txt"))
    emit("s21_all_ab_db", stability.s21_db(all_ab, FREQ))
    emit("mu_min_all_ab", stability.mu_min(all_ab, 0.1e9, 10e9))


# balun windings

WINDINGS = (
    ("input", ("primary", "secondary")),
    ("interstage", ("primary", "ab", "c")),
    ("output", ("primary", "secondary")),
)
BALUN_PREFIX = {"input": "in", "interstage": "is", "output": "out"}


def balun_matrix(table, balun, size):
    prefix = BALUN_PREFIX[balun]
    matrix = np.zeros((size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            values = table[f"{prefix}_z{row + 1}{column + 1}"]
            if not np.iscomplexobj(values) or values.size != 1:
                raise MeasurementError(f"{prefix}_z{row + 1}{column + 1} is not one complex AC point")
            matrix[row, column] = values[0]
    return matrix


def balun(folder):
    names = [f"{BALUN_PREFIX[balun]}_z{row}{column}" for balun, windings in WINDINGS
             for row in range(1, len(windings) + 1) for column in range(1, len(windings) + 1)]
    table = waveform.read_table(os.path.join(folder, "balun.txt"), required=names)
    for balun, windings in WINDINGS:
        z = balun_matrix(table, balun, len(windings))

        # each winding whole, the others open
        for index, winding in enumerate(windings):
            emit(f"winding_q_{balun}_{winding}", stability.winding_q(z[index, index]))

        # primary to each secondary, any third winding open
        for index, winding in enumerate(windings[1:], 1):
            label = balun if len(windings) == 2 else f"{balun}_{winding}"
            emit(f"coupling_{label}", stability.coupling(z[0, 0], z[0, index], z[index, index]))
            emit(f"{label}_least_loss_db",
                 stability.least_loss_db(z[0, 0], z[0, index], z[index, 0], z[index, index]))


# power sweep

POINT_NAME = re.compile(r"_(-?\d+(?:\.\d+)?)\.txt$")


def sweep_files(folder, stem):
    files = glob.glob(os.path.join(folder, f"{stem}_*.txt"))
    points = []
    for path in files:
        match = POINT_NAME.search(os.path.basename(path))
        if match:
            points.append((float(match.group(1)), path))
    if len(points) < 3:
        raise MeasurementError(f"only {len(points)} sweep points named {stem}_PIN.txt in {folder}")
    return sorted(points)


def read_sweep(folder, stem, vdd, required=(), output="v(rfout)", end=None):
    pins, pouts, paes, tables = [], [], [], {}
    for pin_dbm, path in sweep_files(folder, stem):
        table = waveform.read_table(path, required=(output, "i(vsupply)", *required), verbose=False)
        if end is not None and table["time"][-1] < end - 1e-12:
            raise MeasurementError(f"{os.path.basename(path)} ends at {table['time'][-1]:.4g} s, "
                                   f"short of {end:.4g} s")
        result = tone_point(table, pin_dbm, vdd, output)
        print(f"{stem}: pin {pin_dbm:6.1f} dBm  pout {result.pout_dbm:6.2f} dBm  "
              f"gain {result.gain_db:6.2f} dB  PAE {result.pae_pct:5.1f} %", flush=True)
        pins.append(pin_dbm)
        pouts.append(result.pout_dbm)
        paes.append(result.pae_pct)
        tables[pin_dbm] = table
    return sweep.Sweep(pins, pouts, paes), tables


def nearest_table(tables, pin_dbm):
    key = min(tables, key=lambda pin: abs(pin - pin_dbm))
    return tables[key]


def sweep_bench(folder):
    vdd = supply_volts()
    curve, tables = read_sweep(folder, "sweep", vdd, required=BUDGET_VECTORS)
    emit("op1db_dbm", curve.op1db())
    emit("pae_p1db_pct", curve.pae_p1db())
    emit("pae_backoff_pct", curve.pae_backoff())

    # gate swing and drain level at compression
    table = nearest_table(tables, curve.ip1db())
    t = table["time"]
    gate_ab = abs(waveform.phasor(t, table["v(xdut.ab_p)"], FREQ, WINDOW_CYCLES))
    gate_c = abs(waveform.phasor(t, table["v(xdut.c_p)"], FREQ, WINDOW_CYCLES))
    drain_dc = waveform.mean(t, table["v(xdut.out_p)"], FREQ, WINDOW_CYCLES)
    emit("gate_ab_amplitude_v", gate_ab)
    emit("gate_c_amplitude_v", gate_c)
    emit("drain_dc_v", drain_dc)
    emit("drain_drop_mv", 1e3 * (vdd - drain_dc))

    # stack headroom at the current peak
    for device, vds in stack_knees(table).items():
        emit(f"knee_{device}_v", vds)

    # loss budget at the compression point
    print(f"loss budget at {curve.ip1db():.2f} dBm input", flush=True)
    for name, value in budget_at(tables, curve.ip1db(), vdd).items():
        emit(name, value)


STAGE_DEVICE = "@n.xdut.xout.xm{device}_{side}.nsg13_hv_nmos[ids]"
DRIVER_DEVICE = "@n.xdut.xdrv.xmcs_{side}.nsg13_hv_nmos[ids]"
BALUN_WINDING = {"p": "i(l.xdut.xbout.xw.lpa)", "n": "i(l.xdut.xbout.xw.lpb)"}
BALUN_CAPACITOR = "@r.xdut.xbout.xcpri_{side}.r1[i]"
SIDES = ("p", "n")
LOSS_BUDGET_VECTORS = (
    *(STAGE_DEVICE.format(device=device, side=side) for device in ("ab", "c", "g1", "g2") for side in SIDES),
    *(DRIVER_DEVICE.format(side=side) for side in SIDES),
    *BALUN_WINDING.values(),
    *(BALUN_CAPACITOR.format(side=side) for side in SIDES),
    *(f"v(xdut.{node}_{side})" for node in ("out", "s1", "s2") for side in SIDES),
)
BUDGET_VECTORS = (
    *LOSS_BUDGET_VECTORS,
    *(f"v(xdut.{node}_{side})" for node in ("ab", "c") for side in SIDES),
)


def channel(table, device, side):
    """Channel current of a stacked device, drain to source."""
    return table[STAGE_DEVICE.format(device=device, side=side)]


def stack_knees(table, share=0.5):
    """Least Vds of each stacked device while the stack carries over `share` of its peak current."""
    t = table["time"]
    chosen = t >= t[-1] - WINDOW_CYCLES / FREQ
    current = channel(table, "g2", "p")[chosen]
    peak = current.max()
    if not peak > 0:
        raise MeasurementError("the stack carries no drain current in the last window")
    conducting = current > share * peak
    s1 = table["v(xdut.s1_p)"][chosen][conducting]
    s2 = table["v(xdut.s2_p)"][chosen][conducting]
    drain = table["v(xdut.out_p)"][chosen][conducting]
    return {"cs": float(s1.min()), "cg1": float((s2 - s1).min()), "cg2": float((drain - s2).min())}


def into_output_balun(table, side):
    """Current from a drain into the output balun, through its winding and tuning capacitor."""
    winding = table[BALUN_WINDING[side]]
    # Lpb runs from the centre tap towards out_n, so its current enters the stage there.
    if side == "n":
        winding = -winding
    return winding + table[BALUN_CAPACITOR.format(side=side)]


def loss_budget(table, vdd):
    """Where the DC power of one tone point goes, in W, A, ohm and F.

    Fundamentals are taken from differential halves, so even-order content
    and a common-mode drift stay out of them.
    """
    t = table["time"]

    def average(x):
        return waveform.mean(t, x, FREQ, WINDOW_CYCLES)

    def half(p, n):
        return 0.5 * phasor(table, p - n)

    # DC power by block
    total = vdd * average(-table["i(vsupply)"])
    into = {side: into_output_balun(table, side) for side in SIDES}
    stage = -vdd * (average(into["p"]) + average(into["n"]))
    driver = vdd * sum(average(table[DRIVER_DEVICE.format(side=side)]) for side in SIDES)
    if not (total > 0 and stage > 0 and driver > 0):
        raise MeasurementError(f"DC power must be positive: total {total:.4g}, stage {stage:.4g}, "
                               f"driver {driver:.4g} W")

    # RF power along the output path
    drain = {side: table[f"v(xdut.out_{side})"] for side in SIDES}
    balun_in = sum(0.5 * (phasor(table, drain[side]) * np.conj(phasor(table, into[side]))).real
                   for side in SIDES)
    load = abs(phasor(table, table["v(rfout)"])) ** 2 / (2.0 * 50.0)
    if not (balun_in > 0 and load > 0):
        raise MeasurementError(f"RF power must flow to the load: {balun_in:.4g} W into the balun, "
                               f"{load:.4g} W in the load")

    # fundamental currents at the CS segments and the stack's drain
    segments = {side: channel(table, "ab", side) + channel(table, "c", side) for side in SIDES}
    segment_current = half(segments["p"], segments["n"])
    drain_current = half(channel(table, "g2", "p"), channel(table, "g2", "n"))
    drain_voltage = half(drain["p"], drain["n"])
    if abs(segment_current) == 0 or abs(drain_current) == 0:
        raise MeasurementError("no fundamental current in the stack")

    # load at the intrinsic drains, differential
    load_impedance = -2.0 * drain_voltage / drain_current
    lost = abs(segment_current - drain_current) / (2.0 * np.pi * FREQ * abs(drain_voltage))

    # mean dissipation of each stacked device, one side
    nodes = {side: (table[f"v(xdut.s1_{side})"], table[f"v(xdut.s2_{side})"], drain[side]) for side in SIDES}
    dissipation = {"cs": 0.0, "cg1": 0.0, "cg2": 0.0}
    for side in SIDES:
        s1, s2, out = nodes[side]
        dissipation["cs"] += 0.5 * average(segments[side] * s1)
        dissipation["cg1"] += 0.5 * average(channel(table, "g1", side) * (s2 - s1))
        dissipation["cg2"] += 0.5 * average(channel(table, "g2", side) * (out - s2))

    return {
        "load_mw": 1e3 * load,
        "output_balun_loss_db": 10.0 * np.log10(balun_in / load),
        "balun_in_mw": 1e3 * balun_in,
        "drain_rf_mw": -1e3 * (drain_voltage * np.conj(drain_current)).real,
        "pdc_total_mw": 1e3 * total,
        "pdc_stage_mw": 1e3 * stage,
        "pdc_driver_mw": 1e3 * driver,
        "pdc_bias_mw": 1e3 * (total - stage - driver),
        "stage_efficiency_pct": 100.0 * balun_in / stage,
        "driver_share_pct": 100.0 * driver / total,
        "segment_current_ma": 1e3 * abs(segment_current),
        "drain_current_ma": 1e3 * abs(drain_current),
        "inner_current_ratio": abs(drain_current) / abs(segment_current),
        "c_s2_k_s2_pf": 1e12 * lost,
        "load_ohm": abs(load_impedance),
        "load_angle_deg": float(np.degrees(np.angle(load_impedance))),
        "dissipation_cs_mw": 1e3 * dissipation["cs"],
        "dissipation_cg1_mw": 1e3 * dissipation["cg1"],
        "dissipation_cg2_mw": 1e3 * dissipation["cg2"],
    }


def budget_at(tables, pin_dbm, vdd):
    """Loss budget interpolated in input power between the two points around pin_dbm."""
    pins = sorted(tables)
    if not pins[0] <= pin_dbm <= pins[-1]:
        raise MeasurementError(f"{pin_dbm:.2f} dBm is outside the sweep ({pins[0]:g} to {pins[-1]:g} dBm)")
    upper = next(index for index, pin in enumerate(pins) if pin >= pin_dbm)
    lower = max(upper - 1, 0)
    low = loss_budget(tables[pins[lower]], vdd)
    if upper == lower:
        return low
    high = loss_budget(tables[pins[upper]], vdd)
    return interpolate(low, high, (pin_dbm - pins[lower]) / (pins[upper] - pins[lower]))


def interpolate(low, high, fraction):
    return {name: low[name] + fraction * (high[name] - low[name]) for name in low}


# output stage alone

def stage(folder):
    vdd = supply_volts()
    curve, _ = read_sweep(folder, "stage", vdd)
    op1db, peak = curve.peak_compression()
    emit("gain_db", curve.reference_gain_db())
    emit("peak_gain_db", peak)
    emit("op1db_dbm", op1db)


# mode comparison

ALL_AB_DEPTH_DB = 10.0
BACKOFF_DB = 6.0
DC_PARTS = ("total", "stage", "driver", "bias")


def c_share_pct(table):
    """Fundamental channel current of the C segment over that of both CS segments, in percent."""
    def half(device):
        return 0.5 * phasor(table, channel(table, device, "p") - channel(table, device, "n"))

    segment_c = half("c")
    segments = half("ab") + segment_c
    if abs(segments) == 0:
        raise MeasurementError("no fundamental current in the CS segments")
    return 100.0 * abs(segment_c) / abs(segments)


def mode_point(table, vdd):
    """DC power by block, in mW, and the C segment's share of one tone point."""
    missing = [name for name in LOSS_BUDGET_VECTORS if name not in table]
    if missing:
        raise MeasurementError(f"the point lacks {', '.join(missing)}")
    budget = loss_budget(table, vdd)
    figures = {part: budget[f"pdc_{part}_mw"] for part in DC_PARTS}
    figures["c_share_pct"] = c_share_pct(table)
    return figures


def mode_point_at(curve, tables, pout_dbm, vdd):
    """mode_point interpolated in output power between the two points around pout_dbm."""
    crossing = np.flatnonzero((curve.pout[:-1] <= pout_dbm) & (curve.pout[1:] > pout_dbm))
    if crossing.size == 0:
        raise MeasurementError(f"no two points around {pout_dbm:.2f} dBm output "
                               f"({curve.pout.min():.2f} to {curve.pout.max():.2f} dBm)")
    lower = int(crossing[0])
    pins = curve.pin[lower], curve.pin[lower + 1]
    print(f"between {pins[0]:g} and {pins[1]:g} dBm input", flush=True)
    low, high = (mode_point(tables[pin], vdd) for pin in pins)
    fraction = (pout_dbm - curve.pout[lower]) / (curve.pout[lower + 1] - curve.pout[lower])
    return interpolate(low, high, fraction)


def modes(folder):
    vdd = supply_volts()
    segmented, segmented_tables = read_sweep(folder, "modes_1", vdd)
    all_ab, all_ab_tables = read_sweep(folder, "modes_0", vdd)

    # The benefit goes first, so that a figure failing below leaves it printed.
    emit("pae_backoff_gain_pts", sweep.mode_benefit(segmented, all_ab, BACKOFF_DB))
    for label, curve in (("segmented", segmented), ("all_ab", all_ab)):
        emit(f"op1db_{label}_dbm", curve.op1db())
        emit(f"pae_backoff_{label}_pct", curve.pae_backoff())

    # check the all-AB sweep reached far enough down
    depth = all_ab.op1db() - all_ab.pout[0]
    print(f"all_ab: first point {depth:.2f} dB under its own OP1dB", flush=True)
    if depth < ALL_AB_DEPTH_DB:
        raise MeasurementError(f"the all-AB sweep starts {depth:.2f} dB under its own OP1dB, "
                               f"{ALL_AB_DEPTH_DB:g} dB are needed")

    # split DC power and segment current at the comparison point
    pout = segmented.op1db() - BACKOFF_DB
    totals = {}
    for label, curve, tables in (("segmented", segmented, segmented_tables),
                                 ("all_ab", all_ab, all_ab_tables)):
        print(f"{label}: budget at {pout:.2f} dBm output, ", end="", flush=True)
        figures = mode_point_at(curve, tables, pout, vdd)
        for part in DC_PARTS:
            emit(f"pdc_{part}_{label}_mw", figures[part])
        emit(f"c_share_{label}_pct", figures["c_share_pct"])
        totals[label] = figures["total"]
    emit("pdc_difference_mw", totals["all_ab"] - totals["segmented"])


# device voltages

KIT_DEVICES = tuple(stress.KIT_TERMINALS)

# Pairs across the supply (decoupling, rail-tied devices) move by less than this.
SIGNAL_SWING = 0.1


def extreme(table, nodes, highest):
    """Highest or lowest voltage of any of `nodes` over the record, with the node that reaches it."""
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    levels = {node: (table[f"v({node})"].max() if highest else table[f"v({node})"].min())
              for node in sorted(nodes)}
    node = (max if highest else min)(levels, key=levels.get)
    return float(levels[node]), node


def stress_bench(folder):
    raw = waveform.read_table(os.path.join(folder, "stress.txt"), verbose=False)
    table = {"time": raw["time"]}
    for name, vector in raw.items():
        if name != "time" and "#" not in name and not name.startswith("v("):
            table[f"v({name})"] = vector
    devices = [device for device in stress.flatten(os.path.join(folder, "run.sp"))
               if device.name.startswith("xdut.")]
    vmax, name, pair = stress.worst_pair(devices, table, kinds=KIT_DEVICES)
    scanned = {device.kind for device in devices if device.kind in KIT_DEVICES}
    print(f"scanned {sum(device.kind in KIT_DEVICES for device in devices)} devices "
          f"({', '.join(sorted(scanned))}) over {raw['time'][-1] - raw['time'][0]:.3g} s", flush=True)
    print(f"worst device {name}, terminals {pair[0]}-{pair[1]}", flush=True)
    emit("vmax_v", vmax)

    # worst pair that carries signal
    vmax_signal, name, pair = stress.worst_pair(devices, table, kinds=KIT_DEVICES,
                                                min_swing=SIGNAL_SWING)
    print(f"worst signal device {name}, terminals {pair[0]}-{pair[1]}", flush=True)
    emit("vmax_signal_v", vmax_signal)

    # find the s1 peak and the C gate trough
    peak, node = extreme(table, ("xdut.s1_p", "xdut.s1_n"), highest=True)
    print(f"s1 peaks on {node}", flush=True)
    emit("s1_peak_v", peak)
    trough, node = extreme(table, ("xdut.c_p", "xdut.c_n"), highest=False)
    print(f"C gate trough on {node}", flush=True)
    emit("c_gate_trough_v", trough)


# quiescent current and leftover RF

INNER_NODES = ("in_p", "in_n", "drv_p", "drv_n", "ab_p", "ab_n", "c_p", "c_n",
               "out_p", "out_n", "s1_p", "s2_p", "xdrv.sd_p")


def window(t, x, start, stop):
    chosen = (t >= start) & (t <= stop)
    if np.count_nonzero(chosen) < 10:
        raise MeasurementError(f"fewer than 10 points between {start:.3g} and {stop:.3g} s")
    return t[chosen], x[chosen]


def ripple(t, x):
    """Half the peak-to-peak of x after its straight-line trend is removed."""
    slope, offset = np.polyfit(t - t[0], x, 1)
    rest = x - (offset + slope * (t - t[0]))
    return 0.5 * (rest.max() - rest.min())


def idle_figures(table):
    """Quiescent current and the largest RF ripple at the inner nodes, both over the last 20 ns."""
    t = table["time"]
    end = t[-1]
    if end < 300e-9:
        raise MeasurementError(f"idle record ends at {end:.3g} s, needs 300 ns")
    current = -table["i(vsupply)"]
    late = np.mean(window(t, current, end - 20e-9, end)[1])
    early = np.mean(window(t, current, end - 60e-9, end - 40e-9)[1])
    if abs(late - early) > 0.01 * abs(late):
        raise MeasurementError(f"supply current still moving: {early * 1e3:.3f} to {late * 1e3:.3f} mA")
    residual = 0.0
    for node in INNER_NODES:
        tw, xw = window(t, table[f"v(xdut.{node})"], end - 20e-9, end)
        residual = max(residual, ripple(tw, xw))
    return late, residual


def idle(folder):
    table = waveform.read_table(os.path.join(folder, "idle.txt"), required=("i(vsupply)",))
    current, residual = idle_figures(table)
    emit("iq_ma", 1e3 * current)
    emit("rf_residual_mv", 1e3 * residual)


# power-down and enable

def enable(folder):
    table = waveform.read_table(os.path.join(folder, "enable.txt"),
                                required=("i(vsupply)", "v(vdd)", "v(iref)", "v(en)"))
    t = table["time"]
    edge = 200e-9
    off = (t > edge - 50e-9) & (t < edge - 1e-9)
    if np.count_nonzero(off) < 10:
        raise MeasurementError("too few points before the EN edge")
    gates = ("vg_driver", "vg_ab", "vg_c")
    emit("off_current_ua", 1e6 * np.mean(-table["i(vsupply)"][off]))
    emit("gate_off_mv", 1e3 * max(np.max(np.abs(table[f"v(xdut.{gate})"][off])) for gate in gates))
    emit("iref_headroom_v", np.min(table["v(vdd)"][off] - table["v(iref)"][off]))

    # settling to 1 % after the edge
    end = t[-1]
    settle = 0.0
    for gate in gates:
        x = table[f"v(xdut.{gate})"]
        final = np.mean(window(t, x, end - 100e-9, end)[1])
        before = np.mean(window(t, x, end - 300e-9, end - 200e-9)[1])
        if abs(final - before) > 0.002 * abs(final):
            raise MeasurementError(f"{gate} still moving at the end: {before:.4f} to {final:.4f} V")
        outside = np.nonzero((t > edge) & (np.abs(x - final) > 0.01 * abs(final)))[0]
        last = t[outside[-1]] if outside.size else edge
        settle = max(settle, last - edge)
        print(f"{gate}: {final:.4f} V, within 1 % after {1e9 * (last - edge):.1f} ns", flush=True)
    emit("settle_ns", 1e9 * settle)


# ringing after kicks

PAIRS = ("in", "drv", "ab", "c", "out", "s1", "s2", "xdrv.sd")
KICKS_NS = (5.1, 25.2, 45.1)


def ringing(table):
    """Worst ripple 15 ns after each kick over that 2 ns after, common mode and differential."""
    t = table["time"]
    worst = {"cm": 0.0, "dm": 0.0}
    for pair in PAIRS:
        p = table[f"v(xdut.{pair}_p)"]
        n = table[f"v(xdut.{pair}_n)"]
        for sense, x in (("cm", 0.5 * (p + n)), ("dm", p - n)):
            for start in KICKS_NS:
                start *= 1e-9
                early = ripple(*window(t, x, start + 1e-9, start + 3e-9))
                late = ripple(*window(t, x, start + 15e-9, start + 17e-9))
                worst[sense] = max(worst[sense], late / (early + 1e-3))
    return worst


def emit_ringing(table, label):
    worst = ringing(table)
    emit(f"cm_ring_{label}", worst["cm"])
    emit(f"dm_ring_{label}", worst["dm"])


def kick(folder):
    for mode, label in MODES:
        emit_ringing(waveform.read_table(os.path.join(folder, f"kick_{mode}.txt")), label)


# segment balance under mismatch

SEGMENTS = ("ab_p", "ab_n", "c_p", "c_n")


def imbalance_pct(p, n):
    """Difference of two currents over their mean, in percent."""
    if not (p > 0 and n > 0):
        raise MeasurementError(f"segment currents must be positive, got {p:.4g} and {n:.4g} A")
    return 200.0 * abs(p - n) / (p + n)


def balance(folder):
    vdd = supply_volts()
    level = waveform.read_table(os.path.join(folder, "balance_op.txt"), verbose=False,
                                required=tuple(f"ids_{name}" for name in SEGMENTS) + ("gm_c_p", "vth_c_p", "gate_c"))
    current = {name: float(level[f"ids_{name}"][0]) for name in SEGMENTS}

    # print segment currents and their imbalance
    emit("ab_p_ma", 1e3 * current["ab_p"])
    emit("ab_n_ma", 1e3 * current["ab_n"])
    emit("c_p_ua", 1e6 * current["c_p"])
    emit("c_n_ua", 1e6 * current["c_n"])
    emit("ab_imbalance_pct", imbalance_pct(current["ab_p"], current["ab_n"]))
    emit("c_imbalance_pct", imbalance_pct(current["c_p"], current["c_n"]))
    gap = float(level["vth_c_p"][0] - level["gate_c"][0])
    slope = current["c_p"] / float(level["gm_c_p"][0])
    print(f"C gate {1e3 * gap:.1f} mV under threshold, current rises by e every {1e3 * slope:.1f} mV", flush=True)

    # measure the -20 dBm tone
    table = waveform.read_table(os.path.join(folder, "balance.txt"),
                                required=("v(rfin)", "v(rfout)", "i(vsupply)"))
    emit("gain_db", tone_point(table, -20.0, vdd).gain_db)


# C-segment bias loop

LOOP_HEADROOM_V = 0.3


def loop_bench(folder):
    vdd = supply_volts()
    for mode, label in ((1, "segmented"), (0, "all_ab")):
        stem = os.path.join(folder, f"loop_{mode}")

        # check the closed-loop operating point
        level = waveform.read_table(f"{stem}_op.txt", required=("v(loop_out)", "v(xbias.c_gate)", "v(vg_c)"),
                                    verbose=False)
        loop_out = float(level["v(loop_out)"][0])
        print(f"{label}: loop_out {loop_out:.4f} V, c_gate {float(level['v(xbias.c_gate)'][0]):.4f} V, "
              f"vg_c {float(level['v(vg_c)'][0]):.4f} V", flush=True)
        # A loop node near a rail means the loop has lost control, so its AC gain says nothing.
        if not LOOP_HEADROOM_V < loop_out < vdd - LOOP_HEADROOM_V:
            raise MeasurementError(f"{label}: loop_out sits at {loop_out:.3f} V, within "
                                   f"{LOOP_HEADROOM_V} V of a rail, so the loop does not regulate")

        # combine the two injections
        voltage = waveform.read_table(f"{stem}_voltage.txt", required=("v(loop_out)", "v(loop_in)"))
        current = waveform.read_table(f"{stem}_current.txt", required=("i(vprobe)",))
        freq = voltage["frequency"]
        if current["frequency"].shape != freq.shape or not np.allclose(current["frequency"], freq):
            raise MeasurementError(f"{label}: the two injection runs have different frequencies")
        gain = loop.from_probe(voltage["v(loop_out)"], voltage["v(loop_in)"], current["i(vprobe)"])
        margin, unity = loop.margins(freq, gain)
        print(f"{label}: loop gain {db20(gain[0]):.1f} dB at {freq[0]:.3g} Hz", flush=True)
        emit(f"pm_{label}_deg", margin)
        emit(f"ugf_{label}_mhz", unity / 1e6)

# stability in the package

SPUR_CYCLES = 100
SPUR_TOP_HZ = 4 * FREQ
# The tone still drifts by about 0.1 dB over the record as the bias settles,
# which puts a skirt 46 dB down two bins either side, so two bins (50 MHz)
# around each harmonic belong to it.
SPUR_GUARD_BINS = 2
PACKAGE_OUTPUT = "v(rfout_board)"
SEARCH_END = 60e-9
# The deck aims its spur tone at the compression input that it interpolates
# from its own reading of the fundamental, which must agree with this one.
COMPRESSION_MATCH_DB = 0.05


def package_compression(folder, mode, label, vdd):
    """Compression from the deck's search, with the sweep's own rules."""
    curve, _ = read_sweep(folder, f"package_search_{mode}", vdd, output=PACKAGE_OUTPUT, end=SEARCH_END)
    emit(f"gain_ref_{label}_db", curve.reference_gain_db())
    emit(f"op1db_{label}_dbm", curve.op1db())
    emit(f"compression_pin_{label}_dbm", curve.ip1db())
    emit(f"pae_p1db_{label}_pct", curve.pae_p1db())
    return curve


def package_tone(table, label, compression_pin_dbm):
    t = table["time"]
    vout = table[PACKAGE_OUTPUT]

    # check the tone sits at the compression input
    source = abs(phasor(table, table["v(source)"]))
    pin_dbm = power.available_power_dbm(source)
    if abs(pin_dbm - compression_pin_dbm) > COMPRESSION_MATCH_DB:
        raise MeasurementError(f"{label}: spur tone at {pin_dbm:.3f} dBm, but the search "
                               f"compresses at {compression_pin_dbm:.3f} dBm")

    # No settling check here: a line 40 dB down already moves a 10-cycle
    # window by 0.09 dB, and a record still settling can only raise the spur.
    spur = spectrum.strongest_spur(t, vout, FREQ, SPUR_CYCLES, SPUR_TOP_HZ, guard_bins=SPUR_GUARD_BINS)
    print(f"{label}: strongest line off the harmonics at {spur.freq_hz / 1e9:.3f} GHz", flush=True)
    emit(f"spur_{label}_dbc", spur.dbc)

    # output, supply pin ripple and ground bounce
    pout_dbm = power.tone_power_dbm(t, vout, FREQ, WINDOW_CYCLES)
    emit(f"pout_{label}_dbm", pout_dbm)
    emit(f"gain_{label}_db", pout_dbm - pin_dbm)
    emit(f"vdd_ripple_{label}_mv", 1e3 * abs(phasor(table, table["v(vdd)"])))
    for pin in ("vss_out", "vss_rf"):
        emit(f"{pin}_bounce_{label}_mv", 1e3 * abs(phasor(table, table[f"v({pin})"])))


def package(folder):
    vdd = supply_volts()
    for mode, label in MODES:
        emit_ringing(waveform.read_table(os.path.join(folder, f"package_kick_{mode}.txt")), label)

        started = waveform.read_table(os.path.join(folder, f"package_idle_{mode}.txt"),
                                      required=("i(vsupply)",))
        current, residual = idle_figures(started)
        emit(f"iq_{label}_ma", 1e3 * current)
        emit(f"rf_residual_{label}_mv", 1e3 * residual)

        curve = package_compression(folder, mode, label, vdd)
        toned = waveform.read_table(os.path.join(folder, f"package_tone_{mode}.txt"),
                                    required=("v(source)", PACKAGE_OUTPUT, "i(vsupply)", "v(vdd)",
                                              "v(vss_out)", "v(vss_rf)"))
        package_tone(toned, label, curve.ip1db())


BENCHES = {
    "tone": tone,
    "sparam": sparam,
    "sweep": sweep_bench,
    "modes": modes,
    "stress": stress_bench,
    "idle": idle,
    "enable": enable,
    "kick": kick,
    "stage": stage,
    "loop": loop_bench,
    "balance": balance,
    "package": package,
    "balun": balun,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m mahsplitgate.benches {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    try:
        folder = argv[1] if len(argv) > 1 else run_dir()
        BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
