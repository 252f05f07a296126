import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rutmix import trim as trim_module
from rutmix.trim import (
    Q1_SHARE,
    R_TARGET_300K,
    TrimResult,
    check_sweep,
    incremental_resistance,
    main,
    pick_code,
    target_resistance,
    trim,
)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CODES = np.arange(16)
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def lna_sweep(target, temp_c, centre):
    """Sweep of an ideal Q1 whose re and 1/gm are each target / 2 at code `centre`."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    dac = 0.68 + 0.04 * CODES
    current = 2 * thermal / target / Q1_SHARE * dac / dac[centre]
    q1_current = Q1_SHARE * current
    vbe = thermal * np.log(q1_current / 1e-17) + target / 2 * q1_current
    return current, vbe


def write_wrdata(path, current, vbe):
    rows = (f" {code:.8e}  {i:.8e}  {code:.8e}  {v:.8e} " for code, i, v in zip(CODES, current, vbe))
    path.write_text("\n".join(rows) + "\n")
    return path


# Sweep checks

def test_check_sweep_accepts_rising_current():
    current, vbe = lna_sweep(6.0, 27, 8)
    checked_current, checked_vbe = check_sweep(list(current), list(vbe))
    np.testing.assert_array_equal(checked_current, current)
    np.testing.assert_array_equal(checked_vbe, vbe)


def _garbled_sweep(change):
    current, vbe = (list(values) for values in lna_sweep(6.0, 27, 8))
    change(current, vbe)
    return current, vbe


@pytest.mark.parametrize(
    "change",
    [
        lambda i, v: i.pop(),
        lambda i, v: i.append(i[-1] * 1.04),
        lambda i, v: v.pop(),
        lambda i, v: i.__setitem__(7, math.nan),
        lambda i, v: v.__setitem__(3, math.inf),
        lambda i, v: i.__setitem__(9, i[8]),
        lambda i, v: i.reverse(),
        lambda i, v: i.__setitem__(slice(None), [-x for x in reversed(i)]),
    ],
    ids=["15 currents", "17 currents", "15 vbe", "nan current", "inf vbe", "flat step",
         "falling current", "source sign"],
)
def test_check_sweep_bad_sweep_raises(change):
    with pytest.raises(ValueError):
        check_sweep(*_garbled_sweep(change))


# Incremental resistance

def test_incremental_resistance_of_linear_vbe():
    current = 10e-3 * (0.68 + 0.04 * CODES)
    vbe = 0.8 + 5.0 * Q1_SHARE * current
    np.testing.assert_allclose(incremental_resistance(current, vbe), 5.0, rtol=1e-9)
    np.testing.assert_allclose(incremental_resistance(current, vbe, share=1.0), 3.0, rtol=1e-9)


def test_incremental_resistance_of_ideal_transistor():
    current, vbe = lna_sweep(6.0, 27, 8)
    q1_current = Q1_SHARE * current
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    resistance = incremental_resistance(current, vbe)
    np.testing.assert_allclose(resistance[1:-1], thermal / q1_current[1:-1] + 3.0, rtol=1e-3)
    assert resistance[8] == pytest.approx(6.0, rel=1e-3)
    assert resistance[0] == pytest.approx((vbe[1] - vbe[0]) / (q1_current[1] - q1_current[0]), rel=1e-12)
    assert resistance[15] == pytest.approx((vbe[15] - vbe[14]) / (q1_current[15] - q1_current[14]), rel=1e-12)


@pytest.mark.parametrize("vbe", [0.9 - 0.001 * CODES, np.full(16, 0.9)], ids=["falling", "flat"])
def test_incremental_resistance_not_positive_raises(vbe):
    with pytest.raises(ValueError):
        incremental_resistance(10e-3 * (0.68 + 0.04 * CODES), vbe)


# Target

def test_target_at_300_kelvin_is_the_constant():
    assert target_resistance(26.85) == pytest.approx(R_TARGET_300K)


def test_target_follows_absolute_temperature(monkeypatch):
    monkeypatch.setattr(trim_module, "R_TARGET_300K", 6.0)
    monkeypatch.setattr(trim_module, "R_TARGET_EXPONENT", 1.0)
    assert target_resistance(126.85) == pytest.approx(8.0)
    assert target_resistance(-73.15) == pytest.approx(4.0)


@pytest.mark.parametrize("temp_c", [-300.0, math.nan])
def test_target_unphysical_temperature_raises(temp_c):
    with pytest.raises(ValueError):
        target_resistance(temp_c)


# Code pick

# End steps differ, 2 ohm at code 0 and 0.5 ohm at code 15, so a swap of ends shows.
RISING = np.concatenate(([8.0], np.linspace(10.0, 25.0, 14), [25.5]))


@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize(
    "target, rising_code, clipped",
    [(12.3, 3, False), (7.2, 0, False), (6.9, 0, True), (25.7, 15, False), (25.8, 15, True)],
)
def test_pick_code_in_both_orders(falling, target, rising_code, clipped):
    readings = RISING[::-1] if falling else RISING
    result = pick_code(readings, target)
    assert result.code == (15 - rising_code if falling else rising_code)
    assert result.clipped is clipped
    assert result.target == target
    assert result.readings == tuple(readings)


def test_pick_code_tie_goes_to_lower_code():
    assert pick_code([1.0, 2.0, 3.0], 2.5).code == 1
    assert pick_code([3.0, 2.0, 1.0], 2.5).code == 0


@pytest.mark.parametrize("readings, target", [([1.0, 3.0, 2.0, 4.0], 2.5), ([1.0, 2.0, 2.0], 2.0),
                                              ([1.0, math.nan, 3.0], 2.0), ([1.0, 2.0, 3.0], math.inf),
                                              ([1.0], 1.0)])
def test_pick_code_bad_readings_raise(readings, target):
    with pytest.raises(ValueError):
        pick_code(readings, target)


# Whole routine

def test_trim_picks_the_code_that_meets_the_target():
    result = trim(*lna_sweep(target_resistance(27), 27, 5), 27)
    assert result == TrimResult(code=5, clipped=False, target=target_resistance(27), readings=result.readings)


def test_trim_target_moves_with_temperature(monkeypatch):
    monkeypatch.setattr(trim_module, "R_TARGET_EXPONENT", 1.0)
    sweep = lna_sweep(target_resistance(85), 85, 11)
    assert trim(*sweep, 85).code == 11
    assert trim(*sweep, 0).code != 11


def test_trim_clips_when_every_reading_is_above_target():
    current, vbe = lna_sweep(3 * target_resistance(27), 27, 8)
    result = trim(current, vbe, 27)
    assert (result.code, result.clipped) == (15, True)


def test_trim_rejects_bad_sweep():
    current, vbe = lna_sweep(6.0, 27, 8)
    with pytest.raises(ValueError):
        trim(current[::-1], vbe, 27)


# Command line

def test_command_line(tmp_path):
    sweep = write_wrdata(tmp_path / "sweep.txt", *lna_sweep(target_resistance(85), 85, 12))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "rutmix.trim", str(sweep), "85"], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["trim_code = 12", "trim_clipped = 0"]


def test_main_reads_ngspice_code_sweep(capsys):
    assert main([str(CASES / "wrdata_code_sweep.txt"), "27"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("trim_code = ") and 0 <= int(lines[0].split("=")[1]) <= 15
    assert lines[1] in ("trim_clipped = 0", "trim_clipped = 1")


def test_main_bad_sweep_exits_nonzero(tmp_path, capsys):
    current, vbe = lna_sweep(6.0, 27, 8)
    falling = write_wrdata(tmp_path / "falling.txt", current[::-1], vbe)
    good = write_wrdata(tmp_path / "good.txt", current, vbe)
    shifted = tmp_path / "shifted.txt"
    shifted.write_text(good.read_text().replace(" 0.00000000e+00 ", " 1.60000000e+01 "))
    assert main([str(falling), "27"]) != 0
    assert main([str(tmp_path / "absent.txt"), "27"]) != 0
    assert main([str(shifted), "27"]) != 0
    captured = capsys.readouterr()
    assert "trim_code" not in captured.out
    assert "scale must be the codes" in captured.err
