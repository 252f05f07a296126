"""noise bench: a DSB noise figure estimate from .noise, high range, trimmed.

ngspice has no periodic noise analysis, so the switching mixer is not simulated
as such. We take the LNA's noise figure from .noise at 60 GHz into the RF pair,
add the mixer and IF buffer noise from .noise at 5 GHz at the IF output with the
LO stopped, and refer it to the input by the conversion gain of one transient.
"""
import math

from chain import Run, trimmed_code
from rutmix.measure import dsb_noise_figure_db, emf_peak
from rx import RF_DBM, chain

BOLTZMANN = 1.380649e-23


def spectrum(run, name, output, band):
    lines = run.chip(code=run.code, gain_hi=True, lo_on=False)
    lines += [
        ".control",
        f"noise {output} Vrf lin 3 {band[0]:g} {band[1]:g}",
        "setplot noise1",
        f"wrdata {name}.txt inoise_spectrum onoise_spectrum",
        ".endc",
    ]
    run.simulate(name, lines)
    data = run.data(name, ["inoise_spectrum", "onoise_spectrum"])
    return data["inoise_spectrum"][1], data["onoise_spectrum"][1]


def main():
    run = Run()
    run.code = trimmed_code(run)
    kt4r = 4 * BOLTZMANN * (run.temp + 273.15) * 50

    input_lna, _ = spectrum(run, "noise_lna", "v(xchip.rf_p,xchip.rf_n)", (58e9, 62e9))
    _, output_if = spectrum(run, "noise_if", "v(if_p,if_n)", (4.5e9, 5.5e9))
    factor_lna = input_lna ** 2 / kt4r

    tones = chain(run, run.code, True)
    gain = tones["out"] / emf_peak(RF_DBM)
    print(f"nf_lna_db = {10 * math.log10(factor_lna):.4g}")
    print(f"nf_dsb_db = {dsb_noise_figure_db(input_lna, output_if, gain, run.temp):.4g}")


if __name__ == "__main__":
    main()
