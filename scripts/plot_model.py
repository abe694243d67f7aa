#!/usr/bin/env python3
"""Datasheet curves from a model run folder and a modes run folder of the same corner."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mahsplitgate import benches, ofdm  # noqa: E402
from mahsplitgate.model import Cascade  # noqa: E402
from mahsplitgate.model_bench import BACKOFF_DB, OFDM_SEED, PAPR_DB, backoff_scale  # noqa: E402

MODES = (("segmented", 1, "tab:blue"), ("all_ab", 0, "tab:orange"))
LABELS = {"segmented": "segmented", "all_ab": "all AB"}


def sweeps(model_folder, modes_folder, vdd, output):
    """Output power, gain and PAE against input power in both modes, transistors and model."""
    figure, (power_axis, pae_axis) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for mode, state, colour in MODES:
        curve, _ = benches.read_sweep(modes_folder, f"modes_{state}", vdd)
        model = Cascade.load(model_folder, mode).sweep(start_dbm=-30.0)
        label = LABELS[mode]
        power_axis.plot(curve.pin, curve.pout, "o", color=colour, markersize=3, label=f"{label}, transistors")
        power_axis.plot(model.pin, model.pout, "-", color=colour, linewidth=1, label=f"{label}, model")
        power_axis.plot(curve.pin, curve.gain, "s", color=colour, markersize=3)
        power_axis.plot(model.pin, model.gain, "--", color=colour, linewidth=1)
        pae_axis.plot(curve.pout, curve.pae, "o", color=colour, markersize=3)
        pae_axis.plot(model.pout, model.pae, "-", color=colour, linewidth=1)
        pae_axis.axvline(curve.op1db(), color=colour, linestyle=":", linewidth=1)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power (dBm), gain (dB, squares)")
    power_axis.legend(fontsize=7)
    pae_axis.set_xlabel("output power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    pae_axis.set_ylim(bottom=0)
    for axis in (power_axis, pae_axis):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def blocks(model_folder, output):
    """AM-AM and AM-PM of the driver and the output stage in both modes."""
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for mode, _, colour in MODES:
        cascade = Cascade.load(model_folder, mode)
        for table, style in ((cascade.elements[1], "-"), (cascade.elements[3], "--")):
            level = 20 * np.log10(table.input_v)
            label = f"{table.name}, {LABELS[mode]}"
            gain_axis.plot(level, table.gain_db, style, color=colour, label=label)
            phase_axis.plot(level, np.degrees(table.phase_rad - table.phase_rad[0]), style, color=colour)
    gain_axis.set_xlabel("differential input amplitude (dBV peak)")
    gain_axis.set_ylabel("voltage gain (dB)")
    gain_axis.legend(fontsize=7)
    phase_axis.set_xlabel("differential input amplitude (dBV peak)")
    phase_axis.set_ylabel("phase against the first step (degrees)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def spectrum(model_folder, output):
    """Spectrum of the OFDM-like record at the input and the output, at the model's back-off."""
    cascade = Cascade.load(model_folder, "segmented")
    record = ofdm.envelope(OFDM_SEED, PAPR_DB)
    target = cascade.sweep().op1db() - BACKOFF_DB
    source = backoff_scale(cascade, record, target) * record
    output_envelope = cascade.output(source)
    leakage = ofdm.leakage([output_envelope])
    freq = np.fft.fftshift(ofdm.frequencies(record.size)) / 1e6
    figure, axis = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for envelope, label, colour in ((source, "input", "tab:grey"), (output_envelope, "output", "tab:blue")):
        power = np.fft.fftshift(np.abs(np.fft.fft(envelope)) ** 2)
        smooth = np.convolve(power, np.ones(64) / 64, mode="same")
        axis.plot(freq, 10 * np.log10(smooth / smooth.max() + 1e-30), color=colour, linewidth=0.8, label=label)
    for centre in (-ofdm.CHANNEL_HZ, 0.0, ofdm.CHANNEL_HZ):
        for edge in (-1, 1):
            axis.axvline((centre + edge * ofdm.OCCUPIED_HZ / 2) / 1e6, color="grey", linestyle=":", linewidth=0.6)
    axis.set_xlim(-30, 30)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("offset from 2.5 GHz (MHz)")
    axis.set_ylabel("power in 240 kHz (dB, relative)")
    axis.set_title(f"mean output {target:.1f} dBm, ACLR {leakage.aclr_dbc:.1f} dBc", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def main():
    if len(sys.argv) != 5:
        print("usage: plot_model.py MODEL_FOLDER MODES_FOLDER VDD OUTPUT_FOLDER", file=sys.stderr)
        return 2
    model_folder, modes_folder = Path(sys.argv[1]), Path(sys.argv[2])
    vdd, output = float(sys.argv[3]), Path(sys.argv[4])
    sweeps(model_folder, modes_folder, vdd, output / "modes_tt.png")
    blocks(model_folder, output / "blocks_tt.png")
    spectrum(model_folder, output / "ofdm_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
