import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from rutmix.spice_data import read_wrdata

# Target re + 1/gm of Q1, read from the rx bench's sweep at tt, code 8 (schematic).
# The temperature law is flat until the corner runs give it a slope.
R_TARGET_300K = 12.50
R_TARGET_EXPONENT = 0.0

CODES = 16
# Q1 carries 6 mA of the 10 mA into vdd_lna at code 8.
Q1_SHARE = 0.6
KELVIN_OFFSET = 273.15


@dataclass(frozen=True)
class TrimResult:
    code: int
    clipped: bool
    target: float
    readings: tuple


def _sweep_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if array.shape != (CODES,):
        raise ValueError(f"{name} must hold {CODES} values, one a code, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def check_sweep(current, vbe):
    """Raise ValueError unless the sweep is 16 finite, positive, rising currents and 16 finite Vbe."""
    current = _sweep_array("current", current)
    vbe = _sweep_array("vbe", vbe)
    if np.any(current <= 0):
        raise ValueError("current into vdd_lna must be positive at every code")
    if not np.all(np.diff(current) > 0):
        raise ValueError("current into vdd_lna must rise strictly with code")
    return current, vbe


def incremental_resistance(current, vbe, share=Q1_SHARE):
    """dVbe/dI of Q1 per code, which is its re + 1/gm.

    Central differences inside, one-sided differences at codes 0 and 15.
    """
    current = np.asarray(current, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if current.shape != vbe.shape or current.ndim != 1 or len(current) < 3:
        raise ValueError("current and vbe must be equal 1-D sequences of at least 3 codes")
    if not 0 < share <= 1:
        raise ValueError(f"Q1 share must lie in (0, 1], got {share}")
    q1_current = share * current

    resistance = np.empty_like(q1_current)
    resistance[1:-1] = (vbe[2:] - vbe[:-2]) / (q1_current[2:] - q1_current[:-2])
    resistance[0] = (vbe[1] - vbe[0]) / (q1_current[1] - q1_current[0])
    resistance[-1] = (vbe[-1] - vbe[-2]) / (q1_current[-1] - q1_current[-2])
    if not np.all(np.isfinite(resistance) & (resistance > 0)):
        raise ValueError(f"re + 1/gm must be positive at every code, got {resistance}")
    return resistance


def target_resistance(temp_c):
    """Design target of re + 1/gm at temp_c in degrees Celsius."""
    temp_c = float(temp_c)
    kelvin = temp_c + KELVIN_OFFSET
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not physical")
    return R_TARGET_300K * (kelvin / 300.0) ** R_TARGET_EXPONENT


def pick_code(readings, target):
    """The code whose reading is nearest to target, as a TrimResult.

    Readings must be strictly monotonic, rising or falling with code. The
    result is clipped when target lies more than half an end step beyond
    either end, and its code is then that end's. An exact tie goes to the
    lower code.
    """
    readings = np.asarray(readings, dtype=float)
    target = float(target)
    if readings.ndim != 1 or len(readings) < 2:
        raise ValueError("need at least 2 readings")
    if not (np.all(np.isfinite(readings)) and math.isfinite(target)):
        raise ValueError("readings and target must be finite")
    steps = np.diff(readings)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"readings must be strictly monotonic with code, got {readings}")

    code = int(np.argmin(np.abs(readings - target)))

    # Distance beyond each end, counted outwards along that end's step
    low_step = readings[0] - readings[1]
    high_step = readings[-1] - readings[-2]
    beyond_low = (target - readings[0]) * np.sign(low_step)
    beyond_high = (target - readings[-1]) * np.sign(high_step)
    clipped = bool(beyond_low > abs(low_step) / 2 or beyond_high > abs(high_step) / 2)

    return TrimResult(code=code, clipped=clipped, target=target,
                      readings=tuple(float(value) for value in readings))


def trim(current, vbe, temp_c):
    """Trim code from a 16-code sweep of the vdd_lna current and Q1's Vbe."""
    current, vbe = check_sweep(current, vbe)
    readings = incremental_resistance(current, vbe)
    return pick_code(readings, target_resistance(temp_c))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rutmix.trim",
        description="Pick the LNA trim code from a wrdata sweep of current and vbe against code.",
    )
    parser.add_argument("sweep", help="wrdata file of the vectors current and vbe, x = code 0..15")
    parser.add_argument("temp_c", type=float, help="temperature in degrees Celsius")
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.sweep, ["current", "vbe"])
        if not np.array_equal(data["x"], np.arange(CODES)):
            raise ValueError(f"scale must be the codes 0..{CODES - 1}, got {data['x']}")
        result = trim(data["current"], data["vbe"], arguments.temp_c)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    print(f"trim_clipped = {int(result.clipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
