"""Model bench: block tables at one corner, their cascade and its figures"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, benches, ofdm, waveform
from .model import Cascade, Table
from .power import dbm, source_amplitude, watts
from .staircase import Staircase
from .sweep import Sweep, mode_benefit

FREQ = 2.5e9
CYCLES = 10
DRIFT_CYCLES = 5
DRIFT_LIMIT_DB = 0.05
FIRST_LEVELS_DBM = (-20, -18, -16, -14)
# Top of the drive at each corner, about 4 dB over the amplifier's input
# compression point there, because ngspice stops with a time step too small
# some 6 dB over it. A corner not listed takes the typical top.
TOP_DBM = {"tt": 0, "ss_hot": 2, "ss_cold": -3, "ff_cold": -2}
STAGE_SPAN = (0.9, 1.05)
STAGE_STEP_DB = 1.0
BACKOFF_DB = 6.0
PAPR_DB = 8.0
OFDM_SEED = 1
CHANNEL_HZ = 10e6
MODES = ("segmented", "all_ab")
TYPICAL = "tt"
DECKS = ("model_driver.sp", "model_stage.sp", "model_amp.sp", "model_noise.sp")
CIRCUITS = ("baluns.spice", "pa_top.spice")
FAILURE = re.compile(r"error|abort|too small|fatal|cannot|unable", re.IGNORECASE)
PRINTED = {}


def emit(name, value, digits=4):
    benches.emit(name, value, digits)
    PRINTED[name] = float(value)


def write_figures(path):
    """Every printed figure in a CSV file, for the datasheet's tables."""
    lines = ["name,value"] + [f"{name},{value:.6g}" for name, value in PRINTED.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def differential(table, name):
    return benches.differential(table, "", name)


def phase_deg(ratio):
    return np.degrees(np.angle(ratio))


# run folder and simulations

def prepare(folder, root):
    """Copy the decks and the circuits that are no cells into the run folder, with the corner's header and cells."""
    for deck in DECKS:
        shutil.copy(root / "benches" / deck, folder / deck)
    for circuit in CIRCUITS:
        shutil.copy(root / "circuits" / circuit, folder / circuit)
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = Path(os.environ.get(variable, ""))
        if not source.is_file():
            raise MeasurementError(f"{variable} names no file: {str(source)!r}")
        target = folder / name
        if not target.exists() or source.resolve() != target.resolve():
            shutil.copy(source, target)


def failures(log_text):
    """Lines of an ngspice log that report an error, leaving out the models' range warnings."""
    return [line.strip() for line in log_text.splitlines()
            if FAILURE.search(line) and "OSDI(debug)" not in line and "WARNING" not in line]


def simulate(folder, deck, outputs):
    log = folder / f"{Path(deck).stem}.log"
    print(f"running {deck}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    found = failures(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = found[0] if found else f"exit status {result.returncode}"
        raise MeasurementError(f"{deck}: {reason} (log in {log.name})")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"{deck} wrote no {', '.join(missing)}")


def run_staircase(folder, deck, steps, outputs, modes):
    """Write the steps that the deck includes, then run it."""
    (folder / "steps.spice").write_text(steps.spice(modes=modes, sizing=0))
    simulate(folder, deck, outputs)


def check_drift(steps, t, vector, label):
    drift = steps.drift_db(t, vector, FREQ, DRIFT_CYCLES)
    worst = int(np.argmax(np.abs(drift)))
    print(f"{label}: largest drift {drift[worst]:+.4f} dB at step {worst + 1}", flush=True)
    if abs(drift[worst]) > DRIFT_LIMIT_DB:
        raise MeasurementError(f"{label}: the tone moves {drift[worst]:+.3f} dB over the last "
                               f"{2 * DRIFT_CYCLES} cycles of step {worst + 1}, so it has not settled")


def ratio_table(inputs, outputs, name):
    """Table of a balun: voltage delivered over voltage given, no supply."""
    return Table(np.abs(inputs), np.abs(outputs), phase_deg(outputs / inputs), np.zeros(len(inputs)), name)


# driver between the input balun and the interstage

def drive_levels(corner):
    """Input powers of the staircase: 2 dB steps to -14 dBm, then 1 dB steps to the corner's top."""
    top = TOP_DBM.get(corner, TOP_DBM[TYPICAL])
    return FIRST_LEVELS_DBM + tuple(range(FIRST_LEVELS_DBM[-1] + 1, top + 1))


def driver_tables(folder, levels_dbm):
    steps = Staircase(source_amplitude(np.array(levels_dbm, dtype=float)))
    run_staircase(folder, "model_driver.sp", steps, [f"driver_{mode}.txt" for mode in MODES], len(MODES))
    return read_driver(folder, steps)


def read_driver(folder, steps):
    """Input balun, driver and interstage tables of each mode from the driver staircase."""
    tables = {}
    for mode in MODES:
        table = waveform.read_table(folder / f"driver_{mode}.txt",
                                    required=("v(source)", "v(in_p)", "v(drv_p)", "v(ab_p)", "i(vdriver)"))
        t = table["time"]
        check_drift(steps, t, differential(table, "drv"), f"driver, {mode}")
        source = steps.phasors(t, table["v(source)"], FREQ, CYCLES)
        gates = steps.phasors(t, differential(table, "in"), FREQ, CYCLES)
        drains = steps.phasors(t, differential(table, "drv"), FREQ, CYCLES)
        segment = steps.phasors(t, differential(table, "ab"), FREQ, CYCLES)
        current = -steps.means(t, table["i(vdriver)"], FREQ, CYCLES)
        tables[mode] = {
            "input_balun": ratio_table(source, gates, "input balun"),
            "driver": Table(np.abs(gates), np.abs(drains), phase_deg(drains / gates), current, "driver"),
            "interstage": ratio_table(drains, segment, "interstage"),
        }
    return tables


# output stage between the interstage and the output balun

def stage_levels(folder, driver):
    """Source steps that take the AB gates across the driver's range, from the small-signal gain."""
    (folder / "steps.spice").write_text(Staircase([1.0, 1.1]).spice(modes=1, sizing=1))
    simulate(folder, "model_stage.sp", ["stage_ac.txt"])
    table = waveform.read_table(folder / "stage_ac.txt", required=("segment",))
    gain = abs(complex(table["segment"][0]))
    if not gain > 0:
        raise MeasurementError("the stage's AC pass shows no signal at the AB gates")
    low = min(driver[mode]["interstage"].output_v[0] for mode in MODES) * STAGE_SPAN[0] / gain
    high = max(driver[mode]["interstage"].output_v[-1] for mode in MODES) * STAGE_SPAN[1] / gain
    count = int(math.ceil(20.0 * math.log10(high / low) / STAGE_STEP_DB)) + 1
    print(f"stage: {gain:.3f} V at the AB gates a volt of source, {count} steps "
          f"from {low:.3f} to {high:.3f} V", flush=True)
    return Staircase(low * (high / low) ** (np.arange(count) / (count - 1)))


def stage_tables(folder, driver):
    steps = stage_levels(folder, driver)
    run_staircase(folder, "model_stage.sp", steps, [f"stage_{mode}.txt" for mode in MODES], len(MODES))
    return read_stage(folder, steps)


def read_stage(folder, steps):
    """Output stage and output balun tables of each mode, and the bias current, from the stage staircase."""
    tables = {}
    for mode in MODES:
        table = waveform.read_table(folder / f"stage_{mode}.txt",
                                    required=("v(ab_p)", "v(out_p)", "v(rfout)", "i(vstage)", "i(vbias)"))
        t = table["time"]
        check_drift(steps, t, differential(table, "out"), f"stage, {mode}")
        segment = steps.phasors(t, differential(table, "ab"), FREQ, CYCLES)
        drains = steps.phasors(t, differential(table, "out"), FREQ, CYCLES)
        load = steps.phasors(t, table["v(rfout)"], FREQ, CYCLES)
        current = -steps.means(t, table["i(vstage)"], FREQ, CYCLES)
        bias = -steps.means(t, table["i(vbias)"], FREQ, CYCLES)
        print(f"stage, {mode}: bias {1e3 * bias.min():.3f} to {1e3 * bias.max():.3f} mA over the steps",
              flush=True)
        tables[mode] = {
            "stage": Table(np.abs(segment), np.abs(drains), phase_deg(drains / segment), current, "stage"),
            "output_balun": ratio_table(drains, load, "output balun"),
            "bias": float(np.mean(bias)),
        }
    return tables


def cascades(driver, stage, vdd):
    return {mode: Cascade(driver[mode]["input_balun"], driver[mode]["driver"], driver[mode]["interstage"],
                          stage[mode]["stage"], stage[mode]["output_balun"], stage[mode]["bias"], vdd)
            for mode in MODES}


# whole transistor amplifier, same steps

def amplifier_sweep(folder, vdd, levels_dbm):
    steps = Staircase(source_amplitude(np.array(levels_dbm, dtype=float)))
    run_staircase(folder, "model_amp.sp", steps, ["amp_segmented.txt"], 1)
    return read_amplifier(folder, steps, levels_dbm, vdd)


def read_amplifier(folder, steps, levels_dbm, vdd):
    """Tone sweep of the whole amplifier from its staircase, gain referred to the first level."""
    table = waveform.read_table(folder / "amp_segmented.txt", required=("v(rfout)", "i(vsupply)"))
    t = table["time"]
    check_drift(steps, t, table["v(rfout)"], "amplifier")
    load = np.abs(steps.phasors(t, table["v(rfout)"], FREQ, CYCLES))
    current = -steps.means(t, table["i(vsupply)"], FREQ, CYCLES)
    pin = np.array(levels_dbm, dtype=float)
    pout = dbm(load**2 / 100.0)
    pae = 100.0 * (watts(pout) - watts(pin)) / (vdd * current)
    return Sweep(pin, pout, pae)


# OFDM-like signal at back-off

def backoff_scale(cascade, record, target_dbm):
    """Scale of the unit-RMS record whose mean output power is target_dbm, by bisection."""
    top = source_amplitude(cascade.top_dbm()) / np.max(np.abs(record))

    def mean_dbm(scale):
        return dbm(np.mean(np.abs(cascade.output(scale * record)) ** 2) / 100.0)

    if mean_dbm(top) < target_dbm:
        raise MeasurementError(f"the tables reach {mean_dbm(top):.2f} dBm of mean output, "
                               f"short of {target_dbm:.2f} dBm")
    low, high = top * 1e-3, top
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if mean_dbm(middle) < target_dbm else (low, middle)
    return math.sqrt(low * high)


def ofdm_figures(cascade, op1db_dbm, samples=ofdm.SAMPLES, records=1):
    """ACLR, PAPR and mean PAE of the OFDM-like signal at BACKOFF_DB under OP1dB."""
    envelopes = [ofdm.envelope(OFDM_SEED + index, PAPR_DB, samples=samples) for index in range(records)]
    record = np.concatenate(envelopes)
    scale = backoff_scale(cascade, record, op1db_dbm - BACKOFF_DB)
    source = scale * record
    nodes = cascade.nodes(source)
    outputs = np.split(nodes[-1], len(envelopes))
    leakage = ofdm.leakage(outputs)
    pin_w = np.mean(np.abs(source) ** 2) / 400.0
    pout_w = np.mean(np.abs(nodes[-1]) ** 2) / 100.0
    pdc_w = cascade.vdd * np.mean(cascade.supply_current(source, nodes))
    return {
        "papr_db": min(ofdm.papr_db(envelope) for envelope in envelopes),
        "pin_dbm": dbm(pin_w),
        "pout_dbm": dbm(pout_w),
        "aclr_dbc": leakage.aclr_dbc,
        "aclr_lower_dbc": leakage.lower_dbc,
        "aclr_upper_dbc": leakage.upper_dbc,
        "pae_pct": 100.0 * (pout_w - pin_w) / pdc_w,
    }


# noise at the bias point

def read_raw(path):
    """Real vectors of one point from an ASCII ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file") from error
    names = [line.split("\t")[2] for line in lines[start + 1:values] if line.count("\t") >= 2]
    fields = " ".join(lines[values + 1:]).split()
    if len(names) != count or len(fields) != count + 1:
        raise MeasurementError(f"{path}: {len(names)} names and {len(fields) - 1} values for {count} vectors")
    try:
        numbers = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: not a number ({error})") from error
    return dict(zip(names, numbers))


def noise_figures(vectors, r_load=50.0):
    """Output noise of the .noise run, and the share of the poly resistors in it."""
    total = vectors.get("onoise_spectrum")
    if total is None or not total > 0:
        raise MeasurementError("the noise run has no output noise density")

    # device totals carry no suffix after the instance name
    devices = {name[len("onoise_"):]: value for name, value in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: value for name, value in devices.items()
              if not any(name.startswith(other + "_") for other in devices if other != name)}
    poly = sum(value**2 for name, value in totals.items() if name.endswith(".nr1"))
    if not any(name.endswith(".nr1") for name in totals):
        raise MeasurementError("no poly resistor appears among the noise sources")
    source = totals.get("rsource")
    if source is None or not source > 0:
        raise MeasurementError("the source resistor's noise is missing from the noise run")

    density = total**2 / r_load
    return {
        "noise_dbm_hz": dbm(density),
        "noise_channel_dbm": dbm(density * CHANNEL_HZ),
        "noise_figure_db": 10.0 * math.log10(total**2 / source**2),
        "poly_share_pct": 100.0 * poly / total**2,
    }


# the bench

def print_cascade(label, cascade):
    curve = cascade.sweep(start_dbm=-30.0)
    gain = curve.reference_gain_db()
    print(f"{label}: gain {gain:.2f} dB at -20 dBm, tables reach {cascade.top_dbm():.2f} dBm", flush=True)
    return curve


def run(folder, root, corner, vdd):
    prepare(folder, root)

    # block tables
    levels = drive_levels(corner)
    print(f"{corner}: drive from {levels[0]} to {levels[-1]} dBm", flush=True)
    driver = driver_tables(folder, levels)
    stage = stage_tables(folder, driver)
    model = cascades(driver, stage, vdd)
    for mode in MODES:
        model[mode].save(folder, mode)
    curves = {mode: print_cascade(mode, model[mode]) for mode in MODES}
    for name, table in (("input_balun", driver["segmented"]["input_balun"]),
                        ("interstage", driver["segmented"]["interstage"]),
                        ("output_balun", stage["segmented"]["output_balun"])):
        print(f"{name}: {table.gain_db[0]:.2f} dB at the first step, {table.gain_db.min():.2f} to "
              f"{table.gain_db.max():.2f} dB over the table", flush=True)

    # model figures in both modes
    op1db = curves["segmented"].op1db()
    emit("op1db_dbm", op1db)
    emit("gain_db", curves["segmented"].reference_gain_db())
    emit("benefit_pts", mode_benefit(curves["segmented"], curves["all_ab"], BACKOFF_DB))
    for mode in MODES:
        emit(f"pae_p1db_{mode}_pct", curves[mode].pae_p1db())
        emit(f"pae_backoff_{mode}_pct", curves[mode].pae_backoff(BACKOFF_DB))
    emit("op1db_all_ab_dbm", curves["all_ab"].op1db())

    # OFDM-like signal
    signal = ofdm_figures(model["segmented"], op1db)
    print(f"OFDM: PAPR {signal['papr_db']:.2f} dB, mean input {signal['pin_dbm']:.2f} dBm, "
          f"mean output {signal['pout_dbm']:.2f} dBm, lower {signal['aclr_lower_dbc']:.2f} dBc, "
          f"upper {signal['aclr_upper_dbc']:.2f} dBc", flush=True)
    emit("aclr_dbc", signal["aclr_dbc"])
    emit("pae_ofdm_pct", signal["pae_pct"])

    # noise floor, an estimate from .noise
    simulate(folder, "model_noise.sp", ["noise_density.raw"])
    noise = noise_figures(read_raw(folder / "noise_density.raw"))
    print("noise: an estimate from .noise at the bias point, since ngspice has no periodic noise analysis",
          flush=True)
    for name in ("noise_dbm_hz", "noise_channel_dbm", "noise_figure_db", "poly_share_pct"):
        emit(name, noise[name])

    # whole transistor amplifier at typical
    if corner == TYPICAL:
        amplifier = amplifier_sweep(folder, vdd, levels)
        emit("amp_op1db_dbm", amplifier.op1db())
        emit("amp_gain_db", amplifier.reference_gain_db())
        emit("p1db_error_db", abs(op1db - amplifier.op1db()))
    write_figures(folder / "figures.csv")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder) or not folder.is_dir():
            raise MeasurementError(f"run folder not found: {str(folder)!r} (set SIGNOFF_DIR)")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise MeasurementError("SIGNOFF_CORNER is not set")
        run(folder.resolve(), Path.cwd(), corner, benches.supply_volts())

        # report the CPU time of this command and its simulations
        own = resource.getrusage(resource.RUSAGE_SELF)
        simulations = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {own.ru_utime + own.ru_stime + simulations.ru_utime + simulations.ru_stime:.1f}",
              flush=True)
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
