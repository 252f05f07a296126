"""Least Edwards-Sinsky mu of the LNA over both ranges."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from rutmix.measure import mu_min, worst  # noqa: E402
from rutmix.spice_data import read_wrdata  # noqa: E402

NAMES = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    least = {}
    for label in ("high", "low"):
        data = read_wrdata(folder / f"stab_{label}.txt", NAMES, complex_names=NAMES)
        value, frequency = mu_min(data["x"].real, *(data[n] for n in NAMES), 1e9, 120e9)
        least[label] = value
        print(f"mu_{label} = {value:.4g}")
        print(f"mu_{label}_ghz = {frequency / 1e9:.4g}")

        # The stage-1 tank peaks at 63 to 70 GHz, well above the least mu at 1 GHz
        band, band_frequency = mu_min(data["x"].real, *(data[n] for n in NAMES), 40e9, 90e9)
        print(f"mu_{label}_40_90ghz = {band:.4g}")
        print(f"mu_{label}_40_90ghz_at = {band_frequency / 1e9:.4g}")
    print(f"mu_min = {worst(least, 'min')[1]:.4g}")


if __name__ == "__main__":
    main()
