"""trim_rtl bench: the trim search in Icarus, its comparator modelled from the committed trim cases."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rutmix.trim_vectors import FIGURE, build_cases, read_bench_output, vectors_text  # noqa: E402

CASES = ROOT / "tests/cases/trim"
LISTED_MISSES = ROOT / "tests/cases/trim_search_misses.txt"
SOURCES = [ROOT / "rtl/trim_search.sv", ROOT / "benches/trim_search_tb.sv"]
VECTORS = "trim_vectors.txt"
IMAGE = "trim_search.vvp"


def run(step, command, folder):
    """One tool in the run folder, its output kept in STEP.log; a failure ends the bench."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{step}.log").write_text(output)
    if result.returncode != 0:
        sys.stdout.write(output[-4000:])
        raise SystemExit(f"{step} failed with exit status {result.returncode}, see {folder / step}.log")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/trim_rtl.py")
    parser.add_argument("--cases", type=pathlib.Path, default=CASES, help="folder of trim sweeps")
    parser.add_argument("--misses", type=pathlib.Path, default=LISTED_MISSES, help="listed misses")
    arguments = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("bench needs SIGNOFF_DIR from signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"missing tool: {', '.join(missing)}")

    # comparator inputs and the routine's codes
    try:
        cases = build_cases(arguments.cases, arguments.misses)
    except ValueError as error:
        raise SystemExit(f"trim_rtl: {error}")
    (folder / VECTORS).write_text(vectors_text(cases))

    # compile and simulate
    run("iverilog", ["iverilog", "-g2012", "-Wall", "-o", IMAGE, *map(str, SOURCES)], folder)
    output = run("vvp", ["vvp", "-n", IMAGE, f"+vectors={VECTORS}"], folder)

    # The bench's own figure lines are printed once, after they have been read
    for line in output.splitlines():
        if not FIGURE.match(line) and "$finish" not in line:
            print(line)
    try:
        figures = read_bench_output(output, len(cases))
    except ValueError as error:
        raise SystemExit(f"trim_rtl: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
