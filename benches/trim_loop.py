"""trim_loop bench: the trim search in Icarus closes its loop on the bias cell, the LNA and the
trim comparator, then the chain runs at the code that it found."""
import shutil
import subprocess

import numpy as np

from chain import ROOT, Run, trim_cells, trim_sweep
from rx import RF_DBM, chain
from rutmix.measure import conversion_gain_db, emf_peak
from rutmix.settling import phases, settle_time
from rutmix.trim import trim

CLOCK_PERIOD = 20e-9
EDGE = 0.5e-9
SETTLE_CYCLES = 20
RELEASE_CYCLES = 2
TRIALS = 4
SUPPLY_RAMP = 20e-9
RESET_RELEASE = 200e-9
START = 600e-9
SEARCH_SOURCES = [ROOT / "rtl/trim_search.sv", ROOT / "benches/trim_loop_top.sv"]
IMAGE = "trim_loop.vvp"
WAVES = ["v(sense)", "v(target)", "v(target_tap)", "v(far_top)", "v(auto_zero)",
         "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)"]
# A code is worth 0.34 mV or more of comparator input on the search's path at tt, ss_cold and
# ff_hot, so settling to 20 uV holds every decision to a twentieth of a code
SETTLE_TOLERANCE = 20e-6


def compile_search(run):
    """The search and its wrapper compiled for d_cosim in the run folder."""
    if shutil.which("iverilog") is None:
        raise SystemExit("missing tool: iverilog")
    command = ["iverilog", "-g2012", "-Wall", "-s", "trim_loop_top",
               f"-Ptrim_loop_top.SETTLE_CYCLES={SETTLE_CYCLES}", "-o", IMAGE, *map(str, SEARCH_SOURCES)]
    result = subprocess.run(command, cwd=run.dir, capture_output=True, text=True)
    (run.dir / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")


def circuit_lines(run):
    """The cells that the trim drives and reads with the comparator, without supplies or trim drive."""
    return trim_cells(run) + [
        "Xcomparator vdd vdd_ctrl 0 sense target target_tap far_top auto_zero higher trim_comparator",
    ]


def sweep_lines(run):
    """The same cells with the search idle, for the routine's sweep."""
    return circuit_lines(run) + [f"Vctrl vdd_ctrl 0 {run.vdd_ctrl:g}", "Rzero auto_zero vdd_ctrl 1k",
                                 "Rfar far_top 0 1k"]


def loop_lines(run, stop):
    """The cells with the search and its bridges, from a supply ramp."""
    ctrl = run.vdd_ctrl
    lines = circuit_lines(run) + [
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {run.vdd:g})",
        f"Vlna vdd_lna 0 pwl(0 0 {SUPPLY_RAMP:g} {run.vdd:g})",
        f"Vctrl vdd_ctrl 0 pwl(0 0 {SUPPLY_RAMP:g} {ctrl:g})",

        # clock, reset and start with real edges
        f"Vclock clock 0 pulse(0 {ctrl:g} 0 {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})",
        f"Vreset reset_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {ctrl:g})",
        f"Vstart start 0 pwl(0 0 {START:g} 0 {START + EDGE:g} {ctrl:g} "
        f"{START + 2 * CLOCK_PERIOD:g} {ctrl:g} {START + 2 * CLOCK_PERIOD + EDGE:g} 0)",
        f"Vself self_trim 0 {ctrl:g}",
        f".model to_logic adc_bridge in_low={ctrl / 2:g} in_high={ctrl / 2:g}",
        f".model to_pins dac_bridge out_low=0 out_high={ctrl:g} t_rise={EDGE:g} t_fall={EDGE:g}",
        "Ain [clock reset_n start higher self_trim] [d_clock d_reset_n d_start d_higher d_self] to_logic",
        "Asearch [d_clock d_reset_n d_start d_higher d_self] "
        "[d_trim3 d_trim2 d_trim1 d_trim0 d_done d_auto_zero d_far_top] search",
        f".model search d_cosim simulation=\"ivlng\" sim_args=[\"{IMAGE}\"]",
        "Aout [d_trim3 d_trim2 d_trim1 d_trim0 d_done d_auto_zero d_far_top] "
        "[trim3 trim2 trim1 trim0 done auto_zero far_top] to_pins",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(done) v(higher) " + " ".join(WAVES),
        f"tran 1n {stop:g} uic",
        "wrdata waves.txt " + " ".join(WAVES),
    ]
    for pin in ("trim0", "trim1", "trim2", "trim3", "done"):
        lines.append(f"meas tran {pin}_end find v({pin}) at={stop:g}")
    lines.append(f"meas tran done_at when v(done)={ctrl / 2:g} rise=1")
    lines += ["echo $&trim0_end $&trim1_end $&trim2_end $&trim3_end $&done_end $&done_at > loop.txt", ".endc"]
    return lines


def settling(run, start, stop):
    """Worst settling of the comparator's input over the far phases, up to the fall of
    auto_zero, and over the trial phases, in seconds."""
    waves = run.data("waves", WAVES)
    time = waves["x"]
    half = run.vdd_ctrl / 2
    top = waves["v(far_top)"] > half
    selected = waves["v(sense)"] - np.where(top, waves["v(target_tap)"], waves["v(target)"])
    code = sum((waves[f"v(trim{bit})"] > half).astype(int) << bit for bit in range(4))
    zeroing = waves["v(auto_zero)"] > half
    far, trial = [], []
    for begin, end, _ in phases(time, code, start, stop):
        inside = (time > begin) & (time < end)
        if not inside.any():
            raise SystemExit(f"loop: no sample inside the phase from {begin:g} to {end:g} s")
        falls = np.nonzero(inside & ~zeroing)[0]
        # each window stops two edges short of the next switching, which the record holds mid-edge
        if zeroing[inside][0] and len(falls):
            far.append(settle_time(time, selected, begin, time[falls[0]] - 2 * EDGE, SETTLE_TOLERANCE))
        elif not zeroing[inside].any():
            trial.append(settle_time(time, selected, begin, end - 2 * EDGE, SETTLE_TOLERANCE))
    if len(far) != TRIALS or len(trial) != TRIALS:
        raise SystemExit(f"loop: found {len(far)} far and {len(trial)} trial phases, not {TRIALS} each")
    return max(far), max(trial)


def main():
    run = Run()

    # The routine's code from a sweep of the same cells, since a mismatch sample draws its
    # devices in netlist order and the whole chip would draw Q1 apart from the loop's
    picked = trim(trim_sweep(run, circuit=sweep_lines(run)))

    # the search on transistors
    compile_search(run)
    trial = (2 * SETTLE_CYCLES + RELEASE_CYCLES) * CLOCK_PERIOD
    stop = START + (TRIALS * trial) + 10 * CLOCK_PERIOD
    run.simulate("loop", loop_lines(run, stop))
    values = (run.dir / "loop.txt").read_text().split()
    if len(values) != 6:
        raise SystemExit(f"loop: expected 6 values, read {values}")
    levels = [float(value) for value in values]
    half = run.vdd_ctrl / 2
    if levels[4] < half:
        raise SystemExit("loop: the search did not raise done")
    code = sum(1 << bit for bit in range(4) if levels[bit] > half)
    far_settle, trial_settle = settling(run, START, levels[5])

    # the chain at the code that the chip found
    gain = conversion_gain_db(chain(run, code, True)["out"], emf_peak(RF_DBM))

    print(f"routine_code = {picked.code}")
    print(f"loop_code = {code}")
    print(f"search_us = {(levels[5] - START) * 1e6:.4g}")
    print(f"far_settle_ns = {far_settle * 1e9:.4g}")
    print(f"trial_settle_ns = {trial_settle * 1e9:.4g}")
    print(f"code_error = {code - picked.code}")
    print(f"loop_gain_db = {gain:.4g}")


if __name__ == "__main__":
    main()
