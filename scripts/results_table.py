#!/usr/bin/env python3
"""Results table of the README, from the values.csv that each sign-off run leaves."""

import csv
import json
import subprocess
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
RST_BEGIN = ".. results table: begin"
RST_END = ".. results table: end"


def rows_of(config):
    """Spec rows of a configuration and the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = OrderedDict()
    include = data.get("include")
    if include:
        rows.update(rows_of(ROOT / include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = " and ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"


# signoff's word for a run's netlist, in the datasheet's terms
ORIGINS = {"schematic": "extracted", "layout": "extracted", "configured": "schematic"}


def origin(spec, netlists):
    """Where a row's figure comes from: the model, the extracted stage, or a schematic."""
    if not netlists:
        return "not run"
    if spec["figure"].startswith("model."):
        return "model against extracted" if spec["figure"] == "model.p1db_error_db" else "model"
    unknown = netlists - set(ORIGINS)
    if unknown:
        raise SystemExit(f"error: unknown netlist word {sorted(unknown)[0]!r} for {spec['name']}")
    return ", ".join(sorted({ORIGINS[word] for word in netlists}))


def table(values_csv, config):
    specs = rows_of(config)
    found = OrderedDict()
    sources = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            sources.setdefault(record["row"], set()).add(record["netlist"])
    lines = ["| row | figure | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in specs.items():
        measured = found.get(name, {})
        source = origin(spec, sources.get(name, set()))
        lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cell(measured.get(corner, [])) for corner in CORNERS)
                     + f" | {source} |")
    return "\n".join(lines)


def stage_lines(folder):
    """The drawn stage's row and area, from the run of signoff/pa_output.toml."""
    values_csv = folder / "spec" / "values.csv"
    report = folder / "report.json"
    for path in (values_csv, report):
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run signoff on signoff/pa_output.toml first")
    body = table(values_csv, ROOT / "signoff" / "pa_output.toml")
    figures = json.loads(report.read_text()).get("figures", {})
    if "pa_output.area_um2" not in figures:
        raise SystemExit(f"error: {report} gives no pa_output.area_um2")
    area = float(figures["pa_output.area_um2"])
    return body, area


MODEL_FIGURES = (
    ("op1db_dbm", "OP1dB, segmented", "dBm"),
    ("gain_db", "gain at -20 dBm, segmented", "dB"),
    ("pae_p1db_segmented_pct", "PAE at OP1dB, segmented", "%"),
    ("pae_backoff_segmented_pct", "PAE 6 dB under OP1dB, segmented", "%"),
    ("op1db_all_ab_dbm", "OP1dB, all AB", "dBm"),
    ("pae_p1db_all_ab_pct", "PAE at OP1dB, all AB", "%"),
    ("pae_backoff_all_ab_pct", "PAE 6 dB under OP1dB, all AB", "%"),
    ("benefit_pts", "segmented over all-AB PAE, 6 dB under the segmented OP1dB", "points"),
    ("aclr_dbc", "ACLR, OFDM-like signal 6 dB under OP1dB", "dBc"),
    ("pae_ofdm_pct", "PAE with that signal", "%"),
    ("noise_dbm_hz", "output noise density, estimate from .noise", "dBm/Hz"),
    ("noise_channel_dbm", "output noise in 10 MHz, estimate from .noise", "dBm"),
    ("noise_figure_db", "noise figure, estimate from .noise", "dB"),
    ("poly_share_pct", "share of the poly resistors in the output noise", "%"),
    ("amp_op1db_dbm", "OP1dB of the transistor amplifier, same staircase", "dBm"),
    ("p1db_error_db", "model OP1dB less the transistor amplifier's, magnitude", "dB"),
)


def model_lines(folder):
    """The model bench's own figures at each corner, from the figures.csv of each run folder."""
    found = {}
    for corner in CORNERS:
        path = folder / corner / "figures.csv"
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; the model bench did not finish at {corner}")
        with open(path, newline="") as handle:
            found[corner] = {record["name"]: float(record["value"]) for record in csv.DictReader(handle)}
    lines = ["| figure | meaning | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for name, meaning, unit in MODEL_FIGURES:
        cells = [f"{found[corner][name]:.4g}" if name in found[corner] else "" for corner in CORNERS]
        lines.append(f"| model.{name} | {meaning} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        print("usage: results_table.py VALUES_CSV [README]", file=sys.stderr)
        return 2
    values_csv = Path(sys.argv[1])
    readme = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "README.md"
    if not values_csv.is_file():
        print(f"no such file: {values_csv}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    body = table(values_csv, ROOT / "signoff" / "mahsplitgate.toml")
    stage_body, area = stage_lines(values_csv.parent.parent.parent / "pa_output")
    model_body = model_lines(values_csv.parent / "model")
    block = (f"{BEGIN}\nWritten by `scripts/results_table.py` from the `spec/values.csv` of "
             f"`signoff run signoff/mahsplitgate.toml` and `signoff run signoff/pa_output.toml` "
             f"on commit {commit}. In the column \"from\", extracted means a transistor run with the output stage "
             f"from its extracted layout and the driver, bias and power-down from their schematics, model "
             f"means the behavioural model of the model bench, and schematic means the lumped baluns alone."
             f"\n\n{body}\n\n"
             f"The drawn output stage alone, between its baluns:\n\n{stage_body}\n\n"
             f"The model bench's own figures, all from the model except the transistor amplifier's "
             f"OP1dB, which comes from a staircase of the extracted amplifier in the same bench at tt:"
             f"\n\n{model_body}\n\n"
             f"Area of the drawn output stage: {area:.0f} um2.\n{END}")
    replace_between(readme, BEGIN, END, block)
    print(f"wrote {len(body.splitlines()) - 2} rows and the stage into {readme}", flush=True)

    # the datasheet takes the same rows as a list table
    datasheet = ROOT / "doc" / "datasheet.rst"
    caption = (f"Written by ``scripts/results_table.py`` from the ``spec/values.csv`` of ``signoff run "
               f"signoff/mahsplitgate.toml`` and ``signoff run signoff/pa_output.toml`` on commit {commit}, "
               f"the runs of the README's table. The drawn output stage measures {area:.0f} um2.")
    rst = "\n".join([RST_BEGIN, "", caption, "", rst_table(body), "", rst_table(stage_body), "",
                     "The model bench's own figures:", "", rst_table(model_body), "", RST_END])
    replace_between(datasheet, RST_BEGIN, RST_END, rst)
    print(f"wrote the same rows into {datasheet}", flush=True)
    return 0


def replace_between(path, begin, end, block):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"error: {path} has no {begin!r} and {end!r} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + block + tail)


def rst_table(markdown):
    """A markdown table as an RST list table."""
    rows = [line.strip().strip("|").split("|") for line in markdown.splitlines()
            if line.startswith("|") and not line.startswith("|---")]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        cells = [cell.strip() or " " for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
