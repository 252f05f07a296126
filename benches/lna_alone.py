"""LNA alone: S21 from the pad to the stage-2 output, as the stab bench loads it, at one trim code."""
import argparse
import os
import re

import numpy

from chain import PAD_SIDE, ROOT, Run, trimmed_code
from rutmix.response import gain_db_at, peak

BAND = [58e9, 59e9, 60e9, 61e9, 62e9]
SWEEP = "sp lin 161 40g 80g"
TRIM_DRIVE = re.compile(r"^Vtrim(\d) trim\1_drive 0 ")


def circuit(run, code):
    """The stab deck's LNA, bias and bias tee, with the pad and trim drive of this run."""
    text = (ROOT / "benches/stab.sp").read_text().replace("$ROOT", str(ROOT))
    body = text.split("\n.control", 1)[0].splitlines()[1:]
    lines = [f".include {run.header}", f".include {run.netlist}"]
    drives = pads = 0
    for line in body:
        if line.startswith(".param pad_side"):
            line = f".param pad_side={PAD_SIDE}"
            pads += 1
        match = TRIM_DRIVE.match(line)
        if match:
            bit = (code >> int(match.group(1))) & 1
            line = f"{match.group(0)}{bit * run.vdd_ctrl:g}"
            drives += 1
        lines.append(line)
    if drives != 4 or pads != 1:
        raise SystemExit(f"found {drives} of 4 trim drives and {pads} of 1 pad sizes in the stab deck")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", action="store_true", help="run the trim sweep and use its code")
    arguments = parser.parse_args()

    run = Run()
    if arguments.trim:
        code = trimmed_code(run)
    else:
        code = int(float(os.environ.get("SIGNOFF_LNA_CODE", "8")))
        if not 0 <= code <= 15:
            raise SystemExit(f"trim code {code} is not a 4-bit code")
    print(f"lna_code = {code}")

    lines = circuit(run, code)
    lines += [
        ".control",
        "op",
        "echo lna_current $&i(Vlna) > current.txt",
        SWEEP,
        "wrdata lna.txt S_2_1",
        ".endc",
    ]
    run.simulate("lna", lines)
    current = -float((run.dir / "current.txt").read_text().split()[1])
    data = run.data("lna", ["S_2_1"], complex_names=["S_2_1"])
    freq = numpy.real(data["x"])
    s21 = data["S_2_1"]

    print(f"lna_supply_ma = {current * 1e3:.4g}")
    for frequency in BAND:
        print(f"lna_s21_{frequency / 1e9:.0f}g_db = {gain_db_at(freq, s21, frequency):.4g}")
    peak_freq, peak_gain = peak(freq, s21)
    print(f"lna_peak_ghz = {peak_freq / 1e9:.4g}")
    print(f"lna_peak_db = {peak_gain:.4g}")


if __name__ == "__main__":
    main()
