"""Deck builder and ngspice runner shared by the command benches."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rutmix.measure import emf_peak  # noqa: E402
from rutmix.spice_data import log_failures, read_wrdata  # noqa: E402
from rutmix.trim import READINGS, read_sweep_table, trim  # noqa: E402

RF_FREQ = 60e9
LO_FREQ = 55e9
IF_FREQ = 5e9
RECORD = 200e-12
LO_EMF = 0.632
# Antenna pad, a 4.4 um square kit MIM of 30 fF, unless a corner sets pad_side
PAD_SIDE = os.environ.get("SIGNOFF_PAD_SIDE", "4.4e-6")
SWEEP_RAMP = 20e-9
SWEEP_SETTLE = 400e-9
# The on-chip law reads Q1's base against the target to a few tens of microvolts, which a code
# reaches within 200 ns. With RF and LO off a 1 ns step reads the same values as 0.2 ns.
SWEEP_HOLD = 200e-9
SWEEP_STEP = 1e-9
# A drive step is held for three records and its tones are read in each. The IF tank
# settles by a fixed ratio a record, so the three readings give where it settles. Windows
# a fraction of an IF period apart would not, since each holds a different share of the
# step's image at twice the IF.
STEP_RECORDS = 3


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def chip_lines(header, netlist, code, gain_hi, vdd_ctrl):
    """The chip, its pad, IF load, control drive and the source resistors, without the sources."""
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/passives.spice",
        f".include {ROOT}/spice/rutmix.spice",
        "Vdd vdd 0 {vdd}",
        "Vlna vdd_lna 0 {vdd}",
        "Xchip rf_in lo_in if_p if_n trim0 trim1 trim2 trim3 gain_hi auto_zero far_top higher vdd_lna vdd vdd_ctrl 0 rutmix",
        "Rif if_p if_n 100",
        f"XCpad rf_in 0 cap_cmim w={PAD_SIDE} l={PAD_SIDE} m=1",
        "Rrf rf_src rf_in 50",
        "Rlo lo_src lo_in 50",
    ]
    for k, bit in enumerate(bits):
        lines += [f"Vtrim{k} trim{k}_drive 0 {bit * vdd_ctrl:g}", f"Rtrim{k} trim{k}_drive trim{k} 1k"]
    lines += [f"Vgain gain_drive 0 {int(gain_hi) * vdd_ctrl:g}", "Rgain gain_drive gain_hi 1k"]

    # search pins idle, the comparator resting in auto-zero
    lines += [f"Vctrl vdd_ctrl 0 {vdd_ctrl:g}", "Rzero auto_zero vdd_ctrl 1k", "Rfar far_top 0 1k"]
    return lines


class Run:
    """One corner's run folder, as signoff hands it to a command bench.

    schematics names cells that the configuration does not list, whose
    schematic netlists from build/ join signoff's netlist.
    """

    def __init__(self, schematics=()):
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                               "SIGNOFF_TEMP", "SIGNOFF_VDD_CTRL") if not os.environ.get(k)]
        if missing:
            raise SystemExit("bench needs " + ", ".join(missing) + " from signoff")
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd_ctrl = float(os.environ["SIGNOFF_VDD_CTRL"])
        osdi_dir = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = [f"osdi '{osdi_dir / name}'" for name in OSDI] + ["set num_threads=1"]
        (self.dir / ".spiceinit").write_text("\n".join(lines) + "\n")
        if schematics:
            self.netlist = self.with_schematics(schematics)

    def with_schematics(self, cells):
        lines = [f".include {self.netlist}"]
        for cell in cells:
            path = ROOT / "build" / f"{cell}.spice"
            if not path.is_file():
                raise SystemExit(f"no schematic netlist {path}: run make netlists")
            lines.append(f".include {path}")
        combined = self.dir / "cells_with_schematics.spice"
        combined.write_text("\n".join(lines) + "\n")
        return str(combined)

    def chip(self, code, gain_hi, rf_dbm=None, lo_on=True, rf_freq=RF_FREQ, lo_freq=LO_FREQ, ramp=RECORD):
        """The chip with its sources, pad, control drive and IF load."""
        lines = chip_lines(self.header, self.netlist, code, gain_hi, self.vdd_ctrl)

        # Envelopes ramp over whole periods of both tones (one record at 60 and 55 GHz), so both start clean
        if rf_dbm is None:
            lines.append("Vrf rf_src 0 dc 0 ac 1")
        else:
            amplitude = emf_peak(rf_dbm)
            lines.append(f"Brf rf_src 0 v = {amplitude:.6g}*min(time/{ramp:g},1)*sin(2*pi*{rf_freq:g}*time)")
        if lo_on:
            lines.append(f"Blo lo_src 0 v = {LO_EMF:g}*min(time/{ramp:g},1)*sin(2*pi*{lo_freq:g}*time)")
        else:
            lines.append("Vlo lo_src 0 0")
        return lines

    def simulate(self, name, lines):
        """Run one deck in the run folder; any ngspice error voids the bench."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* rutmix {name}\n" + "\n".join(lines) + "\n.end\n")
        log = self.dir / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        text = result.stdout + result.stderr
        failed = log_failures(text)
        if result.returncode != 0 or failed:
            sys.stdout.write("\n".join(failed[:20]) + "\n")
            raise SystemExit(f"ngspice failed in {name}, see {log}")
        return log

    def data(self, name, vectors, complex_names=()):
        return read_wrdata(self.dir / f"{name}.txt", vectors, complex_names=complex_names)


def trim_cells(run):
    """The cells that the trim drives and reads, RF and LO off, without supplies, trim drive or
    comparator. Benches that compare runs of these cells under mismatch keep this order, since
    ngspice draws a sample's devices in netlist order."""
    return [
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {ROOT}/spice/passives.spice",
        f".include {ROOT}/spice/rutmix.spice",

        # LNA with its pad and a quiet 50 ohm source, and the balun primary as its load
        "Xfront rf_in lna_out vdd_lna 0 vb_q1 vb_q3 twin sense lna_front",
        "XCpad rf_in 0 cap_cmim w=4.4u l=4.4u m=1",
        "Rrf rf_in 0 50",
        "Xfeed lna_out vdd_lna coil l=175p f=60g",

        # bias cell in the high range, its mixer and IF references loaded as in the chain
        "Xbias vdd 0 trim0 trim1 trim2 trim3 gain_hi vb_q1 vb_q3 vdd_lna twin i_rf i_lo i_if vb_lo "
        "target target_tap bias",
        f"Vgain gain_hi 0 {run.vdd_ctrl:g}",
        "XQrf i_rf i_rf 0 0 npn13G2 Nx=1",
        "XMlo i_lo i_lo 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1",
        "XMif i_if i_if 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1",
        "XRlo vb_lo 0 0 rppd w=0.5e-6 l=20e-6 b=0 m=1",
    ]


# Q1's Vce gives the law its self-heating term
SWEEP_READINGS = {
    "current": "-i(Vlna)",
    "vbe": "v(xchip.xfront.b1) - v(xchip.xfront.e1)",
    "vce": "v(xchip.xfront.xlna.n1) - v(xchip.xfront.e1)",
    "supply": "v(vdd_lna)",
    "base": "v(xchip.xfront.b1)",
    "target": "v(xchip.target)",
    "target_tap": "v(xchip.target_tap)",
}
assert tuple(SWEEP_READINGS) == READINGS


def trim_sweep(run, extra=None, circuit=None):
    """All 16 codes in one transient after a supply ramp and a settling time, read at the end of each hold.

    extra maps more column names to ngspice expressions; device vectors (@...[...]) among
    them are saved as well as the nodes. circuit, in place of the whole chip, is a deck's
    lines with the LNA and bias cell instantiated at the top level and with neither the
    supplies nor the trim sources, which the sweep adds.
    """
    readings = dict(SWEEP_READINGS, **(extra or {}))
    if circuit is None:
        lines = run.chip(code=0, gain_hi=True, lo_on=False)
        lines = [line for line in lines if not line.startswith(("Vdd ", "Vlna ", "Vtrim"))]
    else:
        # the same readings one level up
        readings = {name: expression.replace("xchip.", "") for name, expression in readings.items()}
        lines = list(circuit) + [f"Rtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in range(4)]
    lines += [f"Vdd vdd 0 pwl(0 0 {SWEEP_RAMP:g} {{vdd}})", f"Vlna vdd_lna 0 pwl(0 0 {SWEEP_RAMP:g} {{vdd}})"]
    for bit in range(4):
        points = ["0 0"]
        for code in range(16):
            level = ((code >> bit) & 1) * run.vdd_ctrl
            start = SWEEP_SETTLE + code * SWEEP_HOLD
            points.append(f"{start + 0.2e-9:g} {level:g}")
            points.append(f"{start + SWEEP_HOLD:g} {level:g}")
        lines.append(f"Vtrim{bit} trim{bit}_drive 0 pwl({' '.join(points)})")
    samples = [SWEEP_SETTLE + (code + 1) * SWEEP_HOLD - 1e-9 for code in range(16)]
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
    ]
    devices = sorted(set(re.findall(r"@[\w.]+\[\w+\]", " ".join(readings.values()))))
    if devices:
        lines.append("save all " + " ".join(devices))
    lines.append(f"tran {SWEEP_STEP:g} {SWEEP_SETTLE + 16 * SWEEP_HOLD:g} uic")
    for name, expression in readings.items():
        lines.append(f"let {name} = {expression}")
    for code, at in enumerate(samples):
        for name in readings:
            lines.append(f"meas tran {name}{code} find {name} at={at:g}")
    lines.append("echo code " + " ".join(readings) + " > sweep.txt")
    for code in range(16):
        values = " ".join(f"$&{name}{code}" for name in readings)
        lines.append(f"echo {code} {values} >> sweep.txt")
    lines += [".endc"]
    run.simulate("sweep", lines)
    return read_sweep_table(run.dir / "sweep.txt")


def trimmed_code(run):
    """Sweep, pick and report the trim code, as every trimmed bench does for itself."""
    readings = trim_sweep(run)
    picked = trim(readings)
    print(f"trim_code = {picked.code}")
    print(f"trim_clipped = {int(picked.clipped)}")
    print(f"lna_current_ma = {readings['current'][picked.code] * 1e3:.4g}")
    return picked.code
