import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 16
READINGS = ("current", "vbe", "vce", "supply", "base", "target", "target_tap")

# The far code of each trial, and the trials that read the target's tap against it
TOP_TRIALS = range(0, 9)
FAR_BOTTOM = 0
FAR_TOP = 15

# DAC law: Q1's current grows by DAC_RATIO a code, and the rest of the vdd_lna current
# does not move with the code. DAC_RATIO is the bias cell's dac_ratio.
DAC_RATIO = 1.1204

# Q1's own heating, from the kit's npn13G2: Vbe falls by KAPPA for each kelvin
# and the junction rises by THERMAL_RESISTANCE for each watt of Q1's four Nx=1 units, each
# 3.26 K/mW (4/Nx)^0.9 at a quarter of the current.
KAPPA = 1.3e-3
THERMAL_RESISTANCE = 2.84e3

BOLTZMANN_OVER_CHARGE = 8.617333e-5
KELVIN_OFFSET = 273.15

# Law fitted on the training set of the crossings record: the trimmed code is the first whose
# 1/gm + WEIGHT * r_series falls to the target. The target is TARGET_OHM at the typical
# resistor corner and follows the kit resistor, which the sweep shows as Vt over Q1's
# code-0 current, to the power RESISTOR_EXPONENT.
TARGET_OHM = 47.3
WEIGHT = 3.6
RESISTOR_EXPONENT = 0.25
KIT_RESISTOR_TYPICAL = 21.82


@dataclass(frozen=True)
class TrimResult:
    code: int
    clipped: bool
    target: float
    readings: tuple


def check_sweep(readings):
    """The sweep as arrays, or ValueError unless every reading holds 16 finite values,
    the current rises strictly and Q1's Vce and the supply are positive."""
    if not isinstance(readings, dict):
        raise ValueError("sweep must map reading names to 16 values")
    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise ValueError(f"sweep lacks {', '.join(missing)}")
    arrays = {}
    for name in READINGS:
        try:
            array = np.asarray(readings[name], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} must be numeric") from None
        if array.shape != (CODES,):
            raise ValueError(f"{name} must hold {CODES} values, one a code, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not finite")
        arrays[name] = array
    if np.any(arrays["current"] <= 0) or not np.all(np.diff(arrays["current"]) > 0):
        raise ValueError("current into vdd_lna must be positive and rise strictly with code")
    if np.any(arrays["vce"] <= 0) or np.any(arrays["supply"] <= 0):
        raise ValueError("Q1's Vce and the supply must be positive")
    return arrays


def q1_current(current):
    """Q1's share of the vdd_lna current at each code, from a least-squares fit of a fixed
    current plus a geometric one that grows by DAC_RATIO a code."""
    current = np.asarray(current, dtype=float)
    geometric = DAC_RATIO ** np.arange(len(current))
    basis = np.column_stack([np.ones(len(current)), geometric])
    scale = np.linalg.lstsq(basis, current, rcond=None)[0][1]
    if not scale > 0:
        raise ValueError("current does not rise with code")
    return scale * geometric


def junction_temperature(temp_c, vce, collector):
    kelvin = float(temp_c) + KELVIN_OFFSET
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not physical")
    return kelvin + THERMAL_RESISTANCE * np.asarray(vce) * np.asarray(collector)


def series_resistance(vbe, vce, collector, temp_c):
    """Q1's emitter and base resistance, from Vbe at the two ends of the sweep.

    The span less the diode's Vt ln(I15/I0) at the ambient temperature leaves the
    resistive drop, once the drop of Vbe with the junction's own heating is added back.
    """
    junction_temperature(temp_c, vce, collector)
    thermal = BOLTZMANN_OVER_CHARGE * (float(temp_c) + KELVIN_OFFSET)
    heating = KAPPA * THERMAL_RESISTANCE * (vce[-1] * collector[-1] - vce[0] * collector[0])
    span = vbe[-1] - vbe[0] - thermal * math.log(collector[-1] / collector[0]) + heating
    resistance = span / (collector[-1] - collector[0])
    if not resistance > 0:
        raise ValueError(f"series resistance must be positive, got {resistance:.3g} ohm")
    return resistance


def law_readings(readings, temp_c):
    """1/gm + WEIGHT * r_series of Q1 at each code, falling with code."""
    sweep = check_sweep(readings)
    collector = q1_current(sweep["current"])
    kelvin = junction_temperature(temp_c, sweep["vce"], collector)
    inverse_gm = BOLTZMANN_OVER_CHARGE * kelvin / collector
    resistance = series_resistance(sweep["vbe"], sweep["vce"], collector, temp_c)
    return inverse_gm + WEIGHT * resistance


def kit_resistor(readings, temp_c):
    """The DAC's kit resistor as the sweep shows it: Vt at the ambient temperature over
    Q1's code-0 current, in ohm. The DAC's unit is Vt ln 8 over an rppd."""
    sweep = check_sweep(readings)
    collector = q1_current(sweep["current"])
    kelvin = float(temp_c) + KELVIN_OFFSET
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not physical")
    return BOLTZMANN_OVER_CHARGE * kelvin / collector[0]


def law_target(readings, temp_c):
    """The law's target for this sweep, in ohm."""
    ratio = kit_resistor(readings, temp_c) / KIT_RESISTOR_TYPICAL
    return TARGET_OHM * ratio ** RESISTOR_EXPONENT


def falling_readings(readings, target):
    """Readings as an array and the target as a number, or ValueError unless there are at
    least 2 finite readings that fall strictly with code and a finite target."""
    readings = np.asarray(readings, dtype=float)
    target = float(target)
    if readings.ndim != 1 or len(readings) < 2:
        raise ValueError("need at least 2 readings")
    if not (np.all(np.isfinite(readings)) and math.isfinite(target)):
        raise ValueError("readings and target must be finite")
    if not np.all(np.diff(readings) < 0):
        raise ValueError(f"readings must fall strictly with code, got {readings}")
    return readings, target


def first_crossing(readings, target):
    """The first code whose reading falls to target or below, as a TrimResult.

    Readings must fall strictly with code. With no crossing the code is 15, and with a
    crossing at code 0 it is 0. Either is clipped when the target lies more than half
    that end's step beyond it.
    """
    readings, target = falling_readings(readings, target)

    crossed = np.nonzero(readings <= target)[0]
    code = int(crossed[0]) if len(crossed) else len(readings) - 1

    low_step = readings[0] - readings[1]
    high_step = readings[-2] - readings[-1]
    clipped = bool(target - readings[0] > low_step / 2 or readings[-1] - target > high_step / 2)
    return TrimResult(code=code, clipped=clipped, target=target,
                      readings=tuple(float(value) for value in readings))


def crossing_code(readings, target):
    """The code, as a real number, where readings that fall strictly with code reach target.

    Linear between the two codes around the crossing, and extrapolated from the end
    pair where the target lies beyond either end.
    """
    readings, target = falling_readings(readings, target)
    below = np.nonzero(readings <= target)[0]
    upper = int(below[0]) if len(below) else len(readings) - 1
    upper = max(upper, 1)
    return upper - 1 + (readings[upper - 1] - target) / (readings[upper - 1] - readings[upper])


def far_code(trial):
    """The code that the comparator is auto-zeroed at before it reads this trial."""
    if not 0 <= trial < CODES:
        raise ValueError(f"trial code {trial} lies outside 0..{CODES - 1}")
    return FAR_TOP if trial in TOP_TRIALS else FAR_BOTTOM


def comparator_inputs(readings):
    """Q1's base less the target and less its tap, at each code, in volts."""
    sweep = check_sweep(readings)
    return sweep["base"] - sweep["target"], sweep["base"] - sweep["target_tap"]


def trial_decisions(readings):
    """At each trial code, whether Q1's chord resistance to the far code still lies above the
    target, as the comparator and the search decide it.

    The comparator stores X = base - target at the far code and flags the trial code when X
    has risen from there. Against code 0 a rise means that Q1's chord is above the target.
    Against code 15 the current falls, so a rise means the chord is below it.
    """
    on_target, on_tap = comparator_inputs(readings)
    decisions = []
    for trial in range(CODES):
        far = far_code(trial)
        top = trial in TOP_TRIALS
        inputs = on_tap if top else on_target
        higher = bool(inputs[trial] > inputs[far])
        decisions.append(higher != top)
    return tuple(decisions)


def search_code(above):
    """The code that the successive-approximation search finds from its trial decisions."""
    if len(above) != CODES:
        raise ValueError(f"need {CODES} trial decisions, got {len(above)}")
    code = 0
    for bit in (8, 4, 2, 1):
        if above[code | (bit - 1)]:
            code |= bit
    return code


def trim(readings):
    """Trim code from a 16-code sweep, by the law that the chip's comparator decides.

    The code is clipped at 15 when code 15 still reads above the target, and at 0 when
    code 0 already reads below it.
    """
    above = trial_decisions(readings)
    code = search_code(above)
    clipped = (code == CODES - 1 and above[-1]) or (code == 0 and not above[0])
    return TrimResult(code=code, clipped=bool(clipped), target=float("nan"), readings=above)


def read_sweep_table(path):
    """The table that the sweep writes: a header 'code' plus reading names, then 16 rows.
    Lines that start with # are comments."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read sweep table {path}: {error}") from None
    if not lines or lines[0][:1] != ["code"]:
        raise ValueError(f"sweep table {path} has no header")
    names = lines[0][1:]
    if len(set(names)) != len(names) or not names:
        raise ValueError(f"sweep table {path} has bad columns {names}")
    rows = lines[1:]
    if len(rows) != CODES or any(len(row) != len(names) + 1 for row in rows):
        raise ValueError(f"sweep table {path} does not hold {CODES} full rows")
    try:
        values = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise ValueError(f"sweep table {path} holds a value that is not a number") from None
    if not np.array_equal(values[:, 0], np.arange(CODES)):
        raise ValueError(f"sweep table {path} must list the codes 0..{CODES - 1} in order")
    return {name: values[:, k + 1] for k, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rutmix.trim",
        description="Pick the LNA trim code from the sweep table that the benches write.",
    )
    parser.add_argument("sweep", help="sweep table: code and the readings, one row a code")
    arguments = parser.parse_args(argv)

    try:
        result = trim(read_sweep_table(arguments.sweep))
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    print(f"trim_clipped = {int(result.clipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
