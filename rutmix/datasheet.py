"""The datasheet's results table and plots, from a whole signoff run and the model records."""
import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

from rutmix.records import load_config, markdown_table
from rutmix.measure import s11_from_impedance
from rutmix.spice_data import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# The model records hold the three first corners
RECORD_CORNERS = ("tt", "ss_cold", "ff_hot")
BAND = (58e9, 62e9)
TABLE_BEGIN = "<!-- results table: written by python3 -m rutmix.datasheet -->"
TABLE_END = "<!-- end of results table -->"

# What each bench simulates. signoff labels every row of a configuration of kind models
# "schematic", so the netlist is named here from what the bench instantiates.
SOURCES = {
    "rx": "extracted LNA and core",
    "p1db": "extracted LNA and core",
    "s11": "extracted LNA and core",
    "lo_ft": "extracted LNA and core",
    "stress": "extracted LNA and core",
    "noise": "extracted LNA and core",
    "vb_lo_loop": "extracted LNA and core",
    "step": "extracted LNA and core",
    "band": "extracted LNA and core",
    "gain": "extracted LNA and core",
    "dac": "extracted LNA and core",
    "stab": "extracted LNA",
    "core": "extracted core",
    "match": "extracted LNA",
    "startup": "schematic",
    "trim_comparator": "schematic",
    "trim_loop": "extracted LNA and core",
    "trim_sense": "extracted LNA",
    "model": "model, its parameters from the extracted LNA and core",
    "trim_rtl": "RTL",
    "trim_flow": "routed",
}


def read_values(path):
    """Rows of signoff's spec/values.csv as (row, where, value, unit) tuples."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"values file {path} not found")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns {sorted(needed)}")
        values = []
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: value {entry['value']!r} of row {entry['row']} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: value of row {entry['row']} is not finite")
            values.append((entry["row"], entry["where"], value, entry["unit"]))
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values


def corner_of(where):
    """The corner of a 'where' cell: 'tt', 'tt vdd=1.57' and 'tt sample 3' are all tt."""
    return where.split()[0]


def sample_of(where):
    match = re.search(r"\bsample (\d+)\b", where)
    return int(match.group(1)) if match else None


def worst(spec, values):
    """The worst of several figures under a row's limits: the lowest for a lone min, the
    highest for a lone max, and both ends for a window, as (low, high)."""
    values = list(values)
    if not values:
        raise ValueError(f"row {spec['name']} has no figure")
    if "min" in spec and "max" in spec:
        return min(values), max(values)
    if "min" in spec:
        return min(values), min(values)
    if "max" in spec:
        return max(values), max(values)
    raise ValueError(f"row {spec['name']} has no limit")


def limit_words(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    text = " and ".join(parts)
    if "at" in spec:
        text += " at " + ", ".join(f"{key} {value}" for key, value in spec["at"].items())
    return text


def figure_text(low, high, unit, digits=4):
    text = f"{low:.{digits}g}" if low == high else f"{low:.{digits}g} to {high:.{digits}g}"
    return f"{text} {unit}".strip()


def row_figures(spec, values):
    """The row's figure at each corner, the worst over its samples where it has them."""
    by_corner = {}
    for row, where, value, unit in values:
        if row == spec["name"]:
            by_corner.setdefault(corner_of(where), []).append((value, unit, sample_of(where)))
    cells = {}
    for corner, entries in by_corner.items():
        low, high = worst(spec, [value for value, _, _ in entries])
        samples = [sample for _, _, sample in entries if sample is not None]
        text = figure_text(low, high, entries[0][1])
        if samples:
            text += f", {len(samples)} samples"
        cells[corner] = text
    return cells


def results_rows(configs):
    """One table row per row of the configurations: limit, figure at each corner, source."""
    rows = []
    for config, values, run in configs:
        for spec in config["spec"]:
            bench = spec["figure"].split(".")[0]
            if bench not in SOURCES:
                raise ValueError(f"row {spec['name']}: bench {bench} has no source in the datasheet")
            cells = row_figures(spec, values)
            limit = limit_words(spec)
            if spec.get("stretch"):
                limit = "stretch, " + limit
            # Mismatch rows run at tt alone, and rows with corners at those corners
            expected = spec.get("corners", ["tt"] if spec.get("samples") else CORNERS)
            figures = [cells.get(corner, "not run" if corner in expected else "") for corner in CORNERS]
            about = spec.get("about", spec["name"])
            rows.append([f"{about} (`{spec['name']}`)", limit, *figures, SOURCES[bench], f"`{run}`, {bench}"])
    return rows


def write_table(datasheet, rows):
    """Put the table between its markers in the datasheet."""
    path = pathlib.Path(datasheet)
    text = path.read_text()
    if text.count(TABLE_BEGIN) != 1 or text.count(TABLE_END) != 1:
        raise ValueError(f"{path} must hold the results table's markers once each")
    head, rest = text.split(TABLE_BEGIN)
    _, tail = rest.split(TABLE_END)
    table = markdown_table(["Row", "Limit", *CORNERS, "Netlist", "Run and bench"], rows)
    path.write_text(head + TABLE_BEGIN + "\n" + table + "\n" + TABLE_END + tail)


# plots

def finish(figure, axes, note, output, legend_columns=None, grid_axis="both"):
    """Legend, grid and the line that says what made the plot, then the PNG."""
    if legend_columns:
        axes.legend(fontsize=6, ncol=legend_columns)
    axes.grid(alpha=0.3, axis=grid_axis)
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)


def s11_curves(run_dir):
    """S11 in dB against frequency, both ranges, at each corner, from the s11 bench's run folders."""
    curves = {}
    for corner in CORNERS:
        for name in ("s11_high", "s11_low"):
            path = pathlib.Path(run_dir) / "spec" / "s11" / corner / f"{name}.txt"
            data = read_wrdata(path, ["zin"], complex_names=["zin"])
            s11 = s11_from_impedance(data["zin"])
            curves[corner, name] = (np.real(data["x"]), 20 * np.log10(np.abs(s11)))
    return curves


def plot_s11(run_dir, output, pyplot):
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for (corner, name), (freq, s11) in s11_curves(run_dir).items():
        style = "-" if name == "s11_high" else "--"
        axes.plot(freq / 1e9, s11, style, label=f"{corner}, {'high' if name == 's11_high' else 'low'} range")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    axes.axhline(-10, color="k", lw=0.8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    finish(figure, axes, "Extracted core: s11 bench of signoff run signoff/rutmix.toml, trimmed code", output, legend_columns=2)


def plot_lo_feedthrough(values, output, pyplot):
    samples = sorted((sample_of(where), value) for row, where, value, _ in values
                     if row == "lo_feedthrough" and sample_of(where) is not None)
    if not samples:
        raise ValueError("the run holds no LO feedthrough samples")
    figure, axes = pyplot.subplots(figsize=(5, 2.8), dpi=110)
    axes.bar([sample for sample, _ in samples], [value - (-90) for _, value in samples], bottom=-90,
             color="tab:blue")
    axes.axhline(-40, color="k", lw=0.8)
    axes.set_ylim(-90, -30)
    axes.set_xticks([sample for sample, _ in samples])
    axes.tick_params(axis="x", labelsize=6)
    axes.set_xlabel("Mismatch sample at tt")
    axes.set_ylabel("LO at IF output (dBm)")
    finish(figure, axes, "Extracted core: lo_ft bench of signoff run signoff/rutmix.toml, 20 samples, code 8", output, grid_axis="y")


def read_record(path, columns):
    """Rows of a model record's CSV, with the named columns as numbers and the rest as text.
    Rows with a failure are dropped, since the record lists them in its own Markdown."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"model record {path} not found")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns {sorted(columns)}")
        rows = []
        for entry in reader:
            if entry.get("failure"):
                continue
            try:
                rows.append({**entry, **{name: float(entry[name]) for name in columns}})
            except (TypeError, ValueError):
                raise ValueError(f"{path}: a value of {sorted(columns)} is not a number") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


MODEL_NOTE = "Verilog-A model, parameters from block runs on the extracted LNA and core: make model_records"


def plot_codes(records, output, pyplot):
    rows = read_record(pathlib.Path(records) / "codes.csv", ["code", "gain_high_db", "gain_low_db"])
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for number, corner in enumerate(RECORD_CORNERS):
        mine = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["code"])
        codes = [row["code"] for row in mine]
        colour = f"C{number}"
        axes.plot(codes, [row["gain_high_db"] for row in mine], "-o", ms=3, color=colour, label=f"{corner}, high")
        axes.plot(codes, [row["gain_low_db"] for row in mine], "--o", ms=3, color=colour, label=f"{corner}, low")
    axes.axhspan(12, 15, color="0.92")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Conversion gain (dB)")
    finish(figure, axes, MODEL_NOTE + ", 60 GHz, -40 dBm", output, legend_columns=3)


def plot_band(records, output, pyplot):
    rows = read_record(pathlib.Path(records) / "band.csv", ["rf_ghz", "gain_db"])
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for number, corner in enumerate(RECORD_CORNERS):
        for lo, style in (("lo_fixed", "-"), ("lo_moved", "--")):
            mine = sorted((row for row in rows if row["corner"] == corner and row["range"] == "high"
                           and row["lo"] == lo), key=lambda row: row["rf_ghz"])
            label = f"{corner}, LO {'fixed at 55 GHz' if lo == 'lo_fixed' else 'moved, IF 5 GHz'}"
            axes.plot([row["rf_ghz"] for row in mine], [row["gain_db"] for row in mine], style,
                      color=f"C{number}", label=label)
    axes.axhspan(12, 15, color="0.92")
    axes.set_xlabel("RF (GHz)")
    axes.set_ylabel("Conversion gain, high range (dB)")
    finish(figure, axes, MODEL_NOTE + ", trimmed code", output, legend_columns=2)


def plot_compression(records, output, pyplot):
    rows = read_record(pathlib.Path(records) / "compression.csv", ["input_dbm", "output_dbm"])
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for number, corner in enumerate(RECORD_CORNERS):
        for gain_range, style in (("high", "-"), ("low", "--")):
            mine = sorted((row for row in rows if row["corner"] == corner and row["range"] == gain_range),
                          key=lambda row: row["input_dbm"])
            axes.plot([row["input_dbm"] for row in mine], [row["output_dbm"] for row in mine], style,
                      color=f"C{number}", label=f"{corner}, {gain_range}")
    axes.set_xlabel("RF input (dBm)")
    axes.set_ylabel("IF output into 100 ohm (dBm)")
    finish(figure, axes, MODEL_NOTE + ", trimmed code, 60 GHz", output, legend_columns=3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.datasheet",
                                     description="Write the datasheet's results table and plots.")
    parser.add_argument("--run", default="build/signoff/rutmix", help="folder of signoff run signoff/rutmix.toml")
    parser.add_argument("--core-run", default="build/signoff/mixer_core",
                        help="folder of signoff run signoff/mixer_core.toml")
    parser.add_argument("--lna-run", default="build/signoff/lna", help="folder of signoff run signoff/lna.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--records", default="records/model", help="folder of the model records' CSV files")
    arguments = parser.parse_args(argv)

    try:
        chain = read_values(pathlib.Path(arguments.run) / "spec" / "values.csv")
        core = read_values(pathlib.Path(arguments.core_run) / "spec" / "values.csv")
        lna = read_values(pathlib.Path(arguments.lna_run) / "spec" / "values.csv")
        configs = [(load_config("signoff/rutmix.toml"), chain, "signoff run signoff/rutmix.toml"),
                   (load_config("signoff/lna.toml"), lna, "signoff run signoff/lna.toml"),
                   (load_config("signoff/mixer_core.toml"), core, "signoff run signoff/mixer_core.toml")]
        write_table(arguments.datasheet, results_rows(configs))

        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        plots = pathlib.Path(arguments.plots)
        plots.mkdir(parents=True, exist_ok=True)
        plot_s11(arguments.run, plots / "s11.png", pyplot)
        plot_lo_feedthrough(chain, plots / "lo_feedthrough.png", pyplot)
        plot_codes(arguments.records, plots / "gain_codes.png", pyplot)
        plot_band(arguments.records, plots / "gain_band.png", pyplot)
        plot_compression(arguments.records, plots / "compression.png", pyplot)
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
