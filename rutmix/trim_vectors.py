"""Trim cases for the trim search's bench: the sweeps, the comparator's inputs at each
code and the routine's code that they give, and the figures that the bench prints."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutmix.trim import CODES, TOP_TRIALS, comparator_inputs, far_code, read_sweep_table, trim

TEMPERATURE = re.compile(r"^#\s*temp_c\s*=\s*(\S+)\s*$")
NAME = re.compile(r"^[A-Za-z0-9_]{1,32}$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
CASES_READ = re.compile(r"^cases read (\d+)$")
BENCH_FIGURES = ("failures", "reset_unknowns")
CASE_FILE = "trim_case.txt"
MICROVOLT = 1e-6


@dataclass(frozen=True)
class TrimCase:
    name: str
    code: int
    x_target: tuple
    x_tap: tuple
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


def table_decisions(x_target, x_tap):
    """The search's decision at each trial code from the comparator's two inputs. Up to
    code 8 the tap is read against code 15, and a reading that is not higher is above.
    From 9 up the target is read against code 0, and a higher reading is above."""
    decisions = []
    for code in range(CODES):
        top = code in TOP_TRIALS
        selected = x_tap if top else x_target
        far = far_code(code)
        decisions.append((selected[code] > selected[far]) != top)
    return tuple(decisions)


def microvolts(values):
    return tuple(int(round(float(value) / MICROVOLT)) for value in values)


def comparator_tables(readings):
    """The comparator's two inputs at each code in whole microvolts, which must give the
    same decisions as the inputs in volts."""
    inputs = comparator_inputs(readings)
    x_target, x_tap = (microvolts(values) for values in inputs)
    if len(x_target) != CODES or len(x_tap) != CODES:
        raise ValueError(f"comparator inputs must hold {CODES} values each")
    if table_decisions(x_target, x_tap) != table_decisions(*inputs):
        raise ValueError("comparator inputs rounded to microvolts change a decision")
    return x_target, x_tap


def case_vectors(readings):
    """The routine's code and the comparator's two inputs in microvolts."""
    x_target, x_tap = comparator_tables(readings)
    return trim(readings).code, x_target, x_tap


def made_up_sweep(rise):
    """A made-up sweep whose two comparator inputs both rise with code when rise is
    positive, and both fall when it is negative."""
    codes = np.arange(CODES, dtype=float)
    target = 28e-3 * 1.12 ** codes
    base = 0.8 + (1.0 if rise > 0 else 0.5) * target + rise * codes
    return {"current": 1e-3 * 1.12 ** codes, "vbe": 0.8 + 4e-3 * codes, "vce": np.full(CODES, 0.7),
            "supply": np.full(CODES, 1.5), "base": base, "target": target, "target_tap": 0.7 * target}


def end_cases():
    """Two made-up sweeps that the routine clips: every trial above, and none."""
    cases = []
    for name, rise in (("every_code_above", 2e-3), ("no_code_above", -2e-3)):
        readings = made_up_sweep(rise)
        x_target, x_tap = comparator_tables(readings)
        cases.append(TrimCase(name, trim(readings).code, x_target, x_tap, False))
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
    """Every case in case_dir, with the routine's code and the comparator's inputs, then the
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
        code, x_target, x_tap = case_vectors(read_case(path)[0])
        cases.append(TrimCase(path.stem, code, x_target, x_tap, path.stem in listed))
    cases += end_cases()
    unknown = set(listed) - {case.name for case in cases}
    if unknown:
        raise ValueError(f"{misses_path} lists {', '.join(sorted(unknown))}, which are not cases")
    return cases


def vectors_text(cases):
    """The bench's vectors: a count, then a line a case of name, code, listed flag, and the
    comparator's inputs in microvolts from code 0 up, the target's 16 and then the tap's 16."""
    lines = [str(len(cases))]
    for case in cases:
        if len(case.x_target) != CODES or len(case.x_tap) != CODES or not 0 <= case.code < CODES:
            raise ValueError(f"case {case.name} needs {CODES} inputs of each kind and a code from 0 to {CODES - 1}")
        if not all(isinstance(value, int) and abs(value) < 2 ** 31 for value in case.x_target + case.x_tap):
            raise ValueError(f"case {case.name} needs whole microvolts within the bench's 32-bit integers")
        inputs = " ".join(str(value) for value in case.x_target + case.x_tap)
        lines.append(f"{case.name} {case.code} {int(case.listed)} {inputs}")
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
        case_vectors(read_case(source)[0])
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
    show = actions.add_parser("show", help="print the bench's vectors")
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
