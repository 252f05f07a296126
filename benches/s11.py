"""s11 bench: trim, then AC at the RF port in both ranges."""
import numpy

from chain import Run, trimmed_code
from rutmix.measure import s11_db, s11_from_impedance

BAND = (58e9, 62e9)


def main(run=None):
    run = run or Run()
    code = trimmed_code(run)
    worst = {}
    for gain_hi in (True, False):
        name = "s11_high" if gain_hi else "s11_low"
        lines = run.chip(code=code, gain_hi=gain_hi, lo_on=False)
        lines += [
            ".control",
            "ac lin 21 57g 63g",
            "let zin = v(rf_in) / ((v(rf_src) - v(rf_in)) / 50)",
            f"wrdata {name}.txt zin",
            ".endc",
        ]
        run.simulate(name, lines)
        data = run.data(name, ["zin"], complex_names=["zin"])
        freq = numpy.real(data["x"])
        s11 = s11_from_impedance(data["zin"])
        worst[name] = s11_db(freq, s11, *BAND)
        print(f"{name}_db = {worst[name]:.4g}")
    print(f"s11_max_db = {max(worst.values()):.4g}")


if __name__ == "__main__":
    main()
