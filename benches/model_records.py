"""Model records outside CI: conversion gain over the codes, over the band, and compression, from the Verilog-A model."""
import argparse
import csv
import sys

import numpy as np

from chain import LO_FREQ, RF_FREQ, Run, chip_lines, trimmed_code
from model import model_chain, parameters
from rutmix.measure import conversion_gain_db, emf_peak, p1db_input_dbm, power_dbm
from rutmix.model_fit import MODEL_PARAMETERS, band_parameters

BAND_GHZ = [58.0, 58.5, 59.0, 59.5, 60.0, 60.5, 61.0, 61.5, 62.0]
# Two records hold whole cycles of every tone on a 0.5 GHz grid
BAND_RECORDS = 10
COMPRESSION_DBM = list(range(-50, 3, 2))
RF_DBM = -40


def write_rows(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def codes(run, selected):
    """Model gain in both ranges at each code, with that code's parameters from its own block runs."""
    failures = 0
    rows = []
    emf = emf_peak(RF_DBM)
    for code in selected:
        try:
            values = parameters(run, code)
            gains = [conversion_gain_db(model_chain(run, values, gain_hi, name=f"model_{code}_{int(gain_hi)}"), emf)
                     for gain_hi in (True, False)]
            rows.append([code, f"{gains[0]:.4f}", f"{gains[1]:.4f}", ""] + [f"{values[name]:.6g}" for name in MODEL_PARAMETERS])
            print(f"code_{code}_high_db = {gains[0]:.4g}")
            print(f"code_{code}_low_db = {gains[1]:.4g}")
        except (SystemExit, ValueError, OSError) as error:
            failures += 1
            reason = str(error).splitlines()[0] if str(error) else type(error).__name__
            rows.append([code, "", "", reason] + [""] * len(MODEL_PARAMETERS))
            print(f"code {code} failed: {reason}")
        write_rows(run.dir / "model_codes.csv", ["code", "gain_high_db", "gain_low_db", "failure", *MODEL_PARAMETERS], rows)
    return failures


def lna_band(run, code, gain_hi):
    """AC response of the LNA block over the band: pad voltage over EMF and bases over pad."""
    label = f"lna_band_{int(gain_hi)}"
    lines = chip_lines(run.header, run.netlist, code, gain_hi, run.vdd_ctrl) + [
        "Vrf rf_src 0 dc 0 ac 1",
        "Vlo lo_src 0 0",
        ".control",
        f"ac lin {len(BAND_GHZ)} {BAND_GHZ[0]}g {BAND_GHZ[-1]}g",
        f"wrdata {label}.txt v(rf_in) v(xchip.rf_p) v(xchip.rf_n)",
        ".endc",
    ]
    run.simulate(label, lines)
    names = ["v(rf_in)", "v(xchip.rf_p)", "v(xchip.rf_n)"]
    data = run.data(label, names, complex_names=names)
    freq = np.real(data["x"])
    if not np.allclose(freq, np.array(BAND_GHZ) * 1e9, rtol=1e-9):
        raise SystemExit("the LNA band sweep is not on the record's grid")
    return freq, data["v(rf_in)"], data["v(xchip.rf_p)"] - data["v(xchip.rf_n)"]


def band_and_compression(run):
    code = trimmed_code(run)
    values = parameters(run, code)
    emf = emf_peak(RF_DBM)

    # Band, the LNA's parameters following its AC response
    rows = []
    for gain_hi in (True, False):
        label = "high" if gain_hi else "low"
        freq, pad, bases = lna_band(run, code, gain_hi)
        for k, rf_ghz in enumerate(BAND_GHZ):
            at = band_parameters(values, gain_hi, freq, pad, bases, k, RF_FREQ)
            for plan, lo_ghz in (("lo_fixed", LO_FREQ / 1e9), ("lo_moved", rf_ghz - 5.0)):
                name = f"band_{label}_{plan}_{k}"
                out = model_chain(run, at, gain_hi, name=name, rf_freq=rf_ghz * 1e9, lo_freq=lo_ghz * 1e9,
                                  measure_records=BAND_RECORDS)
                gain = conversion_gain_db(out, emf)
                rows.append([label, plan, rf_ghz, lo_ghz, f"{gain:.4f}"])
                print(f"band_{label}_{plan}_{rf_ghz:g}ghz_db = {gain:.4g}")
    write_rows(run.dir / "model_band.csv", ["range", "lo", "rf_ghz", "lo_ghz", "gain_db"], rows)

    # Compression, one model run a level
    rows = []
    for gain_hi in (True, False):
        label = "high" if gain_hi else "low"
        gains = []
        for level in COMPRESSION_DBM:
            out = model_chain(run, values, gain_hi, name=f"compression_{label}_{level}", rf_dbm=level)
            gains.append(conversion_gain_db(out, emf_peak(level)))
            rows.append([label, level, f"{power_dbm(out):.4f}", f"{gains[-1]:.4f}"])
        print(f"p1db_{label}_dbm = {p1db_input_dbm(COMPRESSION_DBM, gains):.4g}")
    write_rows(run.dir / "model_compression.csv", ["range", "input_dbm", "output_dbm", "gain_db"], rows)
    write_rows(run.dir / "model_parameters.csv", ["code", *MODEL_PARAMETERS],
               [[code] + [f"{values[name]:.6g}" for name in MODEL_PARAMETERS]])


def main():
    parser = argparse.ArgumentParser()
    actions = parser.add_subparsers(dest="action", required=True)
    selected = actions.add_parser("codes")
    selected.add_argument("codes", help="trim codes with commas between them")
    actions.add_parser("band")
    arguments = parser.parse_args()

    run = Run()
    if arguments.action == "band":
        band_and_compression(run)
        return 0
    trimmed_code(run)
    chosen = [int(code) for code in arguments.codes.split(",")]
    if not chosen or any(not 0 <= code <= 15 for code in chosen):
        raise SystemExit(f"codes {arguments.codes} are not 4-bit codes")
    failures = codes(run, chosen)
    if failures:
        print(f"{failures} codes failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
