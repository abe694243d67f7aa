#!/usr/bin/env python3
"""Touchstone files of the sparam bench at every corner."""

import sys
from pathlib import Path

from mahsplitgate import MeasurementError
from mahsplitgate.stability import from_wrdata

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = (("sparam.txt", "segmented"), ("sparam_all_ab.txt", "all_ab"))
BAND_HZ = (0.1e9, 10e9)


def write_corner(run, corner, out):
    """Both modes' S-parameters of one corner's run folder, as .s2p files in out."""
    written = []
    out.mkdir(parents=True, exist_ok=True)
    for table, mode in MODES:
        network = from_wrdata(run / table)
        low, high = network.f[0], network.f[-1]
        if abs(low - BAND_HZ[0]) > 1e-6 * BAND_HZ[0] or abs(high - BAND_HZ[1]) > 1e-6 * BAND_HZ[1]:
            raise MeasurementError(f"{run / table}: {low:.4g} to {high:.4g} Hz, "
                                   f"not the bench's {BAND_HZ[0]:.4g} to {BAND_HZ[1]:.4g} Hz")
        network.name = f"mahsplitgate_{corner}_{mode}"
        network.comments = (f"mahsplitgate, {mode} mode, corner {corner}, extracted output stage\n"
                            f"written by scripts/touchstone.py from {run / table}")
        network.write_touchstone(filename=network.name, dir=str(out), form="ri")
        written.append(out / f"{network.name}.s2p")
    return written


def main(argv):
    if len(argv) != 2:
        print("usage: touchstone.py SPARAM_RUNS OUT", file=sys.stderr)
        return 2
    runs, out = Path(argv[0]), Path(argv[1])
    try:
        for corner in CORNERS:
            print(f"{corner}: reading {runs / corner}", flush=True)
            for path in write_corner(runs / corner, corner, out):
                print(f"wrote {path}", flush=True)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
