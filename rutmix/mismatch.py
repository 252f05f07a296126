"""The trimmed chain over mismatch samples, written as Markdown from signoff sim runs of rx."""
import argparse
import pathlib
import re
import statistics
import sys

from rutmix.records import FAILED_RUN, drawn_cells, load_config, markdown_table, read_figures, revision

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
COLUMNS = ["trim_code", "trim_clipped", "gain_high_db", "lna_gain_high_db", "mixer_gain_high_db",
           "if_buffer_gain_high_db", "gain_step_db"]
LIMITS = (12.0, 15.0)


def samples(run_dir, corner):
    """Each sample's figures at one corner, in sample order, and the samples whose ngspice run failed,
    as (sample, reason). A log that is garbled or lacks a figure with no failed run in it raises."""
    folder = pathlib.Path(run_dir) / "spec" / "rx"
    found = {}
    failed = []
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE.match(path.name)
        if not match or match.group("corner") != corner:
            continue
        number = int(match.group("sample"))
        log = path / "command.log"
        reasons = [line for line in log.read_text().splitlines() if FAILED_RUN.match(line)] if log.is_file() else []
        if reasons:
            failed.append((number, reasons[0]))
            continue
        figures = read_figures(log)
        missing = [name for name in COLUMNS if name not in figures]
        if missing:
            raise ValueError(f"{path}: the rx bench printed no {', '.join(missing)}")
        found[number] = figures
    if len(found) < 2:
        raise ValueError(f"fewer than 2 samples of rx at {corner} under {folder}")
    return [found[key] for key in sorted(found)], sorted(failed)


def summary(rows):
    gains = [row["gain_high_db"] for row in rows]
    return {
        "least": min(gains),
        "greatest": max(gains),
        "mean": statistics.fmean(gains),
        "sigma": statistics.stdev(gains),
        "clipped": sum(int(row["trim_clipped"]) for row in rows),
        "misses": sum(not LIMITS[0] <= gain <= LIMITS[1] for gain in gains),
    }


def views(drawn):
    if not drawn:
        return "on the schematic"
    return "with the extraction of " + " and ".join(drawn) + " and the other cells from their schematics"


def markdown(run_dirs, command, commit=None, drawn=()):
    lines = ["# Trimmed gain over mismatch", "",
             f"Made by `{command}`" + (f" at {commit}" if commit else "") + f", {views(drawn)}. "
             "Each sample draws the kit's mismatch with a fixed seed, runs the trim sweep and picks its own code, "
             "then runs the chain in both ranges, as the rx bench does at the locked corners.", ""]
    header = ["Corner", "Samples run", "Least (dB)", "Greatest (dB)", "Mean (dB)", "Sigma (dB)", "Clipped", "Outside 12 to 15 dB"]
    table = []
    details = []
    errors = []
    for corner, run_dir in run_dirs:
        rows, failed = samples(run_dir, corner)
        errors += [f"- {corner} sample {number}: {reason}" for number, reason in failed]
        figures = summary(rows)
        runs = f"{len(rows)} of {len(rows) + len(failed)}" if failed else len(rows)
        table.append([corner, runs, f"{figures['least']:.2f}", f"{figures['greatest']:.2f}",
                      f"{figures['mean']:.2f}", f"{figures['sigma']:.2f}", figures["clipped"], figures["misses"]])
        details += ["", f"## {corner}", "",
                    markdown_table(["Sample", "Code", "Clipped", "Gain (dB)", "LNA (dB)", "Mixer (dB)", "IF buffer (dB)", "Step (dB)"],
                                   [[k + 1, int(row["trim_code"]), int(row["trim_clipped"]),
                                     *(f"{row[name]:.2f}" for name in COLUMNS[2:])] for k, row in enumerate(rows)])]
    if errors:
        details += ["", "## Errors", "", "These samples gave no figures and are left out of the table above.", ""] + errors
    return "\n".join(lines + [markdown_table(header, table)] + details) + "\n", len(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.mismatch")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="CORNER=RUN_DIR, one a corner")
    parser.add_argument("--command", required=True)
    parser.add_argument("--config", required=True, help="the configuration that the runs used")
    arguments = parser.parse_args(argv)
    try:
        run_dirs = [tuple(item.split("=", 1)) for item in arguments.runs]
        if any(len(item) != 2 for item in run_dirs):
            raise ValueError("runs must be CORNER=RUN_DIR")
        drawn = drawn_cells(load_config(arguments.config))
        text, errors = markdown(run_dirs, arguments.command, revision(), drawn)
    except ValueError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    if errors:
        print(f"mismatch: {errors} samples failed to run, listed in {arguments.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
