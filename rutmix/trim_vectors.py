"""Trim cases for the trim search's bench: the committed sweeps, the comparator levels
and the routine's code that they give, and the figures that the bench prints."""
import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutmix.trim import CODES, TARGET_OHM, first_crossing, law_readings, read_sweep_table, trial_decisions, trim

TEMPERATURE = re.compile(r"^#\s*temp_c\s*=\s*(\S+)\s*$")
NAME = re.compile(r"^[A-Za-z0-9_]{1,32}$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
CASES_READ = re.compile(r"^cases read (\d+)$")
BENCH_FIGURES = ("failures", "reset_unknowns")
CASE_FILE = "trim_case.txt"


@dataclass(frozen=True)
class TrimCase:
    name: str
    code: int
    levels: tuple
    listed: bool


def read_case(path):
    """The sweep table of one case and its temperature, from a line '# temp_c = T'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read trim case {path}: {error}") from None
    temperatures = [match.group(1) for match in map(TEMPERATURE.match, text.splitlines()) if match]
    if len(temperatures) != 1:
        raise ValueError(f"trim case {path} must hold one line '# temp_c = T', found {len(temperatures)}")
    try:
        temp_c = float(temperatures[0])
    except ValueError:
        raise ValueError(f"trim case {path}: temperature {temperatures[0]!r} is not a number") from None
    if not math.isfinite(temp_c):
        raise ValueError(f"trim case {path}: temperature is not finite")
    return read_sweep_table(path), temp_c


def comparator_levels(readings, temp_c):
    """The routine's code and, at each code, whether its law reading lies above the target."""
    picked = trim(readings)
    return picked.code, trial_decisions(readings)


def end_cases():
    """Two made-up laws that the routine clips: every code above the target, and none."""
    falling = -np.arange(CODES, dtype=float)
    cases = []
    for name, law in (("every_code_above", TARGET_OHM + 20 + falling), ("no_code_above", TARGET_OHM + falling)):
        picked = first_crossing(law, TARGET_OHM)
        cases.append(TrimCase(name, picked.code, tuple(bool(value > picked.target) for value in law), False))
    return cases


def read_listed_misses(path):
    """Cases that may miss the routine's code, as name and reason, one a line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the listed misses {path}: {error}") from None
    misses = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise ValueError(f"{path}: {line.strip()!r} needs a case name and a reason")
        if parts[0] in misses:
            raise ValueError(f"{path}: case {parts[0]} is listed twice")
        misses[parts[0]] = parts[1].strip()
    return misses


def build_cases(case_dir, misses_path):
    """Every case in case_dir, with the routine's code and the comparator levels, then the
    two end cases."""
    case_dir = Path(case_dir)
    paths = sorted(case_dir.glob("*.txt"))
    if not paths:
        raise ValueError(f"no trim cases in {case_dir}")
    listed = read_listed_misses(misses_path)
    cases = []
    for path in paths:
        if not NAME.match(path.stem):
            raise ValueError(f"trim case name {path.stem!r} must be 1 to 32 letters, digits or _")
        code, levels = comparator_levels(*read_case(path))
        cases.append(TrimCase(path.stem, code, levels, path.stem in listed))
    cases += end_cases()
    unknown = set(listed) - {case.name for case in cases}
    if unknown:
        raise ValueError(f"{misses_path} lists {', '.join(sorted(unknown))}, which are not cases")
    return cases


def vectors_text(cases):
    """The bench's vectors: a count, then name, code, levels with code 15 leftmost, listed flag."""
    lines = [str(len(cases))]
    for case in cases:
        if len(case.levels) != CODES or not 0 <= case.code < CODES:
            raise ValueError(f"case {case.name} needs {CODES} levels and a code from 0 to {CODES - 1}")
        levels = "".join("1" if level else "0" for level in reversed(case.levels))
        lines.append(f"{case.name} {case.code} {levels} {int(case.listed)}")
    return "\n".join(lines) + "\n"


def read_bench_output(text, cases):
    """failures and reset_unknowns from the bench's output, which must have read every case."""
    figures = {}
    counts = []
    for line in text.splitlines():
        match = CASES_READ.match(line.strip())
        if match:
            counts.append(int(match.group(1)))
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in BENCH_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"bench printed {line.strip()!r}, which is not a count")
        figures[name] = int(value)
    if counts != [cases]:
        raise ValueError(f"bench read {counts or 'no'} cases, not {cases}")
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"bench printed no {', '.join(missing)}")
    return figures


def collect(run_dir, out_dir, corners, command, views=None):
    """Copy each corner's case from a trim_sweep run into out_dir as CORNER.txt, after
    reading every one, and remove the cases of corners not run."""
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    if not corners:
        raise ValueError("no corners to collect")
    texts = {}
    for corner in corners:
        source = run_dir / corner / CASE_FILE
        comparator_levels(*read_case(source))
        origin = f"the trim sweep of benches/chain.py at {corner}"
        if views:
            origin += f", {views}, the other cells extracted"
        texts[corner] = f"# Generated by {command} from {origin}\n" + source.read_text()
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in out_dir.glob("*.txt"):
        if stale.stem not in texts:
            stale.unlink()
    for corner, text in texts.items():
        (out_dir / f"{corner}.txt").write_text(text)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.trim_vectors")
    actions = parser.add_subparsers(dest="action", required=True)
    gather = actions.add_parser("collect", help="copy the trim_sweep runs into the committed cases")
    gather.add_argument("run_dir", help="signoff sim's spec/trim_sweep folder")
    gather.add_argument("out_dir")
    gather.add_argument("--corners", required=True, help="corner names with commas between them")
    gather.add_argument("--command", required=True, help="the command that made the cases")
    gather.add_argument("--views", help="which netlists the sweep simulated")
    show = actions.add_parser("show", help="print each case's code and comparator levels")
    show.add_argument("case_dir")
    show.add_argument("misses")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "collect":
            corners = [name for name in arguments.corners.split(",") if name]
            for name in collect(arguments.run_dir, arguments.out_dir, corners, arguments.command,
                                arguments.views):
                print(f"collected {name}")
        else:
            print(vectors_text(build_cases(arguments.case_dir, arguments.misses)), end="")
    except ValueError as error:
        print(f"trim_vectors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
