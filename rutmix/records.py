"""Records made outside CI, written as Markdown from signoff sim runs: the crossings with the
worst-combination search, the search's corner file and quick gain table, the gain table and
the trim loop."""
import argparse
import csv
import itertools
import math
import os
import pathlib
import re
import statistics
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


def run_folder(run_dir, bench, corner, at=None):
    """signoff sim's folder of one bench at one corner, with the suffix of a row's 'at'."""
    suffix = ""
    for key, value in (at or {}).items():
        if isinstance(value, list):
            raise ValueError(f"'at' sweeps {key}, so the record cannot tell which run to read")
        suffix += f"_{key}_{value:g}"
    return pathlib.Path(run_dir) / "spec" / bench / f"{corner}{suffix}"


def bench_at(config, bench):
    """The 'at' that the rows of a bench share; rows that disagree raise."""
    ats = {repr(sorted(spec.get("at", {}).items())): spec.get("at") for spec in config["spec"]
           if spec["figure"].split(".")[0] == bench and "corners" not in spec and not spec.get("stretch")}
    if len(ats) > 1:
        raise ValueError(f"the rows of {bench} run at different settings")
    return next(iter(ats.values()), None)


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


def outside(spec, value):
    return not spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def miss_line(spec, value, where):
    """One line of a record's misses; value is the figure as written."""
    return f"{spec['name']} at {where}: {value} {spec.get('unit', '')} against {limit_text(spec)}".replace("  ", " ")


def made_by(command, commit=None):
    return f"`{command}`" + (f" at commit {commit}" if commit else "")


def listed(heading, lines, none):
    """A record's section that lists lines, or says none."""
    return [heading, ""] + ([f"- {line}" for line in lines] or [none]) + [""]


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
                misses.append(miss_line(spec, result["value"], corner["name"]))
            else:
                cells.append(result["value"])
        figures.append(cells)

    text = [
        "# Crossings",
        "",
        "The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, "
        "high supply. The crossings below break those pairings, so each block's shortest bench ran once at "
        f"each of them. This file was written by {made_by(command, commit)}, and its figures are from {netlist_words(netlists, drawn_cells(config))}. "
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
    ]
    text += listed("## Misses", misses, "No figure missed its limit.")
    text += listed("## Errors", errors, "Every bench ran at every crossing.")
    return "\n".join(text), len(errors)


# worst combinations

# Every HBT corner against every passive corner (res and cap together), with the MOS
# corner following the HBT's and vdd_ctrl following the supply
HBT_CORNERS = ("typ", "wcs", "bcs")
MOS_OF_HBT = {"typ": "tt", "wcs": "ss", "bcs": "ff"}
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
TEMPERATURES = (0, 85)
CONTROL_OF_SUPPLY = {1.43: 1.08, 1.57: 1.32}

# The plan's targets for the gain with margin over the whole range
TARGET_GAIN_DB = (12.5, 14.5)
TARGET_CODES = (2, 12)
TARGET_VCE_MAX_V = 1.57

# The figures that the record takes from each bench
SEARCH_FIGURES = {"rx": ("trim_code", "trim_clipped", "gain_high_db"), "stress": ("vce_max_v",),
                  "band": ("trim_code", "gain_58_db", "gain_62_db")}
SEARCH_BENCHES = tuple(SEARCH_FIGURES)
GENERATOR = "python3 -m rutmix.records corner-file"


# search conditions

def combination_name(hbt, passive, temp, vdd):
    return f"hbt_{hbt}_rc_{passive}_{temp:g}c_{vdd:.2f}".replace(".", "v")


def combinations():
    """The 36 conditions of the search as corners, HBT corner first, then passives, temperature, supply."""
    found = []
    for hbt, passive, temp, vdd in itertools.product(HBT_CORNERS, PASSIVE_CORNERS, TEMPERATURES,
                                                     sorted(CONTROL_OF_SUPPLY)):
        corner = {"name": combination_name(hbt, passive, temp, vdd), "process": MOS_OF_HBT[hbt]}
        if hbt != "typ":
            corner["hbt"] = hbt
        if passive != "typ":
            corner["res"] = corner["cap"] = passive
        corner.update(vdd=vdd, temp=temp, params={"vdd_ctrl": CONTROL_OF_SUPPLY[vdd]})
        found.append(corner)
    return found


def settings(corner):
    """What a simulation takes from a corner, with typical corners spelt out and numbers rounded."""
    try:
        params = corner.get("params", {})
        return (corner.get("process", "tt"), corner.get("hbt", "typ"), corner.get("res", "typ"),
                corner.get("cap", "typ"), round(float(corner["vdd"]), 6), round(float(corner["temp"]), 6),
                tuple(sorted((key, round(float(value), 12)) for key, value in params.items())))
    except (KeyError, TypeError, ValueError, AttributeError):
        raise ValueError(f"corner {corner.get('name', corner)!r} lacks a setting or has one that is not a number")\
            from None


def equal_corner(corner, corners):
    """The name of the first of corners with the same settings as corner, or None."""
    wanted = settings(corner)
    for other in corners:
        if settings(other) == wanted:
            return other["name"]
    return None


def corner_text(corner):
    lines = ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"']
    lines += [f'{key} = "{corner[key]}"' for key in ("hbt", "res", "cap") if key in corner]
    params = ", ".join(f"{key} = {value:g}" for key, value in corner["params"].items())
    lines += [f"vdd = {corner['vdd']:g}", f"temp = {corner['temp']:g}", f"params = {{{params}}}"]
    return "\n".join(lines)


def corner_file(base_path, base, output):
    """The generated corner file: the conditions of the search that base does not already hold."""
    text = [f"# Generated by `{GENERATOR} {base_path} {output}` (make combination_corners); not edited by hand.",
            "# The conditions of the worst-combination search that the locked corners and the crossings",
            "# do not already hold. The MOS corner follows the HBT's and vdd_ctrl the supply.", ""]
    kept = []
    for corner in combinations():
        same = equal_corner(corner, base["corner"])
        if same:
            text.append(f"# {corner['name']} runs as {same}")
        else:
            kept.append(corner)
    for corner in kept:
        text += ["", corner_text(corner)]
    return "\n".join(text) + "\n"


def conditions(config, crossings):
    """Every corner of the record's configuration, each with its set, the combination that it is
    and whether the trim law was fitted on it. crossings is the crossings' configuration."""
    own = [crossing["name"] for crossing in crossings["corner"] if crossing["own"]]
    included = [crossing["name"] for crossing in crossings["corner"] if not crossing["own"]]
    training = config["vars"].get("training", included)
    if isinstance(training, str) or not all(isinstance(name, str) for name in training):
        raise ValueError(f"training must be a list of corner names, got {training!r}")
    names = [corner["name"] for corner in config["corner"]]
    unknown = sorted(set(training) - set(names))
    if unknown:
        raise ValueError(f"training names {', '.join(unknown)}, which the configuration lacks")
    if len(set(names)) != len(names):
        raise ValueError("the configuration names a corner twice")

    search = combinations()
    found = []
    for corner in config["corner"]:
        kind = "crossing" if corner["name"] in own else "locked" if corner["name"] in included else "search"
        combination = equal_corner(corner, search)
        found.append({"name": corner["name"], "corner": corner, "set": kind, "combination": combination,
                      "training": corner["name"] in training})
    missing = [corner["name"] for corner in search if not any(item["combination"] == corner["name"]
                                                             for item in found)]
    if missing:
        raise ValueError(f"no corner of the configuration is {', '.join(missing)}; "
                         "the corner file is older than the crossings")
    return found


def condition_figures(config, run_dirs, condition, benches):
    """Figures of each bench at one condition, and the reasons for those that gave none.

    run_dirs["search"] lists the search's run folders, and where two hold the same bench
    at the same condition the later one is read, since it was run to replace the other.
    """
    figures, errors = {}, []
    if condition["set"] == "crossing":
        folders = [run_dirs["crossing"] / condition["name"]]
    else:
        folders = run_dirs["search"]
    for bench in benches:
        logs = [run_folder(folder, bench, condition["name"], bench_at(config, bench)) / "command.log"
                for folder in folders]
        log = next((log for log in reversed(logs) if log.is_file()), logs[-1])
        try:
            found = read_figures(log)
        except ValueError as error:
            errors.append(f"{bench} at {condition['name']}: {error}")
            continue
        missing = [name for name in SEARCH_FIGURES.get(bench, ()) if name not in found]
        if missing:
            errors.append(f"{bench} at {condition['name']}: no {', '.join(missing)} in {log}")
            continue
        figures[bench] = found
    return figures, errors


# search figures and misses

def row_misses(rows, figures):
    """Each row whose figure lies outside its limits, as (row, value); a figure missing raises."""
    misses = []
    for spec in rows:
        bench, name = spec["figure"].split(".", 1)
        if name not in figures.get(bench, {}):
            raise ValueError(f"row {spec['name']} has no figure {spec['figure']}")
        value = figures[bench][name]
        if outside(spec, value):
            misses.append((spec, value))
    return misses


def target_misses(code, gain_db=None, vce_max_v=None):
    """The plan's targets that a condition misses, as (target, value, words of the target)."""
    misses = []
    if not TARGET_CODES[0] <= code <= TARGET_CODES[1]:
        misses.append(("code", code, f"{TARGET_CODES[0]} to {TARGET_CODES[1]}"))
    if gain_db is not None and not TARGET_GAIN_DB[0] <= gain_db <= TARGET_GAIN_DB[1]:
        misses.append(("gain", gain_db, f"{TARGET_GAIN_DB[0]:g} to {TARGET_GAIN_DB[1]:g} dB"))
    if vce_max_v is not None and vce_max_v > TARGET_VCE_MAX_V:
        misses.append(("Vce", vce_max_v, f"at most {TARGET_VCE_MAX_V:g} V"))
    return misses


def extremes(values):
    """(least, its name, greatest, its name) of named values, the first name taken on a tie."""
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} has no finite value: {value!r}")
    least = min(values, key=values.__getitem__)
    greatest = max(values, key=values.__getitem__)
    return values[least], least, values[greatest], greatest


# search text

def passive_words(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return res if res == cap else f"res {res}, cap {cap}"


def set_words(condition):
    """locked, crossing or search, and 'and search' where a locked corner or crossing is one of the search's."""
    if condition["combination"] and condition["set"] != "search":
        return f"{condition['set']} and search"
    return condition["set"]


def law_word(condition):
    return "training" if condition["training"] else "held out"


def code_words(figures):
    code = f"{figures['trim_code']:g}"
    return code + " clipped" if figures.get("trim_clipped") else code


def summary_table(columns):
    """Least and greatest of each figure over the conditions; columns maps a label to named values."""
    rows = []
    for label, (values, digits) in columns.items():
        if values:
            least, where_least, greatest, where_greatest = extremes(values)
            rows.append([label, f"{least:.{digits}f}", where_least, f"{greatest:.{digits}f}", where_greatest])
    return markdown_table(["Figure", "Least", "Where", "Greatest", "Where"], rows)


def search_section(config, crossings, run_dirs):
    """The worst-combination section of the crossings record as Markdown, and its errors."""
    search = run_dirs["search"]
    run_dirs = {"crossing": pathlib.Path(run_dirs["crossing"]),
                "search": [pathlib.Path(folder) for folder in ([search] if isinstance(search, (str, pathlib.Path))
                                                               else search)]}
    if not run_dirs["search"]:
        raise ValueError("no run folder of the search")
    found = conditions(config, crossings)
    rows = crossing_rows(config, set(SEARCH_BENCHES))
    table, misses, errors = [], [], []
    columns = {"Code": ({}, 0), "Gain at 58 GHz, dB": ({}, 2), "Gain at 60 GHz, dB": ({}, 2),
               "Gain at 62 GHz, dB": ({}, 2), "Largest Vce, V": ({}, 3)}

    for condition in found:
        name = condition["name"]
        figures, failed = condition_figures(config, run_dirs, condition, SEARCH_BENCHES)
        errors += failed
        rx, band, stress = (figures.get(bench, {}) for bench in ("rx", "band", "stress"))

        def value(source, key, digits, label):
            if key not in source:
                return "error"
            columns[label][0][name] = source[key]
            return f"{source[key]:.{digits}f}"

        cells = [name, set_words(condition), condition["corner"].get("hbt", "typ"), passive_words(condition["corner"]),
                 f"{condition['corner']['vdd']:.2f} V", f"{condition['corner']['temp']:g} C", law_word(condition)]
        cells.append(code_words(rx) if "trim_code" in rx else "error")
        if "trim_code" in rx:
            columns["Code"][0][name] = rx["trim_code"]
        cells += [value(band, "gain_58_db", 2, "Gain at 58 GHz, dB"), value(rx, "gain_high_db", 2, "Gain at 60 GHz, dB"),
                  value(band, "gain_62_db", 2, "Gain at 62 GHz, dB"), value(stress, "vce_max_v", 3, "Largest Vce, V")]
        if "trim_code" in rx and "trim_code" in band and rx["trim_code"] != band["trim_code"]:
            errors.append(f"the rx and band benches picked codes {rx['trim_code']:g} and {band['trim_code']:g} "
                          f"at {name}")

        # misses against the rows and the plan
        tags = []
        for spec in rows:
            if spec["figure"].split(".")[0] not in figures:
                continue
            try:
                missed = row_misses([spec], figures)
            except ValueError as error:
                errors.append(f"{name}: {error}")
                continue
            for missed_spec, figure in missed:
                tags.append(missed_spec["name"])
                misses.append(miss_line(missed_spec, f"{figure:g}", name))
        if "trim_code" in rx:
            for target, figure, words in target_misses(rx["trim_code"], rx.get("gain_high_db"),
                                                       stress.get("vce_max_v")):
                tags.append(f"plan {target}")
                misses.append(f"plan's {target} at {name}: {figure:g} against {words}")
        cells.append(", ".join(tags))
        table.append(cells)

    # signoff writes values.csv as a run ends, so a search folder whose run was stopped and
    # replaced has none; the crossings' folders and one search folder must have it
    try:
        netlists = set()
        for folder in [run_dirs["crossing"] / item["name"] for item in found if item["set"] == "crossing"]:
            netlists |= read_netlists(folder / "spec" / "values.csv")
        written = [folder / "spec" / "values.csv" for folder in run_dirs["search"]
                   if (folder / "spec" / "values.csv").is_file()]
        if not written:
            raise ValueError(f"no search run folder has spec/values.csv: {', '.join(map(str, run_dirs['search']))}")
        for path in written:
            netlists |= read_netlists(path)
        words = netlist_words(netlists, drawn_cells(config))
    except ValueError as error:
        errors.append(str(error))
        words = "a netlist that the runs did not name"

    counts = {kind: sum(item["set"] == kind for item in found) for kind in ("locked", "crossing", "search")}
    shared = len(combinations()) - counts["search"]
    training = [item["name"] for item in found if item["training"]]
    text = [
        "## Worst combinations",
        "",
        f"The plan's search sets every HBT corner against every passive corner (res and cap together), at "
        f"{' and '.join(f'{temp:g}' for temp in TEMPERATURES)} C and at "
        f"{' and '.join(f'{vdd:.2f}' for vdd in sorted(CONTROL_OF_SUPPLY))} V, with the MOS corner following the "
        f"HBT's and vdd_ctrl the supply. Of those {len(combinations())} conditions, {shared} are a locked corner or "
        f"a crossing and ran under that name, so the table holds {counts['locked']} locked corners, "
        f"{counts['crossing']} crossings and {counts['search']} further conditions. Its figures are from {words}.",
        "",
        "At each condition the rx bench gives the trim code and the trimmed gain at 60 GHz with the LO at 55 GHz, "
        "the band bench the trimmed gains at 58 and 62 GHz with the LO 5 GHz below, and the stress bench the "
        "largest Vce at code 15 and 1.57 V. The trim law was fitted on "
        f"{', '.join(training) or 'no condition'}, and the other conditions are held out. A condition misses a "
        "row of the specification or the project that holds at every corner, or one of the plan's targets: "
        f"a trimmed gain of {TARGET_GAIN_DB[0]:g} to {TARGET_GAIN_DB[1]:g} dB, a code from {TARGET_CODES[0]} to "
        f"{TARGET_CODES[1]} and a largest Vce of at most {TARGET_VCE_MAX_V:g} V.",
        "",
        markdown_table(["Condition", "Set", "HBT", "Passives", "Supply", "Temperature", "Law", "Code",
                        "58 GHz dB", "60 GHz dB", "62 GHz dB", "Vce V", "Misses"], table),
        "",
        summary_table(columns),
        "",
    ]
    text += listed("### Misses of the worst combinations", misses, "No condition missed a row or a target.")
    text += listed("### Errors of the worst combinations", errors, "Every bench ran at every condition.")
    return "\n".join(text), len(errors)


def gain_markdown(config, crossings, run_dir, command, commit=None):
    """The quick table of trim code and trimmed gain at every condition, and its errors."""
    found = conditions(config, crossings)
    rows = [spec for spec in crossing_rows(config, {"rx"}) if spec["figure"] == "rx.gain_high_db"]
    table, errors, gains, codes = [], [], {}, {}
    for condition in found:
        name = condition["name"]
        log = run_folder(run_dir, "gain", name) / "command.log"
        try:
            figures = read_figures(log)
            missing = [key for key in ("trim_code", "trim_clipped", "gain_high_db") if key not in figures]
            if missing:
                raise ValueError(f"{log} has no {', '.join(missing)}")
        except ValueError as error:
            errors.append(f"gain at {name}: {error}")
            table.append([name, set_words(condition), law_word(condition), "error", "error", ""])
            continue
        gains[name], codes[name] = figures["gain_high_db"], figures["trim_code"]
        tags = [spec["name"] for spec, _ in row_misses(rows, {"rx": figures})]
        tags += [f"plan {target}" for target, _, _ in target_misses(figures["trim_code"], figures["gain_high_db"])]
        table.append([name, set_words(condition), law_word(condition), code_words(figures),
                      f"{figures['gain_high_db']:.2f}", ", ".join(tags)])
    text = ["# Trimmed gain at every condition", "",
            f"Written by {made_by(command, commit)} from the gain bench (trim sweep and one high-range transient at 60 GHz) at the "
            "locked corners, the crossings and the worst combinations. It is a design loop's table, not a record. "
            "A condition misses the rows on the rx bench's trimmed gain "
            f"({', '.join(spec['name'] for spec in rows) or 'none'}) or the plan's targets, a code from "
            f"{TARGET_CODES[0]} to {TARGET_CODES[1]} and a gain of {TARGET_GAIN_DB[0]:g} to {TARGET_GAIN_DB[1]:g} dB.",
            "",
            markdown_table(["Condition", "Set", "Law", "Code", "Gain dB", "Misses"],
                           table), "",
            summary_table({"Code": (codes, 0), "Gain at 60 GHz, dB": (gains, 2)}), ""]
    text += listed("## Errors", errors, "The gain bench ran at every condition.")
    return "\n".join(text), len(errors)


# gain table

LOCKED_FIGURES = [
    ("trim_code", "Code"),
    ("lna_current_ma", "LNA mA"),
    ("lna_gain_high_db", "LNA and balun dB"),
    ("mixer_gain_high_db", "Mixer dB"),
    ("if_buffer_gain_high_db", "IF buffer dB"),
    ("lo_swing_high_v", "LO swing V"),
    ("gain_high_db", "Gain dB"),
    ("fixed_gain_high_db", "Gain at the fixed code dB"),
    ("power_mw", "Power mW"),
]
BLOCKS = [("lna_gain_high_db", "LNA and balun"), ("mixer_gain_high_db", "Mixer"),
          ("if_buffer_gain_high_db", "IF buffer"), ("gain_high_db", "Chain")]
BAND_GHZ = [58, 59, 60, 61, 62]
CODES = range(16)
# The settings that each factor moves together
FACTORS = {"MOS": ("process",), "HBT": ("hbt",), "passives": ("res", "cap"), "supply": ("vdd", "vdd_ctrl"),
           "temperature": ("temp",)}
FACTOR_WORDS = {"MOS": "MOS corner", "HBT": "HBT corner", "passives": "passives' corner", "supply": "supply",
                "temperature": "temperature"}


def bench_figures(run_dir, bench, corner):
    """Figures that one bench printed at one corner, or None where it gave no log."""
    folder = run_folder(run_dir, bench, corner)
    for name in ("command.log", "post.log", "run.log"):
        if (folder / name).is_file():
            figures = read_figures(folder / name)
            return figures or None
    return None


def cell_views(folder):
    """Each cell of a run folder's cells.spice, with 'extracted' or 'schematic'."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise ValueError(f"{path} not found")
    views = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\* (\w+)(, extracted by \w+)?$", line.strip())
        if match:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not views:
        raise ValueError(f"{path} names no cell")
    return views


def view_words(views):
    extracted = sorted(cell for cell, view in views.items() if view == "extracted")
    schematic = sorted(cell for cell, view in views.items() if view == "schematic")
    words = []
    if extracted:
        words.append(f"{' and '.join(extracted)} extracted from {'its layout' if len(extracted) == 1 else 'their layouts'}")
    if schematic:
        words.append(f"{' and '.join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return ", and ".join(words)


def factor_settings(corner):
    """A corner's settings by factor; a corner that sets anything else raises."""
    params = dict(corner.get("params", {}))
    control = params.pop("vdd_ctrl", None)
    if params:
        raise ValueError(f"corner {corner['name']} sets {', '.join(params)}, which no factor moves")
    values = {"process": corner.get("process", "tt"), "hbt": corner.get("hbt", "typ"), "res": corner.get("res", "typ"),
              "cap": corner.get("cap", "typ"), "vdd": corner["vdd"], "vdd_ctrl": control, "temp": corner["temp"]}
    return {factor: tuple(values[key] for key in keys) for factor, keys in FACTORS.items()}


def factor_steps(corners, start, end):
    """For each factor, the corner that moves it alone from start to end's setting, and the one
    that puts it alone back from end to start's. A factor without exactly one of each raises."""
    named = {corner["name"]: corner for corner in corners}
    missing = [name for name in (start, end) if name not in named]
    if missing:
        raise ValueError(f"no corner {', '.join(missing)}")
    first, last = factor_settings(named[start]), factor_settings(named[end])
    shared = [factor for factor in FACTORS if first[factor] == last[factor]]
    if shared:
        raise ValueError(f"{start} and {end} share the {', '.join(shared)} setting")
    others = {name: factor_settings(corner) for name, corner in named.items() if name not in (start, end)}
    steps = {}
    for factor in FACTORS:
        found = []
        for wanted in (dict(first, **{factor: last[factor]}), dict(last, **{factor: first[factor]})):
            matches = [name for name, settings in others.items() if settings == wanted]
            if len(matches) != 1:
                raise ValueError(f"{len(matches)} corners move the {factor} alone between {start} and {end}, "
                                 "where one is wanted")
            found.append(matches[0])
        steps[factor] = tuple(found)
    return steps


def factor_split(figures, steps, key, start, end):
    """Each factor's change of one figure, moved alone from start and moved last into end, and
    the whole change from start to end. A figure missing raises."""
    def value(name):
        if key not in figures.get(name, {}):
            raise ValueError(f"{name} has no figure {key}")
        return figures[name][key]

    changes = {factor: (value(forward) - value(start), value(end) - value(backward))
               for factor, (forward, backward) in steps.items()}
    return changes, value(end) - value(start)


def costliest(changes, order):
    """The factor whose change of the chain is the most negative in one order (0 alone, 1 last)."""
    least, factor, _, _ = extremes({factor: values[order] for factor, values in changes.items()})
    return factor, least


def setting_words(corner, factor):
    settings = factor_settings(corner)[factor]
    if factor == "supply":
        return f"{settings[0]:.2f} V"
    if factor == "temperature":
        return f"{settings[0]:g} C"
    if factor == "passives":
        return settings[0] if settings[0] == settings[1] else f"res {settings[0]}, cap {settings[1]}"
    return settings[0]


def number(value, digits=2):
    return f"{value:.{digits}f}"


def signed(value):
    return f"{value:+.2f}"


def gain_table_markdown(config, runs, stages, factors, command, commit=None, run_commit=None,
                        start="tt", end="ss_hot"):
    """The gain table as Markdown, and the number of runs that gave no figures.

    config is the loaded records/lna.toml, whose included corners are the locked ones and
    whose own corners move ss_hot's factors one at a time; runs holds the folders 'parts',
    'trimmed' and 'stages'; stages the estimate's Stage objects with the figure that each
    moves; factors the kit's 're' and 'rppd' factors by corner name (wcs, typ, bcs).
    """
    errors = []
    corners = {corner["name"]: corner for corner in config["corner"]}
    locked = [name for name, corner in corners.items() if not corner["own"]]
    own = own_corners(config)
    steps = factor_steps(config["corner"], start, end)

    def figures(run, bench, corner):
        found = bench_figures(runs[run], bench, corner)
        if found is None:
            errors.append(f"{bench} at {corner} gave no figures (see {runs[run]})")
        return found or {}

    # rows on rx figures that hold at every corner, judged at the locked corners
    limits = {}
    for spec in crossing_rows(config, {"rx"}):
        limits.setdefault(spec["figure"].split(".", 1)[1], []).append(spec)
    misses = []

    def judged(name, value, where):
        missed = [spec for spec in limits.get(name, []) if outside(spec, value)] if where in locked else []
        misses.extend(miss_line(spec, f"{value:g}", where) for spec in missed)
        return bool(missed)

    def cell(found, name, digits=2, where=""):
        if name not in found:
            return "error"
        if name == "trim_code":
            return f"{found[name]:g}" + (" clipped" if found.get("trim_clipped") else "")
        if judged(name, found[name], where):
            return f"**{number(found[name], digits)} miss**"
        return number(found[name], digits)

    parts = {name: figures("parts", "gain_parts", name) for name in locked + own}
    views = {}
    for name in locked + own:
        try:
            views[name] = cell_views(run_folder(runs["parts"], "gain_parts", name))
        except ValueError as error:
            errors.append(str(error))
    kinds = {repr(sorted(found.items())) for found in views.values()}
    if len(kinds) > 1:
        errors.append("the corners' runs simulated different views of the cells")
    netlists = view_words(next(iter(views.values()))) if views else "cells that the runs did not name"

    # block gains at the locked corners
    locked_rows = [[name] + [cell(parts[name], figure, where=name) for figure, _ in LOCKED_FIGURES]
                   for name in locked]
    fixed = {name: found["fixed_code"] for name, found in parts.items() if "fixed_code" in found}
    if len(set(fixed.values())) > 1:
        errors.append("the corners' runs used different fixed codes")
    fixed_code = f"{next(iter(fixed.values())):g}" if fixed else "unknown"

    # transient against AC at the trimmed code
    agreement = [abs(found["lna_gain_high_db"] - found["lna_gain_trimmed_db"]) for found in parts.values()
                 if "lna_gain_high_db" in found and "lna_gain_trimmed_db" in found]
    agreement_words = (f"The AC gain at the trimmed code lies within {max(agreement):.2f} dB of the transient's at "
                       "every corner." if agreement else "No corner gave both the AC and the transient gain.")

    # ss_hot against tt, block by block
    loss_rows, summary = [], []
    try:
        def blocks(name, prefix=""):
            return [parts[name][prefix + key] for key, _ in BLOCKS]

        start_trimmed, end_trimmed = blocks(start), blocks(end)
        start_fixed, end_fixed = blocks(start, "fixed_"), blocks(end, "fixed_")
        codes = {name: f"{parts[name]['trim_code']:g}" for name in (start, end)}
        loss_rows = [
            [f"{start}, code {codes[start]}"] + [number(value) for value in start_trimmed],
            [f"{end}, code {codes[end]}"] + [number(value) for value in end_trimmed],
            ["Change at the trimmed codes"] + [signed(b - a) for a, b in zip(start_trimmed, end_trimmed)],
            [f"{start}, code {fixed_code}"] + [number(value) for value in start_fixed],
            [f"{end}, code {fixed_code}"] + [number(value) for value in end_fixed],
            [f"Change at code {fixed_code}"] + [signed(b - a) for a, b in zip(start_fixed, end_fixed)],
            [f"The trim at {end}, code {codes[end]} against {fixed_code}"]
            + [signed(b - a) for a, b in zip(end_fixed, end_trimmed)],
        ]
        changes = {label: b - a for (_, label), a, b in zip(BLOCKS, start_trimmed, end_trimmed)}
        summary.append(f"At its trimmed code {end} gains {end_trimmed[-1]:.2f} dB against {start_trimmed[-1]:.2f} dB "
                       f"at {start}, {signed(changes['Chain'])} dB, of which the LNA and balun carry "
                       f"{signed(changes['LNA and balun'])} dB, the mixer {signed(changes['Mixer'])} dB and the IF "
                       f"buffer {signed(changes['IF buffer'])} dB. At code {fixed_code} the chain changes by "
                       f"{signed(end_fixed[-1] - start_fixed[-1])} dB, and the trim gives "
                       f"{signed(end_trimmed[-1] - end_fixed[-1])} dB of it back.")
    except KeyError as error:
        errors.append(f"{start} or {end} has no figure {error}")

    # one factor at a time
    factor_tables, factor_errors, costliest_factors = {}, [], ([], [])
    for prefix, label in (("", "trimmed"), ("fixed_", "fixed")):
        rows, sums = [], {key: [0.0, 0.0] for key, _ in BLOCKS}
        totals = {}
        try:
            split = {key: factor_split(parts, steps, prefix + key, start, end) for key, _ in BLOCKS}
        except ValueError as error:
            factor_errors.append(str(error))
            continue
        for factor, (forward, backward) in steps.items():
            row = [factor, f"{setting_words(corners[start], factor)} to {setting_words(corners[end], factor)}"]
            if not prefix:
                row.append(cell(parts[forward], "trim_code"))
            row += [signed(split[key][0][factor][0]) for key, _ in BLOCKS]
            if not prefix:
                row.append(cell(parts[backward], "trim_code"))
            row += [signed(split[key][0][factor][1]) for key, _ in BLOCKS]
            rows.append(row)
            for key, _ in BLOCKS:
                sums[key][0] += split[key][0][factor][0]
                sums[key][1] += split[key][0][factor][1]
        for key, _ in BLOCKS:
            totals[key] = split[key][1]
        gap = [""] if not prefix else []
        rows.append(["Sum of the five", ""] + gap + [signed(sums[key][0]) for key, _ in BLOCKS]
                    + gap + [signed(sums[key][1]) for key, _ in BLOCKS])
        rows.append([f"All five, {start} to {end}", ""] + gap + [signed(totals[key]) for key, _ in BLOCKS]
                    + gap + [signed(totals[key]) for key, _ in BLOCKS])
        rows.append(["Left to interaction", ""] + gap + [signed(totals[key] - sums[key][0]) for key, _ in BLOCKS]
                    + gap + [signed(totals[key] - sums[key][1]) for key, _ in BLOCKS])
        factor_tables[label] = rows

        for order in (0, 1):
            costliest_factors[order].append((label, *costliest(split["gain_high_db"][0], order)))
        if not prefix:
            summary.append(f"Moved alone from {start}, the five factors add up to {signed(sums['gain_high_db'][0])} "
                           f"dB of the chain's gain at the trimmed codes, and moved last into {end} to "
                           f"{signed(sums['gain_high_db'][1])} dB.")
    errors += factor_errors
    for order, words in ((0, f"Moved alone from {start}"), (1, f"Moved last into {end}")):
        if costliest_factors[order]:
            picks = [f"the {FACTOR_WORDS[factor]} "
                     f"{'at the trimmed codes' if label == 'trimmed' else f'at code {fixed_code}'} ({signed(least)} dB)"
                     for label, factor, least in costliest_factors[order]]
            summary.append(f"{words}, the factor that costs the chain most is {' and '.join(picks)}.")

    # the LNA's gain at every code
    code_rows = []
    for name in locked + own:
        found = parts[name]
        picked = found.get("trim_code")
        row = [name]
        for code in CODES:
            key = f"lna_gain_code_{code}_db"
            text = number(found[key]) if key in found else "error"
            row.append(f"**{text}**" if picked == code else text)
        code_rows.append(row)

    # the LNA over the band at the trimmed code
    band_rows = []
    for name in locked:
        found = figures("trimmed", "lna_trimmed", name)
        band_rows.append([name, cell(found, "trim_code")]
                         + [cell(found, f"lna_s21_{ghz}g_db") for ghz in BAND_GHZ]
                         + [cell(found, "lna_peak_ghz", 1), cell(found, "lna_peak_db")])

    # estimate beside the simulated shift
    typical = parts.get(start, {})
    estimate_rows = []
    for name in locked + own:
        corner = corners[name]
        re_factor = factors["re"][corner.get("hbt", "typ")]
        rppd_factor = factors["rppd"][corner.get("res", "typ")]
        row = [name, number(re_factor), number(rppd_factor)]
        for stage, figure in stages:
            row.append(signed(stage.shift_db(re_factor, rppd_factor)))
            if figure in parts[name] and figure in typical:
                row.append(signed(parts[name][figure] - typical[figure]))
            else:
                row.append("error")
        estimate_rows.append(row)
    stage_rows = [[stage.name, figure, number(stage.re), number(stage.inverse_gm),
                   number(stage.gain(), 3)] for stage, figure in stages]
    stage_columns = []
    for stage, _ in stages:
        stage_columns += [f"{stage.name} estimate", "simulated"]

    made = made_by(command, run_commit)
    if commit and commit != run_commit:
        made += f", and the record written at commit {commit}"
    block_columns = [f"{label} dB" for _, label in BLOCKS]
    factor_corners = ", ".join(f"{forward} and {backward}" for forward, backward in steps.values())
    text = [
        "# Gain table",
        "",
        f"The conversion gain must stay within 12 to 15 dB at every corner, and {end} holds the least. This record "
        f"splits what {end} loses against {start} into the blocks and the corner's factors. It was made by {made}. "
        f"Its figures are from {netlists}, with lumped coils and baluns. A figure outside its row's limit is "
        "marked, and misses and errors are listed as they came out.",
        "",
        "## Summary",
        "",
        " ".join(summary) or "The runs gave too few figures for a summary.",
        "",
        "## Block gains at the locked corners",
        "",
        "At each corner the bench runs the trim sweep and picks the code as the rx bench does, then runs the rx "
        "bench's high-range transient at 60 GHz at that code and again at the fixed code "
        f"{fixed_code}. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the "
        "mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load, and the chain's "
        "conversion gain is their sum less 3.01 dB.",
        "",
        markdown_table(["Corner"] + [label for _, label in LOCKED_FIGURES], locked_rows),
        "",
        f"## What {end} loses against {start}",
        "",
        f"Each block's gain at both corners, at the code that each picks and at code {fixed_code}. The last row is "
        f"what the trim buys at {end} by moving from code {fixed_code} to its own.",
        "",
        markdown_table([""] + block_columns, loss_rows),
        "",
        "## One factor at a time",
        "",
        f"Five factors separate {end} from {start}. Each is moved alone from {start} to {end}'s setting, and "
        f"each is put back alone from {end} to {start}'s (corners {factor_corners}). The first change is the "
        f"factor's cost on the typical chain, and the second its cost when the other four are already at "
        f"{end}. The supply factor moves vdd_ctrl with vdd. What the sum of the five leaves of the whole change "
        "is the factors' interaction.",
        "",
        "At the codes that each corner picks:",
        "",
        markdown_table(["Factor", "Setting", "Code"] + [f"{label}, alone" for _, label in BLOCKS]
                       + ["Code"] + [f"{label}, last" for _, label in BLOCKS], factor_tables.get("trimmed", [])),
        "",
        f"At code {fixed_code} at every corner:",
        "",
        markdown_table(["Factor", "Setting"] + [f"{label}, alone" for _, label in BLOCKS]
                       + [f"{label}, last" for _, label in BLOCKS], factor_tables.get("fixed", [])),
        "",
        "## The LNA's gain at every code",
        "",
        "An AC run of the whole chip at 60 GHz with the LO stopped, from the source's available voltage to the "
        f"RF-pair bases, in dB, at each of the 16 codes. The trimmed code is in bold. {agreement_words}",
        "",
        markdown_table(["Corner"] + [str(code) for code in CODES], code_rows),
        "",
        "## The LNA over the band at the trimmed code",
        "",
        "The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output "
        "behind its bias tee, in the high range, at each locked corner's trimmed code.",
        "",
        markdown_table(["Corner", "Code"] + [f"{ghz} GHz dB" for ghz in BAND_GHZ] + ["Peak GHz", "Peak dB"],
                       band_rows),
        "",
        "## First-order estimate of the degenerated stages",
        "",
        "Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the "
        "degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with "
        "the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res "
        "corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the "
        f"shift from {start} at code 8. Beside it is the simulated shift of the block that holds the stage, at the "
        "trimmed code, which also carries the other stages of that block.",
        "",
        markdown_table(["Stage", "Block figure", "re ohm", "1/gm ohm", "Typical gain"], stage_rows),
        "",
        markdown_table(["Corner", "re factor", "rppd factor"] + stage_columns, estimate_rows),
        "",
    ]
    text += listed("## Misses", misses, "No figure missed its row's limit.")
    text += listed("## Errors", errors, "Every bench gave its figures.")
    return "\n".join(text), len(errors)


def gain_table(arguments):
    """Load what the gain table needs and write it."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise ValueError(f"kit models not found at {models}")
    # the kit's model files are not all UTF-8
    factors = {"re": gain_estimate.re_factors((models / "cornerHBT.lib").read_text(encoding="latin-1")),
               "rppd": gain_estimate.rppd_factors((models / "cornerRES.lib").read_text(encoding="latin-1"))}

    parts = bench_figures(arguments.stage_parts, "stage_parts", "tt")
    if not parts:
        raise ValueError(f"the stage parts gave no values in {arguments.stage_parts}")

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

    runs = {"parts": arguments.parts, "trimmed": arguments.trimmed, "stages": arguments.stage_parts}
    return gain_table_markdown(load_config(arguments.config), runs, stages, factors, arguments.command, revision(),
                               arguments.run_commit)


# trim loop

LOOP_BENCH = "trim_loop"
LOOP_FIGURES = ("routine_code", "loop_code", "code_error", "loop_gain_db", "search_us")
LOOP_GENERATOR = "python3 -m rutmix.records trim-loop"
# Marks of a failed run. benches/chain.py leaves the first when ngspice fails in a deck, and
# Python the second when a bench ends on an exception that it does not catch.
FAILED_RUN = re.compile(r"^ngspice failed in \S+, see ")
CRASH = "Traceback (most recent call last):"


def loop_run(folder):
    """One trim_loop run's figures and "", or None and the reason it gave none.

    A run gives no figures when its folder or log is missing, when ngspice or the bench
    failed, or when it printed nothing. A log that holds a garbled figure, only some of
    the figures, or codes that disagree raises, since its run cannot be told apart from
    a broken record.
    """
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    if not folder.is_dir():
        return None, "the run did not start"
    if not log.is_file():
        return None, f"no command.log in {folder}"
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    failed = [number for number, line in enumerate(lines) if FAILED_RUN.match(line)]
    if failed:
        # the bench prints the lines of ngspice's log that voided the run just before
        causes = lines[:failed[0]]
        return None, lines[failed[0]] + (f" ({causes[0]})" if causes else "")
    if CRASH in lines:
        return None, f"the bench stopped on {lines[-1]} (see {log})"

    figures = read_figures(log)
    if not figures:
        return None, f"the bench gave no figures: {lines[-1]}" if lines else f"{log} is empty"
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{log} prints {', '.join(sorted(figures))} but no {', '.join(missing)}")
    for name in ("routine_code", "loop_code", "code_error"):
        if not figures[name].is_integer():
            raise ValueError(f"{log}: {name} = {figures[name]:g} is not a whole code")
    for name in ("routine_code", "loop_code"):
        if figures[name] not in CODES:
            raise ValueError(f"{log}: {name} = {figures[name]:g} is not one of the codes 0 to 15")
    if figures["code_error"] != figures["loop_code"] - figures["routine_code"]:
        raise ValueError(f"{log}: code_error = {figures['code_error']:g} is not loop_code less routine_code")
    return figures, ""


def loop_rows(config):
    """The rows that judge the trim_loop bench's code error and gain at every condition."""
    found = {}
    for spec in config["spec"]:
        if spec["figure"] in (f"{LOOP_BENCH}.code_error", f"{LOOP_BENCH}.loop_gain_db") and not spec.get("samples"):
            found.setdefault(spec["figure"].split(".")[1], spec)
    missing = [name for name in ("code_error", "loop_gain_db") if name not in found]
    if missing:
        raise ValueError(f"no row judges {', '.join(f'{LOOP_BENCH}.{name}' for name in missing)} at every condition")
    return found


def loop_samples(config):
    """{corner: samples} of the rows that draw mismatch on the trim_loop bench."""
    known = [corner["name"] for corner in config["corner"]]
    found = {}
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] != LOOP_BENCH or not spec.get("samples"):
            continue
        corners = spec.get("corners")
        if not corners:
            raise ValueError(f"row {spec['name']} draws samples but names no corner")
        unknown = [name for name in corners if name not in known]
        if unknown:
            raise ValueError(f"row {spec['name']} names corner {', '.join(unknown)}, which the configuration lacks")
        for name in corners:
            found[name] = max(found.get(name, 0), spec["samples"])
    return found


def code_error_text(error):
    return f"{error:+g}" if error else "0"


def range_text(spec):
    """A row's limits as 'LOW to HIGH', or as limit_text gives them where one side is open."""
    if "min" in spec and "max" in spec and "at" not in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return limit_text(spec)


def code_spread(runs):
    """Sigma of the routine's and the search's codes over the samples that gave figures, and
    their correlation, None where either code never moved; fewer than 2 samples give None."""
    given = [figures for figures in runs.values() if figures is not None]
    if len(given) < 2:
        return None
    routine = [figures["routine_code"] for figures in given]
    loop = [figures["loop_code"] for figures in given]
    moved = statistics.pstdev(routine) > 0 and statistics.pstdev(loop) > 0
    return statistics.stdev(routine), statistics.stdev(loop), statistics.correlation(routine, loop) if moved else None


def spread_words(corner, runs):
    spread = code_spread(runs)
    if spread is None:
        return f"Fewer than two samples at {corner} gave figures."
    routine, loop, correlation = spread
    words = (f"Over the samples at {corner} that gave figures, the routine's code has a sigma of {routine:.2f} "
             f"codes and the search's {loop:.2f} codes, ")
    if correlation is None:
        return words + "and one of them never moved, so they have no correlation."
    return words + f"and the two codes correlate by {correlation:.2f}."


def loop_cells(figures, rows):
    """Routine code, loop code, code error and gain of a run, and the rows that it misses."""
    if figures is None:
        return ["error"] * 4, []
    missed = [spec for name, spec in rows.items() if outside(spec, figures[name])]
    cells = [f"{figures['routine_code']:g}", f"{figures['loop_code']:g}", code_error_text(figures["code_error"]),
             f"{figures['loop_gain_db']:.2f}"]
    if rows["code_error"] in missed:
        cells[2] = f"**{cells[2]} miss**"
    if rows["loop_gain_db"] in missed:
        cells[3] = f"**{cells[3]} miss**"
    return cells, missed


def loop_summary(runs, rows):
    """Largest code error and the gain's range over the runs that gave figures, with the misses,
    as a row of the summary table; runs maps a label to figures or None."""
    given = {label: figures for label, figures in runs.items() if figures is not None}
    cells = [len(runs), len(runs) - len(given)]
    if not given:
        return cells + ["", "", "", "", ""]
    largest = max(abs(figures["code_error"]) for figures in given.values())
    signs = sorted({figures["code_error"] for figures in given.values() if abs(figures["code_error"]) == largest})
    least, _, greatest, _ = extremes({label: figures["loop_gain_db"] for label, figures in given.items()})
    return cells + [" and ".join(code_error_text(error) for error in signs), f"{least:.2f}", f"{greatest:.2f}",
                    sum(outside(rows["code_error"], figures["code_error"]) for figures in given.values()),
                    sum(outside(rows["loop_gain_db"], figures["loop_gain_db"]) for figures in given.values())]


def trim_loop_markdown(config, crossings, run_dir, command, commit=None, run_commit=None, jobs=None,
                       minutes=None, note=None):
    """The trim loop record as Markdown, and the number of runs that gave no figures.

    config is the record's configuration (records/trim_loop.toml), crossings the crossings'
    configuration, run_dir signoff sim's --out folder of the runs.
    """
    rows = loop_rows(config)
    found = conditions(config, crossings)
    sampled = loop_samples(config)
    folder = pathlib.Path(run_dir) / "spec" / LOOP_BENCH
    errors, misses, views = [], [], {}

    def read(name, label):
        figures, reason = loop_run(folder / name)
        if figures is None:
            errors.append(f"{label}: {reason}")
        else:
            for spec in rows.values():
                figure = spec["figure"].split(".")[1]
                if outside(spec, figures[figure]):
                    misses.append(miss_line(spec, f"{figures[figure]:g}", label))
            try:
                views[label] = cell_views(folder / name)
            except ValueError as error:
                errors.append(f"{label}: {error}")
        return figures

    # every condition of the search
    sets = {"locked": {}, "crossing": {}, "search": {}}
    table = []
    for condition in found:
        name, corner = condition["name"], condition["corner"]
        figures = read(name, name)
        sets[condition["set"]][name] = figures
        cells, missed = loop_cells(figures, rows)
        pad = corner.get("params", {}).get("pad_side")
        table.append([name, set_words(condition), corner.get("hbt", "typ"), passive_words(corner),
                      f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C", f"{pad * 1e6:g}" if pad else "4.4", *cells,
                      ", ".join(spec["name"] for spec in missed)])

    # mismatch samples
    sample_tables, sample_sets = [], {}
    for corner, count in sampled.items():
        runs, lines = {}, []
        for number in range(1, count + 1):
            label = f"{corner} sample {number}"
            runs[label] = read(f"{corner}_sample_{number}", label)
            cells, missed = loop_cells(runs[label], rows)
            lines.append([number, *cells, ", ".join(spec["name"] for spec in missed)])
        sample_sets[corner] = runs
        sample_tables += [f"### {corner}", "", spread_words(corner, runs), "",
                          markdown_table(["Sample", "Routine code", "Loop code", "Code error", "Gain dB", "Misses"],
                                         lines), ""]

    if len({repr(sorted(seen.items())) for seen in views.values()}) > 1:
        errors.append("the runs simulated different views of the cells")
    netlists = view_words(next(iter(views.values()))) if views else "cells that the runs did not name"

    # summary
    every = {}
    for runs in [*sets.values(), *sample_sets.values()]:
        every.update(runs)
    given = {label: figures for label, figures in every.items() if figures is not None}
    code_limit, gain_limit = range_text(rows["code_error"]), range_text(rows["loop_gain_db"])
    if given:
        largest = max(abs(figures["code_error"]) for figures in given.values())
        where = [label for label, figures in given.items() if abs(figures["code_error"]) == largest]
        least, at_least, greatest, at_greatest = extremes({label: figures["loop_gain_db"]
                                                           for label, figures in given.items()})
        gain_misses = sum(outside(rows["loop_gain_db"], figures["loop_gain_db"]) for figures in given.values())
        if largest:
            places = ", ".join(where) if len(where) <= 4 else f"{len(where)} runs"
            codes = f"The largest code error is {largest:g} {'code' if largest == 1 else 'codes'}, at {places}."
        else:
            codes = "In every run that gave figures, the search found the routine's code."
        times = sorted({f"{figures['search_us']:.3g}" for figures in given.values()}, key=float)
        time = f"{times[0]} us" if len(times) == 1 else f"between {times[0]} and {times[-1]} us"
        summary = (f"Of {len(every)} runs, {len(given)} gave figures. {codes} The gain at the search's code runs "
                   f"from {least:.2f} dB at {at_least} to {greatest:.2f} dB at {at_greatest}, and {gain_misses} of "
                   f"the {len(given)} runs {'lies' if gain_misses == 1 else 'lie'} outside {gain_limit} dB. The "
                   f"search raised done {time} after its start pulse.")
    else:
        summary = f"None of the {len(every)} runs gave figures."
    set_rows = [["Locked corners", *loop_summary(sets["locked"], rows)],
                ["Crossings", *loop_summary(sets["crossing"], rows)],
                ["Further search conditions", *loop_summary(sets["search"], rows)]]
    set_rows += [[f"{corner}, {len(runs)} samples", *loop_summary(runs, rows)] for corner, runs in sample_sets.items()]

    made = made_by(command, run_commit)
    if jobs and minutes is not None:
        made += f", whose runs took {minutes} minutes on {jobs} {'core' if jobs == 1 else 'cores'}"
    if commit and commit != run_commit:
        made += f", and the record written at commit {commit}"
    sample_words = " and ".join(f"{count} at {corner}" for corner, count in sampled.items())
    text = [
        "# Trim loop",
        "",
        "The trim search runs in Icarus inside ngspice and closes its loop on transistors, through the bias "
        "cell, the LNA and the trim comparator, with RF and LO off. At each condition the trim_loop bench first "
        "runs the trim sweep and picks the routine's code, then lets the search find its own code, then runs "
        "the chain's high-range transient at 60 GHz at the code that the search found. The code error is the "
        "search's code less the routine's.",
        "",
        f"This file is generated by `{LOOP_GENERATOR}` and is not edited by hand. It was made by {made}. "
        f"Its figures are from {netlists}. Misses and errors are listed as they came out."
        + (f" {note.strip()}" if note else ""),
        "",
        "## Summary",
        "",
        summary,
        "",
        f"A run misses {rows['code_error']['name']} when its code error lies outside {code_limit}, and "
        f"{rows['loop_gain_db']['name']} when its gain lies outside {gain_limit} dB.",
        "",
        markdown_table(["Set", "Runs", "Errors", "Largest code error", "Least gain dB", "Greatest gain dB",
                        f"Misses of {rows['code_error']['name']}", f"Misses of {rows['loop_gain_db']['name']}"],
                       set_rows),
        "",
        "## Conditions",
        "",
        "The conditions are the locked corners, the crossings and the further conditions of the "
        "worst-combination search, which sets every HBT corner against every passive corner at 0 and 85 C and at "
        "1.43 and 1.57 V. A locked corner or crossing that is also one of the search's conditions is marked "
        "'and search'. The MOS corner follows the HBT's, vdd_ctrl follows the supply, and the pad is a square kit "
        "MIM of the side given.",
        "",
        markdown_table(["Condition", "Set", "HBT", "Passives", "Supply", "Temperature", "Pad um", "Routine code",
                        "Loop code", "Code error", "Gain dB", "Misses"], table),
        "",
        "## Mismatch samples",
        "",
        f"Each sample sets the kit's mismatch with a fixed seed ({sample_words or 'none'}), under which the bench "
        "runs the sweep, the search and the chain. Where the sweep and the search "
        "see the same part, the search's code follows the routine's from sample to sample, and the two codes "
        "correlate by nearly 1.",
        "",
        *sample_tables,
    ]
    text += listed("## Misses", misses, "No run missed a row.")
    text += listed("## Errors", errors, "Every run gave its figures.")
    return "\n".join(text), len(errors)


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
    search_corners = commands.add_parser("corner-file", help="write the corner file of the search")
    search_corners.add_argument("base", help="the configuration whose corners the search does not repeat")
    search_corners.add_argument("output")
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
    quick = commands.add_parser("combinations-gain", help="write the quick table of code and trimmed gain")
    quick.add_argument("config")
    quick.add_argument("crossings")
    quick.add_argument("run_dir")
    quick.add_argument("output")
    quick.add_argument("--command", default="make combinations_gain")
    table = commands.add_parser("gain-table", help="write the gain table")
    for name in ("config", "stages", "parts", "trimmed", "stage-parts"):
        table.add_argument(f"--{name}", required=True)
    table.add_argument("--run-commit", help="the commit that the runs were made at")
    table.add_argument("output")
    table.add_argument("--command", default="make gain_table")
    loop = commands.add_parser("trim-loop", help="write the trim loop record")
    loop.add_argument("config", help="the record's configuration, with the search's conditions and the samples")
    loop.add_argument("crossings", help="the crossings' configuration")
    loop.add_argument("run_dir", help="signoff sim's folder of the runs")
    loop.add_argument("output")
    loop.add_argument("--command", default="make trim_loop_records")
    loop.add_argument("--run-commit", help="the commit that the runs were made at")
    loop.add_argument("--jobs", type=int, help="the cores that the runs took")
    loop.add_argument("--minutes", type=int, help="the runs' wall time")
    loop.add_argument("--note", help="a sentence on how the runs were made, for the first paragraph")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "gain-table":
            text, errors = gain_table(arguments)
            return write_record(arguments.output, text, errors, "runs gave no figures")
        if arguments.action == "trim-loop":
            text, errors = trim_loop_markdown(load_config(arguments.config), load_config(arguments.crossings),
                                              arguments.run_dir, arguments.command, revision(), arguments.run_commit,
                                              arguments.jobs, arguments.minutes, arguments.note)
            return write_record(arguments.output, text, errors, "runs gave no figures")
        if arguments.action == "corner-file":
            text = corner_file(arguments.base, load_config(arguments.base), arguments.output)
            return write_record(arguments.output, text, 0, "")
        if arguments.action == "combinations-gain":
            text, errors = gain_markdown(load_config(arguments.config), load_config(arguments.crossings),
                                         arguments.run_dir, arguments.command, revision())
            return write_record(arguments.output, text, errors, "conditions gave no figures")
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
