"""The model records in doc/ and records/model/, written from the runs of make model_records."""
import argparse
import csv
import pathlib
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_BENCHES = ("model_codes_even", "model_codes_odd")
BAND_BENCH = "model_band"


def read_rows(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def corner_dir(run_dir, bench, corner):
    return pathlib.Path(run_dir) / "spec" / bench / corner


def figures(run_dir, bench, corner):
    """The name = number lines that a bench printed at a corner."""
    found = {}
    log = corner_dir(run_dir, bench, corner) / "command.log"
    if not log.is_file():
        return found
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                pass
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def collect(run_dir):
    """Rows of every record from the run folder, and the failures met on the way."""
    failures = []
    data = {"codes": [], "band": [], "compression": [], "parameters": [], "trim": {}, "p1db": {}}
    for corner in CORNERS:
        for bench in CODE_BENCHES:
            try:
                for row in read_rows(corner_dir(run_dir, bench, corner) / "model_codes.csv"):
                    data["codes"].append({"corner": corner, **row})
                    if row["failure"]:
                        failures.append(f"{corner}, code {row['code']}: {row['failure']}")
            except ValueError as error:
                failures.append(f"{corner}, {bench}: {error}")
        band_dir = corner_dir(run_dir, BAND_BENCH, corner)
        for name in ("band", "compression", "parameters"):
            try:
                data[name] += [{"corner": corner, **row} for row in read_rows(band_dir / f"model_{name}.csv")]
            except ValueError as error:
                failures.append(f"{corner}, {BAND_BENCH}: {error}")
        printed = figures(run_dir, BAND_BENCH, corner)
        if "trim_code" in printed:
            data["trim"][corner] = int(printed["trim_code"])
        for label in ("high", "low"):
            if f"p1db_{label}_dbm" in printed:
                data["p1db"][(corner, label)] = printed[f"p1db_{label}_dbm"]
    return data, failures


def write_csv(path, rows):
    if not rows:
        return
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def markdown(data, failures, command):
    corners = [corner for corner in CORNERS]
    out = [
        "# Model records",
        "",
        "Every figure here comes from the Verilog-A model (model/rutmix_rx.va), not from transistors. "
        "Its parameters come from block runs at the same corner and code, on the schematic LNA, IF buffer "
        "and bias cells and the extracted mixer core, as the model bench takes them. "
        f"The record was made by `{command}`, and its data are in records/model/.",
        "",
        "## Conversion gain over the trim codes",
        "",
        "Gain at 60 GHz and -40 dBm with the LO at 55 GHz, each code with its own block runs. "
        "The code that the trim routine picks at each corner is marked.",
        "",
    ]
    header = ["Code"] + [f"{corner} {label}" for corner in corners for label in ("high", "low")]
    rows = []
    for code in range(16):
        row = [str(code)]
        for corner in corners:
            found = [r for r in data["codes"] if r["corner"] == corner and int(r["code"]) == code]
            mark = " (trim)" if data["trim"].get(corner) == code else ""
            for label in ("high", "low"):
                value = found[0][f"gain_{label}_db"] if found and found[0][f"gain_{label}_db"] else "failed"
                row.append(f"{float(value):.2f}{mark}" if value != "failed" else value)
        rows.append(row)
    out += [table(header, rows), ""]

    out += [
        "## Conversion gain over the band",
        "",
        "High range at the trimmed code, -40 dBm. With the LO fixed at 55 GHz the IF moves from 3 to 7 GHz "
        "through the IF tank. With the LO moved the IF stays at 5 GHz. The model's LNA gain and input "
        "resistance follow the LNA block's AC response at each RF frequency; the LO path and the RF pair "
        "are taken as flat over the band.",
        "",
    ]
    header = ["RF (GHz)"] + [f"{corner} {plan}" for corner in corners for plan in ("LO fixed", "LO moved")]
    frequencies = sorted({float(r["rf_ghz"]) for r in data["band"]})
    rows = []
    for rf in frequencies:
        row = [f"{rf:g}"]
        for corner in corners:
            for plan in ("lo_fixed", "lo_moved"):
                found = [r for r in data["band"] if r["corner"] == corner and r["range"] == "high"
                         and r["lo"] == plan and float(r["rf_ghz"]) == rf]
                row.append(f"{float(found[0]['gain_db']):.2f}" if found else "failed")
        rows.append(row)
    out += [table(header, rows), "", "The low range is in records/model/band.csv.", ""]

    out += [
        "## Compression",
        "",
        "Output power into 100 ohm against the input power at 60 GHz, at the trimmed code, is in "
        "records/model/compression.csv. The input P1dB that the model gives:",
        "",
    ]
    rows = []
    for corner in corners:
        row = [corner]
        for label in ("high", "low"):
            value = data["p1db"].get((corner, label))
            row.append(f"{value:.1f}" if value is not None else "failed")
        rows.append(row)
    out += [table(["Corner", "High range (dBm)", "Low range (dBm)"], rows), ""]

    out += ["## Model parameters at the trimmed code", ""]
    if data["parameters"]:
        names = [name for name in data["parameters"][0] if name not in ("corner", "code")]
        rows = [[name] + [next((r[name] for r in data["parameters"] if r["corner"] == corner), "failed")
                          for corner in corners] for name in names]
        out += [table(["Parameter"] + list(corners), rows), ""]

    out += ["## Failures", ""]
    out += [f"- {failure}" for failure in failures] if failures else ["No run failed."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.model_records")
    parser.add_argument("run_dir")
    parser.add_argument("output")
    parser.add_argument("data_dir")
    parser.add_argument("--command", default="make model_records")
    arguments = parser.parse_args(argv)

    data, failures = collect(arguments.run_dir)
    data_dir = pathlib.Path(arguments.data_dir)
    data_dir.mkdir(parents=True, exist_ok=True)
    for name in ("codes", "band", "compression", "parameters"):
        write_csv(data_dir / f"{name}.csv", data[name])
    pathlib.Path(arguments.output).write_text(markdown(data, failures, arguments.command))
    print(f"wrote {arguments.output} and {data_dir}")
    if failures:
        print(f"model records: {len(failures)} failures, see {arguments.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
