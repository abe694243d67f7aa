#!/usr/bin/env python3
"""Back-off sweeps and a long OFDM record from the model's tables at every corner."""

import subprocess
import sys
from pathlib import Path

from mahsplitgate import MeasurementError, ofdm
from mahsplitgate.model import Cascade
from mahsplitgate.model_bench import BACKOFF_DB, MODES, OFDM_SEED, ofdm_figures
from mahsplitgate.sweep import mode_benefit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BACKOFFS_DB = (0, 2, 4, 6, 8, 10)
RECORDS = 32
LABELS = {"segmented": "segmented", "all_ab": "all AB"}


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def corner_rows(folder):
    """Back-off PAE rows of one corner and its long-record OFDM figures, or the reason there are none."""
    cascades = {mode: Cascade.load(folder, mode) for mode in MODES}
    curves = {mode: cascades[mode].sweep(start_dbm=-30.0) for mode in MODES}
    rows = []
    for mode in MODES:
        curve = curves[mode]
        cells = [f"{curve.pae_backoff(backoff):.1f}" for backoff in BACKOFFS_DB]
        rows.append([LABELS[mode], f"{curve.op1db():.2f}"] + cells)
    benefit = mode_benefit(curves["segmented"], curves["all_ab"], BACKOFF_DB)
    print(f"{folder.name}: OFDM over {RECORDS} records", flush=True)
    signal = ofdm_figures(cascades["segmented"], curves["segmented"].op1db(), records=RECORDS)
    return rows, benefit, signal


def main():
    if len(sys.argv) != 3:
        print("usage: model_corners.py MODEL_RUN_FOLDER OUTPUT.rst", file=sys.stderr)
        return 2
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    status = 0
    where = runs.resolve().relative_to(ROOT) if runs.resolve().is_relative_to(ROOT) else runs

    sweeps, signals, missing = [], [], []
    for corner in CORNERS:
        folder = runs / corner
        try:
            rows, benefit, signal = corner_rows(folder)
        except MeasurementError as error:
            print(f"error: {corner}: {error}", file=sys.stderr, flush=True)
            missing.append(f"{corner} ({error})")
            status = 1
            continue
        sweeps += [[corner] + row for row in rows]
        signals.append([corner, f"{benefit:.2f}", f"{signal['pout_dbm']:.2f}", f"{signal['papr_db']:.2f}",
                        f"{signal['aclr_lower_dbc']:.2f}", f"{signal['aclr_upper_dbc']:.2f}",
                        f"{signal['pae_pct']:.1f}"])

    header = ["corner", "mode", "OP1dB (dBm)"] + [f"PAE {backoff} dB under (%)" for backoff in BACKOFFS_DB]
    text = [
        "Model at every corner",
        "=====================",
        "",
        f"Written by ``scripts/model_corners.py`` on commit {commit} from the model bench's "
        f"tables in ``{where}``, which ``make model-corners`` fills with ``signoff sim`` at "
        "each corner and ``signoff run`` fills under its own folder. Every figure on this page "
        "comes from the model. The back-off PAE is read at the given distance under each "
        "mode's own OP1dB.",
        "",
        list_table(header, sweeps),
        "",
        f"The OFDM-like signal here is {RECORDS} records of {ofdm.SAMPLES} samples, seeds "
        f"{OFDM_SEED} to {OFDM_SEED + RECORDS - 1}, against the model bench's one record, at "
        f"{BACKOFF_DB:g} dB under the segmented OP1dB. The benefit is the segmented PAE over the "
        "all-AB PAE at that output power.",
        "",
        list_table(["corner", "benefit (points)", "mean output (dBm)", "least PAPR (dB)",
                    "lower ACLR (dBc)", "upper ACLR (dBc)", "PAE (%)"], signals),
        "",
    ]
    if missing:
        text += ["These corners gave no figures: " + "; ".join(missing) + ".", ""]
    output.write_text("\n".join(text))
    print(f"wrote {output}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
