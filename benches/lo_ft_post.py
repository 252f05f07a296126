"""LO power at the IF output from the lo_ft record."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from rutmix.measure import power_dbm, tone  # noqa: E402
from rutmix.spice_data import read_wrdata  # noqa: E402

START, STOP = 2.0e-9, 2.4e-9


def main():
    data = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "lo_ft.txt", ["v(if_p)", "v(if_n)"])
    peak = abs(tone(data["x"], data["v(if_p)"] - data["v(if_n)"], 55e9, START, STOP))
    print(f"lo_ft_dbm = {power_dbm(peak, 100):.4g}")


if __name__ == "__main__":
    main()
