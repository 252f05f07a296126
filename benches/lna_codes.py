"""lna_codes bench: the trim sweep, then the LNA and RF balun gain into the RF pair at every code.

The gain is an AC run of the whole chip at 60 GHz with the LO stopped, from the
source's available voltage to the RF-pair bases, which is what the rx bench's
lna_gain_high_db reads from its transient. It shows a part's gain at a fixed code
apart from the code that the trim law picks for it.

With --chain it also runs the rx bench's high-range transient at the trimmed code and
at the fixed code, and prints each block's gain at both.
"""
import argparse

import numpy

from chain import RF_FREQ, Run, trim_sweep
from rx import RF_DBM, chain, print_blocks
from rutmix.measure import emf_peak
from rutmix.trim import (WEIGHT, crossing_code, first_crossing, law_readings, law_target, q1_current,
                         series_resistance)

FIXED_CODE = 6


def gains(run):
    """LNA and balun gain in dB at each code, high range, from one deck."""
    lines = run.chip(code=0, gain_hi=True, lo_on=False)
    lines += [".control", "let gain = vector(16)"]
    for code in range(16):
        for bit in range(4):
            lines.append(f"alter Vtrim{bit} dc = {((code >> bit) & 1) * run.vdd_ctrl:g}")
        lines += [
            "op",
            f"ac lin 1 {RF_FREQ:g} {RF_FREQ:g}",
            # the source's available voltage is half its 1 V EMF
            f"let gain[{code}] = db((v(xchip.rf_p) - v(xchip.rf_n)) / 0.5)",
            "setplot const",
        ]
    lines += ["echo $&gain > gains.txt", ".endc"]
    run.simulate("codes", lines)
    values = (run.dir / "gains.txt").read_text().split()
    if len(values) != 16:
        raise SystemExit(f"expected 16 gains, read {len(values)}")
    return numpy.array([float(value) for value in values])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chain", action="store_true", help="the chain's transient at the trimmed and fixed codes")
    arguments = parser.parse_args()

    run = Run()
    readings = trim_sweep(run)
    law = law_readings(readings, run.temp)
    target = law_target(readings, run.temp)
    picked = first_crossing(law, target)
    collector = q1_current(readings["current"])
    resistance = series_resistance(readings["vbe"], readings["vce"], collector, run.temp)
    code = crossing_code(law, target)
    gain = gains(run)

    print(f"trim_code = {picked.code}")
    print(f"trim_clipped = {int(picked.clipped)}")
    print(f"law_crossing_code = {code:.4g}")
    print(f"q1_series_ohm = {resistance:.4g}")
    print(f"q1_inverse_gm_fixed_ohm = {law[FIXED_CODE] - WEIGHT * resistance:.4g}")
    print(f"q1_current_fixed_ma = {collector[FIXED_CODE] * 1e3:.4g}")
    print(f"lna_gain_fixed_db = {gain[FIXED_CODE]:.4g}")
    print(f"lna_gain_trimmed_db = {gain[picked.code]:.4g}")
    print(f"lna_gain_crossing_db = {numpy.interp(code, numpy.arange(16), gain):.4g}")
    for index in range(16):
        print(f"lna_gain_code_{index}_db = {gain[index]:.4g}")
        print(f"lna_current_code_{index}_ma = {readings['current'][index] * 1e3:.4g}")
    if not arguments.chain:
        return

    # one transient serves both where the law picks the fixed code
    print(f"fixed_code = {FIXED_CODE}")
    print(f"lna_current_ma = {readings['current'][picked.code] * 1e3:.4g}")
    tones = chain(run, picked.code, True)
    print_blocks(tones, emf_peak(RF_DBM), "high")
    print(f"power_mw = {tones['power'] * 1e3:.4g}")
    if picked.code != FIXED_CODE:
        tones = chain(run, FIXED_CODE, True, name="fixed")
    print_blocks(tones, emf_peak(RF_DBM), "high", prefix="fixed_")


if __name__ == "__main__":
    main()
