"""Records made outside CI: the crossings table and the gain table, written as Markdown from signoff sim runs."""
import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


# configurations

def load_config(path, root="."):
    """Corners, rows and benches of a configuration and its includes, in file order.

    Each corner carries 'own' = True when the file itself defines it.
    """
    root = pathlib.Path(root)

    def walk(relative, own):
        file = root / relative
        if not file.is_file():
            raise ValueError(f"configuration {relative} not found")
        data = tomllib.loads(file.read_text())
        merged = {"corner": [], "spec": [], "bench": []}
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            for key, items in walk(name, False).items():
                merged[key] += items
        for key in merged:
            items = [dict(item) for item in data.get(key, [])]
            if key == "corner":
                for item in items:
                    item["own"] = own
            merged[key] += items
        return merged

    return walk(path, True)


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


def netlist_words(netlists):
    if not netlists:
        return "no netlist, since no row was measured"
    if netlists == {"schematic"}:
        return "the schematic"
    return " and ".join(f"the {kind}" for kind in sorted(netlists))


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


def crossings_markdown(config_path, config, run_dir, command, commit=None):
    """The crossings record as Markdown, and the number of rows that could not be measured."""
    benches = {bench["name"] for bench in config["bench"]}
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
        f"each of them. This file was written by {made}, and its figures are from {netlist_words(netlists)}. "
        "Misses and errors are listed as they came out.",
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.records")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="print the corners that a configuration itself defines")
    corners.add_argument("config")
    crossings = commands.add_parser("crossings", help="write the crossings record")
    crossings.add_argument("config")
    crossings.add_argument("run_dir")
    crossings.add_argument("output")
    crossings.add_argument("--command", default="make crossings")
    arguments = parser.parse_args(argv)

    try:
        config = load_config(arguments.config)
        if arguments.command == "corners":
            print(" ".join(own_corners(config)))
            return 0
        text, errors = crossings_markdown(arguments.config, config, arguments.run_dir,
                                          arguments.command, revision())
    except ValueError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    if errors:
        print(f"records: {errors} rows could not be measured, see {arguments.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
