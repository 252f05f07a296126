"""Gain of each range and the step between them at 60 GHz, from the step bench's AC runs."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from rutmix.measure import available_gain_db, value_at  # noqa: E402
from rutmix.spice_data import read_wrdata  # noqa: E402

NODES = ["v(xchip.rf_p)", "v(xchip.rf_n)"]
RF_FREQ = 60e9
SOURCE_EMF = 1.0


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    gains = {}
    for label in ("high", "low"):
        data = read_wrdata(folder / f"step_{label}.txt", NODES, complex_names=NODES)
        difference = value_at(data["x"].real, data[NODES[0]] - data[NODES[1]], RF_FREQ)
        gains[label] = available_gain_db(difference, SOURCE_EMF)
        print(f"lna_gain_{label}_db = {gains[label]:.4g}")
    print(f"gain_step_db = {gains['high'] - gains['low']:.4g}")


if __name__ == "__main__":
    main()
