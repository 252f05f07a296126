"""lna_codes bench: the trim sweep, then the LNA and RF balun gain into the RF pair at every code.

The gain is an AC run of the whole chip at 60 GHz with the LO stopped, from the
source's available voltage to the RF-pair bases, which is what the rx bench's
lna_gain_high_db reads from its transient. It shows a part's gain at a fixed code
apart from the code that the trim law picks for it.
"""
import numpy

from chain import RF_FREQ, Run, trim_sweep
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


if __name__ == "__main__":
    main()
