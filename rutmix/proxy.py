"""Readings that a one-bit comparator could take in place of the trim routine's law, tried
on the committed trim cases: how far each one's best threshold picks from the routine."""
import argparse
import sys
from pathlib import Path

import numpy as np

from rutmix.records import markdown_table
from rutmix.trim import BOLTZMANN_OVER_CHARGE, WEIGHT, check_sweep, junction_temperature, law_target
from rutmix.trim import q1_current, series_resistance, trim
from rutmix.trim_vectors import read_case

REFERENCE_TEMP = 27.0


def first_reaching(reading, threshold):
    """The first code whose reading reaches the threshold, for a reading that rises with
    code, or the last code when none does, as the search would hold it."""
    reading = np.asarray(reading, dtype=float)
    if reading.ndim != 1 or len(reading) < 2 or not np.all(np.isfinite(reading)):
        raise ValueError("need at least 2 finite readings")
    if not np.all(np.diff(reading) > 0):
        raise ValueError("reading must rise strictly with code")
    reached = np.nonzero(reading >= threshold)[0]
    return int(reached[0]) if len(reached) else len(reading) - 1


def worst_error(readings, codes, thresholds):
    """The best of the thresholds, as the largest distance in codes from the routine's code
    over the cases, and the threshold that gives it."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size == 0:
        raise ValueError("no threshold to try")
    errors = np.zeros(thresholds.shape, dtype=int)
    for name, code in codes.items():
        first_reaching(readings[name], thresholds[0])
        reading = np.asarray(readings[name], dtype=float)
        picked = np.minimum(np.searchsorted(reading, thresholds, side="left"), len(reading) - 1)
        errors = np.maximum(errors, np.abs(picked - code))
    best = int(np.argmin(errors))
    return int(errors[best]), float(thresholds[best])


def load_cases(case_dir):
    cases = {}
    for path in sorted(Path(case_dir).glob("*.txt")):
        readings, temp_c = read_case(path)
        cases[path.stem] = (check_sweep(readings), temp_c)
    if not cases:
        raise ValueError(f"no trim cases in {case_dir}")
    return cases


def current_threshold(cases, codes):
    """The current into vdd_lna against one fixed current."""
    readings = {name: sweep["current"] for name, (sweep, _) in cases.items()}
    error, threshold = worst_error(readings, codes, np.linspace(4e-3, 12e-3, 8001))
    return error, f"{threshold * 1e3:.3f} mA"


def vbe_threshold(cases, codes):
    """Q1's Vbe against a reference a + b (T - 27 C), for b from -3 to +1 mV/K."""
    best = None
    for slope in np.linspace(-3e-3, 1e-3, 81):
        readings = {name: sweep["vbe"] - slope * (temp_c - REFERENCE_TEMP)
                    for name, (sweep, temp_c) in cases.items()}
        error, threshold = worst_error(readings, codes, np.linspace(0.7, 1.0, 1201))
        if best is None or error < best[0]:
            best = (error, f"{threshold:.4f} V {slope * 1e3:+.2f} mV/K")
    return best


def mixed_threshold(cases, codes):
    """Q1's Vbe less the vdd_lna current on a resistor, against a + b (T - 27 C)."""
    best = None
    for resistance in np.linspace(-200, 40, 241):
        for slope in np.linspace(-3e-3, 1e-3, 41):
            readings = {name: sweep["vbe"] - resistance * sweep["current"] - slope * (temp_c - REFERENCE_TEMP)
                        for name, (sweep, temp_c) in cases.items()}
            if not all(np.all(np.diff(reading) > 0) for reading in readings.values()):
                continue
            error, threshold = worst_error(readings, codes, np.linspace(0.4, 3.0, 2601))
            if best is None or error < best[0]:
                best = (error, f"{threshold:.4f} V, {resistance:+.0f} ohm, {slope * 1e3:+.2f} mV/K")
    return best


def law_step_mv(sweep, temp_c, code):
    """The law in volts, I_Q1 (target - WEIGHT r_series) - Vt(Tj), moved by one code at the
    routine's code: what a comparator reading the law itself must resolve."""
    collector = q1_current(sweep["current"])
    resistance = series_resistance(sweep["vbe"], sweep["vce"], collector, temp_c)
    thermal = BOLTZMANN_OVER_CHARGE * junction_temperature(temp_c, sweep["vce"], collector)
    signal = collector * (law_target(sweep, temp_c) - WEIGHT * resistance) - thermal
    below = max(code - 1, 0)
    return 1e3 * (signal[below + 1] - signal[below]), 1e3 * WEIGHT * resistance * collector[code]


def study(case_dir):
    cases = load_cases(case_dir)
    codes = {name: trim(sweep, temp_c).code for name, (sweep, temp_c) in cases.items()}
    attempts = [
        ("Current into vdd_lna against a fixed current", *current_threshold(cases, codes)),
        ("Q1's Vbe against a reference with a linear temperature slope", *vbe_threshold(cases, codes)),
        ("Q1's Vbe less the vdd_lna current on a resistor, against a sloped reference",
         *mixed_threshold(cases, codes)),
    ]
    steps = {name: law_step_mv(sweep, temp_c, codes[name]) for name, (sweep, temp_c) in cases.items()}
    return codes, attempts, steps


def markdown(case_dir, command):
    codes, attempts, steps = study(case_dir)
    lines = [
        "# Comparator readings for the trim search",
        "",
        f"This file is written by `{command}` from the committed trim cases in `{case_dir}`, which are "
        "the trim sweep at the locked corners and the crossings with the LNA and mixer core extracted. For each "
        "reading it gives the threshold, chosen over a grid, whose first crossing lies closest to the "
        "routine's code at every case, and how many codes it then misses by at the worst case. The "
        "search needs a reading that picks within one code.",
        "",
        markdown_table(["Reading", "Worst miss (codes)", "Best threshold"],
                       [[what, error, threshold] for what, error, threshold in attempts]),
        "",
        f"A comparator that reads the law itself compares I_Q1 (target - {WEIGHT:g} r_series) with Vt at the "
        "trial code, where the target follows the kit resistor. The table gives how far one code moves that "
        f"difference at the routine's code, and the {WEIGHT:g} r_series drop that the comparator's side must "
        "build from Q1's Vbe.",
        "",
        markdown_table(["Case", "Routine's code", "Law moved by one code (mV)", f"{WEIGHT:g} r_series drop (mV)"],
                       [[name, codes[name], f"{steps[name][0]:.2f}", f"{steps[name][1]:.1f}"] for name in codes]),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutmix.proxy",
                                     description="Try one-bit comparator readings on the trim cases.")
    parser.add_argument("cases", help="folder of trim cases")
    parser.add_argument("output", help="Markdown file to write")
    parser.add_argument("--command", default="python3 -m rutmix.proxy")
    arguments = parser.parse_args(argv)
    try:
        text = markdown(arguments.cases, arguments.command)
    except ValueError as error:
        print(f"proxy: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
