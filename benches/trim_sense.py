"""trim_sense bench: the trim comparator's decision error on transistors, in codes, at the trial
that decides the routine's code."""
import numpy as np

from chain import Run, trim_cells
from rutmix.trim import CODES, READINGS, TOP_TRIALS, read_sweep_table, trim
from rutmix.trim_sense import (
    comparator_error,
    decision_error_codes,
    decisive_trial,
    first_crossing,
    ramp_level,
)

EDGE = 0.5e-9
# The search's phases: far code with auto-zero, release, trial
RELEASE_AT = 400e-9
TRIAL_AT = RELEASE_AT + 40e-9
# The code on the pins when a search starts
RESET_CODE = 8
# The series source holds its lowest level while the trial code settles, then ramps up and back down
RAMP_DELAY = 200e-9
RAMP_TIME = 300e-9
RAMP_MIN = 3e-3
STOP = TRIAL_AT + RAMP_DELAY + 2 * RAMP_TIME + 20e-9
TIME_STEP = 2e-9

SWEEP_READINGS = {
    "current": "-i(Vlna)",
    "vbe": "v(xfront.b1) - v(xfront.e1)",
    "vce": "v(xfront.xlna.n1) - v(xfront.e1)",
    "supply": "v(vdd_lna)",
    "base": "v(xfront.b1)",
    "target": "v(target)",
    "target_tap": "v(target_tap)",
}
assert tuple(SWEEP_READINGS) == READINGS


def cell_lines(run, sources):
    """The LNA and the bias cell as the trim drives them, RF and LO off, with the given sources."""
    ctrl = run.vdd_ctrl
    return trim_cells(run) + [
        f"Vdd vdd 0 {run.vdd:g}",
        f"Vlna vdd_lna 0 {run.vdd:g}",
        f"Vctrl vdd_ctrl 0 {ctrl:g}",
        *sources,

        # Some Newton steps of the code sweep cut a device off and left a node with no path,
        # such as sense behind its isolating rppd. 1 Tohm from every node to ground keeps the
        # matrix regular and draws under 1 pA a node.
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]


def dc_readings(run):
    """The routine's readings at the 16 codes, from one DC sweep of a code source that the trim
    pins decode, so that each code starts from its neighbour's solution.

    The comparator is left out, since its inputs draw no DC current, and with it in auto-zero
    one mismatch sample at ff_hot found no operating point at code 4.
    """
    ctrl = run.vdd_ctrl
    sources = ["Vcode code 0 0"]

    # a quarter code of offset keeps floor() clear of the solver's rounding
    for bit in range(4):
        sources.append(f"Btrim{bit} trim{bit} 0 v = {ctrl:g} * (floor((v(code) + 0.25) / {2 ** bit}) "
                       f"- 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)}))")
    lines = cell_lines(run, sources) + [
        ".control",
        "set numdgt=10",
        f"dc Vcode 0 {CODES - 1} 1",
    ]
    lines += [f"let {name} = {expression}" for name, expression in SWEEP_READINGS.items()]
    lines += ["let code_level = v(code)", "wrdata sweep.txt code_level " + " ".join(READINGS), ".endc"]
    run.simulate("readings", lines)

    # the sweep as the routine's table
    data = run.data("sweep", ["code", *READINGS])
    if data["code"].shape != (CODES,) or not np.allclose(data["code"], np.arange(CODES), rtol=0, atol=1e-9):
        raise SystemExit(f"readings: the sweep did not step through codes 0 to {CODES - 1}")
    table = ["code " + " ".join(READINGS)]
    table += [f"{code} " + " ".join(f"{data[name][code]:.10g}" for name in READINGS) for code in range(CODES)]
    (run.dir / "readings.txt").write_text("\n".join(table) + "\n")
    return read_sweep_table(run.dir / "readings.txt")


def ramp_points(center, amplitude):
    """The series source's (time, level) points: zero through the far code and the release,
    then center - amplitude from the trial code on, up to center + amplitude and back."""
    low, high = center - amplitude, center + amplitude
    start = TRIAL_AT + RAMP_DELAY
    return [(0.0, 0.0), (TRIAL_AT, 0.0), (TRIAL_AT + EDGE, low), (start, low),
            (start + RAMP_TIME, high), (start + 2 * RAMP_TIME, low), (STOP, low)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def decision_lines(run, decisive, points):
    """The search's phases at the decisive trial, from an operating point at the code before it
    with the comparator in auto-zero, and the series source ramping through the trial."""
    ctrl = run.vdd_ctrl
    if decisive.previous is None:
        before, before_top = RESET_CODE, False
    else:
        before, before_top = decisive.previous, decisive.previous in TOP_TRIALS

    def pin(level_before, level_far, level_trial):
        return pwl([(0, level_before), (EDGE, level_far), (TRIAL_AT, level_far), (TRIAL_AT + EDGE, level_trial)])

    # the comparator's target pins, comparator_target and comparator_tap, reach the bias cell through sources
    sources = [
        "Xcomparator vdd vdd_ctrl 0 sense comparator_target comparator_tap far_top auto_zero higher "
        "trim_comparator",
        f"Vzero auto_zero 0 {pwl([(0, ctrl), (RELEASE_AT, ctrl), (RELEASE_AT + EDGE, 0)])}",
        f"Vfar far_top 0 {pin(before_top * ctrl, decisive.on_tap * ctrl, decisive.on_tap * ctrl)}",
    ]
    for bit in range(4):
        levels = [((code >> bit) & 1) * ctrl for code in (before, decisive.far, decisive.trial)]
        sources.append(f"Vtrim{bit} trim{bit} 0 {pin(*levels)}")

    # the source in series with the selected target, the other tied straight
    if decisive.on_tap:
        sources += [f"Vtap comparator_tap target_tap {pwl(points)}", "Vtarget comparator_target target 0"]
    else:
        sources += [f"Vtarget comparator_target target {pwl(points)}", "Vtap comparator_tap target_tap 0"]

    selected = "target_tap" if decisive.on_tap else "target"
    return cell_lines(run, sources) + [
        ".control",
        f"save v(higher) v(sense) v({selected})",
        f"tran {TIME_STEP:g} {STOP:g}",
        f"let input = v(sense) - v({selected})",
        "wrdata decision.txt v(higher) input",
        ".endc",
    ]


def main():
    run = Run()

    # the routine's code and the trial that decides it
    readings = dc_readings(run)
    code = trim(readings).code
    decisive = decisive_trial(readings)

    # the comparator on the ramp, which spans at least a code either side of the ideal flip
    amplitude = max(RAMP_MIN, 1.5 * decisive.code_step)
    points = ramp_points(decisive.margin, amplitude)
    run.simulate("decision", decision_lines(run, decisive, points))
    wave = run.data("decision", ["higher", "input"])
    time = wave["x"]
    start = TRIAL_AT + RAMP_DELAY
    top = start + RAMP_TIME
    half = run.vdd_ctrl / 2
    levels = np.interp([start, top, STOP], time, wave["higher"])
    try:
        if not (levels[0] > half and levels[1] < half and levels[2] > half):
            raise ValueError(f"higher reads {levels[0]:.3g}, {levels[1]:.3g} and {levels[2]:.3g} V "
                             "at the ramp's start, top and end")
        falls = first_crossing(time, wave["higher"], half, rising=False, start=start)
        rises = first_crossing(time, wave["higher"], half, rising=True, start=top)
    except ValueError as error:
        raise SystemExit(f"decision: higher did not flip within {amplitude * 1e3:.3g} mV of the ideal: {error}")
    flip_up, flip_down = ramp_level(points, [falls, rises])
    error = comparator_error(flip_up, flip_down, decisive.margin)

    # how far the input itself, from the release to the flips, lies from the operating points
    held = np.interp(RELEASE_AT, time, wave["input"])
    trial_input = np.mean(np.interp([falls, rises], time, wave["input"]))
    settling = trial_input - held - decisive.margin

    print(f"routine_code = {code}")
    print(f"decisive_trial = {decisive.trial}")
    print(f"decisive_margin_mv = {decisive.margin * 1e3:.4g}")
    print(f"code_step_mv = {decisive.code_step * 1e3:.4g}")
    print(f"comparator_error_mv = {error * 1e3:.4g}")
    print(f"hysteresis_mv = {(flip_up - flip_down) * 1e3:.4g}")
    print(f"input_settling_mv = {settling * 1e3:.4g}")
    print(f"decision_error_codes = {decision_error_codes(error, decisive.code_step):.4g}")


if __name__ == "__main__":
    main()
