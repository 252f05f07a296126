"""Records made outside CI: the crossings table and the gain table, written as Markdown from signoff sim runs."""
import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from rutmix import gain_estimate

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


# configurations

def load_config(path, root="."):
    """Corners, rows, benches, cells and [vars] of a configuration and its includes, in file order.

    Each corner carries 'own' = True when the file itself defines it.
    """
    root = pathlib.Path(root)

    def walk(relative, own):
        file = root / relative
        if not file.is_file():
            raise ValueError(f"configuration {relative} not found")
        data = tomllib.loads(file.read_text())
        merged = {"corner": [], "spec": [], "bench": [], "cell": [], "vars": {}}
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            for key, items in walk(name, False).items():
                if key == "vars":
                    merged[key].update(items)
                else:
                    merged[key] += items
        merged["vars"].update(data.get("vars", {}))
        for key in ("corner", "spec", "bench", "cell"):
            items = [dict(item) for item in data.get(key, [])]
            if key == "corner":
                for item in items:
                    item["own"] = own
            merged[key] += items
        return merged

    return walk(path, True)


def drawn_cells(config):
    """Cells that the configuration gives a layout, which signoff simulates extracted."""
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def own_corners(config):
    return [corner["name"] for corner in config["corner"] if corner["own"]]


def crossing_rows(config, benches):
    """Rows that the benches feed and that hold at every corner, in configuration order."""
    return [spec for spec in config["spec"]
            if spec["figure"].split(".")[0] in benches and "corners" not in spec and not spec.get("stretch")]


# run folders

def read_figures(path):
    """The 'name = number' lines that a bench printed, as a dict."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"bench log {path} not found")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {line.strip()!r} is not finite")
        figures[match.group(1)] = value
    return figures


def read_status_table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"status table {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not set("".join(cells[1])) <= set("-"):
        raise ValueError(f"{path} does not start with the table header {TABLE_HEADER}")
    rows = []
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}: row {row} has {len(row)} cells")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_netlists(path):
    """The netlist kinds of signoff's spec/values.csv (schematic, extracted)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"values file {path} not found")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "netlist" not in reader.fieldnames:
            raise ValueError(f"{path} has no netlist column")
        return {row["netlist"] for row in reader}


def verdict(status):
    """met, miss or error, from a status of signoff's table."""
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "miss"
    if status.startswith("not measured"):
        return "error"
    raise ValueError(f"status {status!r} is not one that the table knows")


def error_reasons(log_text):
    """Reasons that signoff gave for rows it could not measure, by row."""
    reasons = {}
    for line in log_text.splitlines():
        match = re.match(r"^row (\w+), not measured: (.*)$", line.strip())
        if match:
            reasons[match.group(1)] = match.group(2)
    return reasons


def crossing_results(run_dir, crossing, rows):
    """Each row's worst figure at one crossing, from its run folders (CROSSING and CROSSING.*)."""
    run_dir = pathlib.Path(run_dir)
    folders = [run_dir / crossing] + sorted(run_dir.glob(f"{crossing}.*/"))
    folders = [folder for folder in folders if folder.is_dir()]
    if not folders:
        raise ValueError(f"no run folder for crossing {crossing} in {run_dir}")

    found, netlists, reasons = {}, set(), {}
    for folder in folders:
        table = read_status_table(folder / "spec" / "table.md")
        netlists |= read_netlists(folder / "spec" / "values.csv")
        log = folder.with_name(folder.name + ".log")
        if log.is_file():
            reasons.update(error_reasons(log.read_text()))
        for entry in table:
            found[entry["Row"]] = entry

    results = {}
    for spec in rows:
        entry = found.get(spec.get("about", spec["name"]))
        if entry is None:
            results[spec["name"]] = {"verdict": "error", "value": "", "where": "",
                                     "reason": "the row was not run"}
            continue
        state = verdict(entry["Status"])
        results[spec["name"]] = {"verdict": state, "value": entry["Worst"], "where": entry["Where"],
                                 "limit": entry["Limit"],
                                 "reason": reasons.get(spec["name"], entry["Status"]) if state == "error" else ""}
    return results, netlists


# text

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if "at" in spec:
        text += " at " + ", ".join(f"{key} {value}" for key, value in spec["at"].items())
    return text


def netlist_words(netlists, drawn=()):
    """Words for the netlists of a run. signoff labels the rows of a configuration of kind
    models 'schematic' even where a cell has a layout, so the drawn cells are named too."""
    if not netlists:
        return "no netlist, since no row was measured"
    words = "the schematic" if netlists == {"schematic"} else " and ".join(f"the {kind}" for kind in sorted(netlists))
    if drawn:
        words += ", with " + " and ".join(drawn) + " extracted from its layout"
    return words


def corner_cells(corner):
    params = corner.get("params", {})
    side = params.get("pad_side")
    return [corner["name"], corner.get("process", "tt"), corner.get("hbt", "typ"), corner.get("res", "typ"),
            corner.get("cap", "typ"), f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
            f"{side * 1e6:g} um" if side else "4.4 um"]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def revision(root="."):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout.strip() or None


def crossings_markdown(config_path, config, run_dir, command, commit=None, benches=None, note=None):
    """The crossings record as Markdown, and the number of rows that could not be measured.
    Only rows of the benches given are recorded, all the configuration's by default, and a
    note on how the runs were made closes the first paragraph."""
    known = {bench["name"] for bench in config["bench"]}
    if benches is None:
        benches = known
    unknown = set(benches) - known
    if unknown:
        raise ValueError(f"{config_path} has no bench {', '.join(sorted(unknown))}")
    rows = crossing_rows(config, benches)
    corners = [corner for corner in config["corner"] if corner["own"]]
    if not corners:
        raise ValueError(f"{config_path} defines no crossing")

    results, netlists = {}, set()
    for corner in corners:
        results[corner["name"]], kinds = crossing_results(run_dir, corner["name"], rows)
        netlists |= kinds

    figures, misses, errors = [], [], []
    for spec in rows:
        cells = [spec["name"], limit_text(spec), spec.get("unit", "")]
        for corner in corners:
            result = results[corner["name"]][spec["name"]]
            if result["verdict"] == "error":
                cells.append("error")
                errors.append(f"{spec['name']} at {corner['name']}: {result['reason']}")
            elif result["verdict"] == "miss":
                cells.append(f"**{result['value']} miss**")
                misses.append(f"{spec['name']} at {corner['name']}: {result['value']} {spec.get('unit', '')}"
                              f" against {limit_text(spec)}".replace("  ", " "))
            else:
                cells.append(result["value"])
        figures.append(cells)

    made = f"`{command}`" + (f" at commit {commit}" if commit else "")
    text = [
        "# Crossings",
        "",
        "The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, "
        "high supply. The crossings below break those pairings, so each block's shortest bench ran once at "
        f"each of them. This file was written by {made}, and its figures are from {netlist_words(netlists, drawn_cells(config))}. "
        "Misses and errors are listed as they came out." + (f" {note.strip()}" if note else ""),
        "",
        "## Crossings",
        "",
        "Devices are the MOS and HBT corners together, passives the res and cap corners. The pad is a square "
        "kit MIM of the side given.",
        "",
        markdown_table(["Crossing", "MOS", "HBT", "res", "cap", "Supply", "Temperature", "Pad side"],
                       [corner_cells(corner) for corner in corners]),
        "",
        "## Figures",
        "",
        "Each figure is the worst that its row's bench gave at that crossing. LO feedthrough is the worse of "
        "two mismatch samples, the fewest that signoff sim draws, and the largest Vce is taken at 1.57 V at "
        "every crossing, as its row sets.",
        "",
        markdown_table(["Row", "Limit", "Unit"] + [corner["name"] for corner in corners], figures),
        "",
        "## Misses",
        "",
    ]
    text += [f"- {line}" for line in misses] or ["No figure missed its limit."]
    text += ["", "## Errors", ""]
    text += [f"- {line}" for line in errors] or ["Every bench ran at every crossing."]
    return "\n".join(text) + "\n", len(errors)


# gain table

BLOCK_FIGURES = [
    ("trim_code", "Code"),
    ("lna_current_ma", "LNA mA"),
    ("lna_gain_high_db", "LNA and balun dB"),
    ("mixer_gain_high_db", "Mixer dB"),
    ("if_buffer_gain_high_db", "IF buffer dB"),
    ("lo_swing_high_v", "LO swing V"),
    ("gain_high_db", "Gain dB"),
    ("gain_step_db", "Step dB"),
    ("power_mw", "Power mW"),
]
BAND_GHZ = [58, 59, 60, 61, 62]


def bench_figures(run_dir, bench, corner):
    """Figures that one bench printed at one corner, or None where it gave no log."""
    folder = pathlib.Path(run_dir) / "spec" / bench / corner
    for name in ("command.log", "post.log", "run.log"):
        if (folder / name).is_file():
            figures = read_figures(folder / name)
            return figures or None
    return None


def corner_description(corner, typical):
    """The settings in which a corner differs from the typical one, in words."""
    words = []
    if corner.get("process", "tt") != typical.get("process", "tt"):
        words.append(f"MOS {corner['process']}")
    for key, label in (("hbt", "HBT"), ("res", "res"), ("cap", "cap")):
        if corner.get(key, "typ") != typical.get(key, "typ"):
            words.append(f"{label} {corner[key]}")
    if corner["vdd"] != typical["vdd"]:
        words.append(f"{corner['vdd']:.2f} V")
    if corner["temp"] != typical["temp"]:
        words.append(f"{corner['temp']:g} C")
    params = corner.get("params", {})
    for key, value in params.items():
        if key != "vdd_ctrl" and typical.get("params", {}).get(key) != value:
            words.append(f"code {value:g}" if key == "lna_code" else f"{key} {value:g}")
    return ", ".join(words) or "typical"


def number(value, digits=2):
    return f"{value:.{digits}f}"


def gain_table_markdown(configs, runs, stages, factors, command, commit=None):
    """The gain table as Markdown, and the number of runs that gave no figures.

    configs holds the loaded 'crossings' and 'lna' configurations; runs the
    folders 'rx', 'fixed', 'trimmed' and 'parts'; stages the estimate's
    Stage objects with the rx figure that each moves; factors the kit's
    're' and 'rppd' factors by corner name (wcs, typ, bcs).
    """
    errors = []
    corners = {corner["name"]: corner for corner in configs["crossings"]["corner"]}
    lna_corners = {corner["name"]: corner for corner in configs["lna"]["corner"]}
    locked = [name for name, corner in corners.items() if not corner["own"]]
    crossings = own_corners(configs["crossings"])
    one_factor = ["tt"] + own_corners(configs["lna"])
    if "tt" not in corners:
        raise ValueError("the configurations have no tt corner")

    def figures(run, bench, corner):
        found = bench_figures(runs[run], bench, corner)
        if found is None:
            errors.append(f"{bench} at {corner} gave no figures (see {runs[run]})")
        return found or {}

    # rows on rx figures that hold at every corner
    limits = {}
    for spec in crossing_rows(configs["crossings"], {"rx"}):
        limits.setdefault(spec["figure"].split(".", 1)[1], []).append(spec)
    misses = []

    def judged(name, value, where):
        missed = [spec for spec in limits.get(name, [])
                  if not spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)]
        for spec in missed:
            misses.append(f"{spec['name']} at {where}: {value:g} {spec.get('unit', '')} against "
                          f"{limit_text(spec)}".replace("  ", " "))
        return bool(missed)

    def cell(found, name, digits=2, where=""):
        if name not in found:
            return "error"
        if name == "trim_code":
            return f"{found[name]:g}" + (" clipped" if found.get("trim_clipped") else "")
        if name == "lna_code":
            return f"{found[name]:g}"
        if judged(name, found[name], where):
            return f"**{number(found[name], digits)} miss**"
        return number(found[name], digits)

    # block gains
    rx = {name: figures("rx", "rx", name) for name in locked + crossings}
    block_rows = [[name] + [cell(rx[name], figure, where=name) for figure, _ in BLOCK_FIGURES]
                  for name in locked + crossings]
    try:
        netlists = netlist_words(read_netlists(pathlib.Path(runs["rx"]) / "spec" / "values.csv"),
                                 drawn_cells(configs["crossings"]))
    except ValueError as error:
        errors.append(str(error))
        netlists = "a netlist that the rx run did not name"

    # estimate beside the simulated shift
    typical = rx["tt"]
    estimate_rows = []
    for name in locked + crossings:
        corner = corners[name]
        re_factor = factors["re"][corner.get("hbt", "typ")]
        rppd_factor = factors["rppd"][corner.get("res", "typ")]
        row = [name, number(re_factor), number(rppd_factor)]
        for stage, figure in stages:
            row.append(f"{stage.shift_db(re_factor, rppd_factor):+.2f}")
            if figure in rx[name] and figure in typical:
                row.append(f"{rx[name][figure] - typical[figure]:+.2f}")
            else:
                row.append("error")
        estimate_rows.append(row)

    # LNA against one factor
    base = figures("fixed", "lna_fixed", "tt")
    factor_rows = []
    for name in one_factor:
        found = figures("fixed", "lna_fixed", name)
        shift = (f"{found['lna_s21_60g_db'] - base['lna_s21_60g_db']:+.2f}"
                 if "lna_s21_60g_db" in found and "lna_s21_60g_db" in base else "error")
        factor_rows.append([corner_description(lna_corners[name], lna_corners["tt"]), cell(found, "lna_code"),
                            cell(found, "lna_s21_60g_db"), shift, cell(found, "lna_peak_ghz", 1),
                            cell(found, "lna_peak_db"), cell(found, "lna_supply_ma")])

    # LNA over the band at the trimmed code
    band_rows = []
    for name in locked:
        found = figures("trimmed", "lna_trimmed", name)
        band_rows.append([name, cell(found, "trim_code")]
                         + [cell(found, f"lna_s21_{ghz}g_db") for ghz in BAND_GHZ]
                         + [cell(found, "lna_peak_ghz", 1), cell(found, "lna_peak_db")])

    stage_rows = [[stage.name, figure, number(stage.re), number(stage.inverse_gm),
                   number(stage.gain(), 3)] for stage, figure in stages]

    made = f"`{command}`" + (f" at commit {commit}" if commit else "")
    stage_columns = []
    for stage, _ in stages:
        stage_columns += [f"{stage.name} estimate", "simulated"]
    text = [
        "# Gain table",
        "",
        "The conversion gain must stay within 12 to 15 dB at every corner, so we track where each block's gain "
        f"moves. This file was written by {made}. Its figures are from {netlists}, with lumped coils and "
        "baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.",
        "",
        "## Block gains at the corners",
        "",
        "The rx bench picks its trim code at each corner and prints the gain of each block in the high range. "
        "The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from "
        "there to the IF tank and the IF buffer's from the tank to the 100 ohm load.",
        "",
        markdown_table(["Corner"] + [label for _, label in BLOCK_FIGURES], block_rows),
        "",
        "## First-order estimate of the degenerated stages",
        "",
        "Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the "
        "degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with "
        "the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res "
        "corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the "
        "shift from the typical corner at code 8. Beside it is the simulated shift of the block that holds the "
        "stage, which also carries the other stages of that block and the trim code that the corner picked.",
        "",
        markdown_table(["Stage", "Block figure", "re ohm", "1/gm ohm", "Typical gain"], stage_rows),
        "",
        markdown_table(["Corner", "re factor", "rppd factor"] + stage_columns, estimate_rows),
        "",
        "## The LNA against one factor",
        "",
        "The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output "
        "behind its bias tee, in the high range. Each row moves one setting from the typical corner (tt, 1.50 V, "
        "27 C, code 8). The supply current is the LNA's own at that code.",
        "",
        markdown_table(["Setting", "Code", "S21 at 60 GHz dB", "Change dB", "Peak GHz", "Peak dB", "Supply mA"],
                       factor_rows),
        "",
        "## The LNA over the band at the trimmed code",
        "",
        "The same two-port at each locked corner, at the code that the trim routine picks there.",
        "",
        markdown_table(["Corner", "Code"] + [f"{ghz} GHz dB" for ghz in BAND_GHZ] + ["Peak GHz", "Peak dB"],
                       band_rows),
        "",
        "## Misses",
        "",
    ]
    text += [f"- {line}" for line in misses] or ["No figure missed its row's limit."]
    text += ["", "## Errors", ""]
    text += [f"- {line}" for line in errors] or ["Every bench gave its figures."]
    return "\n".join(text) + "\n", len(errors)


def gain_table(arguments):
    """Load what the gain table needs and write it."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise ValueError(f"kit models not found at {models}")
    # the kit's model files are not all UTF-8
    factors = {"re": gain_estimate.re_factors((models / "cornerHBT.lib").read_text(encoding="latin-1")),
               "rppd": gain_estimate.rppd_factors((models / "cornerRES.lib").read_text(encoding="latin-1"))}

    parts = bench_figures(arguments.parts, "stage_parts", "tt")
    if not parts:
        raise ValueError(f"the stage parts gave no values in {arguments.parts}")

    def read(path):
        file = models / "sg13g2_hbt_mod.lib" if path == "$HBT_MODEL" else pathlib.Path(path)
        if not file.is_file():
            raise ValueError(f"{file} not found")
        return file.read_text(encoding="latin-1")

    def rppd_ohm(reference):
        name = reference.split(":")[-1].lower() + "_ohm"
        if name not in parts:
            raise ValueError(f"no measured value of {reference}")
        return parts[name]

    stages_file = pathlib.Path(arguments.stages)
    if not stages_file.is_file():
        raise ValueError(f"{stages_file} not found")
    entries = tomllib.loads(stages_file.read_text()).get("stage", [])
    if not entries:
        raise ValueError(f"{stages_file} lists no stage")
    stages = [(gain_estimate.build_stage(entry, read, rppd_ohm), entry["figure"]) for entry in entries]

    configs = {"crossings": load_config(arguments.crossings), "lna": load_config(arguments.lna)}
    runs = {name: getattr(arguments, name) for name in ("rx", "fixed", "trimmed", "parts")}
    return gain_table_markdown(configs, runs, stages, factors, arguments.command, revision())


def write_record(output, text, errors, what):
    """Write the record, and fail when any of it could not be measured."""
    pathlib.Path(output).write_text(text)
    print(f"wrote {output}")
    if errors:
        print(f"records: {errors} {what}, see {output}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.records")
    commands = parser.add_subparsers(dest="action", required=True)
    corners = commands.add_parser("corners", help="print the corners that a configuration itself defines")
    corners.add_argument("config")
    corners.add_argument("--included", action="store_true", help="the included corners instead")
    crossings = commands.add_parser("crossings", help="write the crossings record")
    crossings.add_argument("config")
    crossings.add_argument("run_dir")
    crossings.add_argument("output")
    crossings.add_argument("--command", default="make crossings")
    crossings.add_argument("--benches", help="the benches that ran, with spaces between them")
    crossings.add_argument("--note", help="a sentence on how the runs were made, for the first paragraph")
    crossings.add_argument("--search", help="the worst-combination search's configuration, for its section")
    crossings.add_argument("--search-run", nargs="+",
                           help="the run folders of the search's own conditions, a later one read before an earlier")
    table = commands.add_parser("gain-table", help="write the gain table")
    for name in ("crossings", "lna", "stages", "rx", "fixed", "trimmed", "parts"):
        table.add_argument(f"--{name}", required=True)
    table.add_argument("output")
    table.add_argument("--command", default="make gain_table")
    arguments = parser.parse_args(argv)

    if arguments.action == "gain-table":
        try:
            text, errors = gain_table(arguments)
        except ValueError as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
        return write_record(arguments.output, text, errors, "runs gave no figures")

    try:
        config = load_config(arguments.config)
        if arguments.action == "corners":
            names = [corner["name"] for corner in config["corner"] if corner["own"] != arguments.included]
            print(",".join(names))
            return 0
        benches = set(arguments.benches.split()) if arguments.benches else None
        text, errors = crossings_markdown(arguments.config, config, arguments.run_dir,
                                          arguments.command, revision(), benches, arguments.note)
        if (arguments.search is None) != (arguments.search_run is None):
            raise ValueError("give both --search and --search-run, or neither")
        if arguments.search:
            from rutmix.combinations import search_section

            section, search_errors = search_section(load_config(arguments.search), config,
                                                    {"crossing": arguments.run_dir, "search": arguments.search_run})
            text += "\n" + section
            errors += search_errors
    except ValueError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return write_record(arguments.output, text, errors, "rows could not be measured")


if __name__ == "__main__":
    sys.exit(main())
