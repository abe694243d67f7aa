#!/usr/bin/env python3
"""Gain, output power and PAE against input power, from a sweep bench's run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mahsplitgate import benches  # noqa: E402


def main():
    if len(sys.argv) != 4:
        print("usage: plot_sweep.py RUN_FOLDER VDD OUTPUT.png", file=sys.stderr)
        return 2
    folder, vdd, output = Path(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3])

    # read every point of the sweep
    curve, _ = benches.read_sweep(folder, "sweep", vdd)
    pin, pout, pae, gain = curve.pin, curve.pout, curve.pae, curve.gain

    # draw the three curves
    figure, left = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    left.plot(pin, pout, "o-", color="tab:blue", markersize=3, label="output power")
    left.plot(pin, gain, "s-", color="tab:green", markersize=3, label="gain")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm), gain (dB)")
    left.grid(True, alpha=0.3)
    right = left.twinx()
    right.plot(pin, pae, "^-", color="tab:red", markersize=3, label="PAE")
    right.set_ylabel("PAE (%)")
    left.axvline(curve.ip1db(), color="grey", linestyle=":", linewidth=1)
    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    figure.legend(handles, [h.get_label() for h in handles], loc="upper left",
                  bbox_to_anchor=(0.12, 0.88), fontsize=8)
    left.set_title(f"segmented mode, {folder.name}, OP1dB {curve.op1db():.1f} dBm", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
