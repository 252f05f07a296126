"""vb_lo_loop bench: phase margin of the vb_lo follower in the bias cell, with the chip's own LO load."""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chain import chip_lines  # noqa: E402
from rutmix.measure import injection_loop_gain, phase_margin_deg  # noqa: E402
from rutmix.netlist import break_loop  # noqa: E402
from rutmix.spice_data import log_failures, read_wrdata  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SWEEP = "ac dec 40 10 100g"
PROBE = "xchip.xbias"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD_CTRL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("bench needs " + ", ".join(missing) + " from signoff")
    return {name: os.environ[name] for name in names}


def deck(header, netlist, vdd_ctrl):
    """The whole chip at code 8, high range, RF and LO sources at rest."""
    lines = ["* rutmix vb_lo loop gain"] + chip_lines(header, netlist, 8, True, vdd_ctrl)
    lines += ["Vrf rf_src 0 0", "Vlo lo_src 0 0"]

    # Voltage injection, then current injection, at the same break point
    lines += [
        ".control",
        "op",
        f"print v(xchip.vb_lo) @n.{PROBE}.xmloout.nsg13_hv_pmos[ids] > operating_point.txt",
        f"alter @v.{PROBE}.vloop[acmag] = 1",
        SWEEP,
        f"wrdata loop_voltage.txt v({PROBE}.loop_forward) v({PROBE}.lo_fold)",
        f"alter @v.{PROBE}.vloop[acmag] = 0",
        f"alter @i.{PROBE}.iloop[acmag] = 1",
        SWEEP,
        f"wrdata loop_current.txt i(v.{PROBE}.vloop)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    osdi_dir = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("\n".join(f"osdi '{osdi_dir / name}'" for name in OSDI)
                                       + "\nset num_threads=1\n")

    # The break sits at the gate of the output device, whose drive is the fold node
    cells = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    broken = folder / "cells_loop.spice"
    broken.write_text(break_loop(cells, "bias", "xmloout", 1, "lo_fold"))
    (folder / "loop.sp").write_text(deck(env["SIGNOFF_HEADER"], broken, float(env["SIGNOFF_VDD_CTRL"])))

    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "loop.log").write_text(text)
    failed = log_failures(text)
    if result.returncode != 0 or failed:
        sys.stdout.write("\n".join(failed[:20]) + "\n")
        raise SystemExit(f"ngspice failed, see {folder / 'loop.log'}")

    # Operating point of the closed loop
    point = dict(re.findall(r"^(\S+) = (\S+)$", (folder / "operating_point.txt").read_text(), re.MULTILINE))
    print(f"vb_lo_v = {float(point['v(xchip.vb_lo)']):.4g}")
    print(f"vb_lo_output_ua = {abs(float(point[f'@n.{PROBE}.xmloout.nsg13_hv_pmos[ids]'])) * 1e6:.4g}")

    forward, back = f"v({PROBE}.loop_forward)", f"v({PROBE}.lo_fold)"
    current = f"i(v.{PROBE}.vloop)"
    voltage = read_wrdata(folder / "loop_voltage.txt", [forward, back], complex_names=[forward, back])
    injected = read_wrdata(folder / "loop_current.txt", [current], complex_names=[current])
    freq = voltage["x"].real
    if len(injected["x"]) != len(freq) or not (injected["x"].real == freq).all():
        raise SystemExit("the two sweeps have different frequencies")

    # The fold node delivers -i(Vloop) into the break point
    loop = injection_loop_gain(voltage[forward], voltage[back], -injected[current])
    margin, crossing = phase_margin_deg(freq, loop)
    print(f"vb_lo_pm_deg = {margin:.4g}")
    print(f"vb_lo_crossover_mhz = {crossing / 1e6:.4g}")
    print(f"vb_lo_dc_loop_gain_db = {20 * math.log10(abs(loop[0])):.4g}")


if __name__ == "__main__":
    main()
