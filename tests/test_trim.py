import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rutmix import trim as trim_module
from rutmix.trim import (
    BOLTZMANN_OVER_CHARGE,
    DAC_RATIO,
    KAPPA,
    THERMAL_RESISTANCE,
    TrimResult,
    check_sweep,
    crossing_code,
    first_crossing,
    kit_resistor,
    law_readings,
    law_target,
    comparator_inputs,
    far_code,
    main,
    q1_current,
    read_sweep_table,
    search_code,
    series_resistance,
    trial_decisions,
    trim,
)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CODES = np.arange(16)
FIXED_CURRENT = 4.3e-3
EMITTER_COIL = 0.75
TAP = 0.678


def sweep(series, temp_c, code_zero=1.16e-3, vce=0.6, supply=1.5, target=21.0):
    """An ideal Q1 with series resistance `series`, its own heating, and a DAC that grows
    by DAC_RATIO a code on top of a fixed current. The target string carries a copy of Q1's
    current and reads `target` ohms of it, its tap TAP of that."""
    collector = code_zero * DAC_RATIO ** CODES
    vce = np.full(16, vce)
    heating = THERMAL_RESISTANCE * vce * collector
    vbe = (BOLTZMANN_OVER_CHARGE * (temp_c + 273.15) * np.log(collector / 1e-16) + series * collector
           - KAPPA * heating)
    return {"current": FIXED_CURRENT + collector, "vbe": vbe, "vce": vce, "supply": np.full(16, supply),
            "base": vbe + EMITTER_COIL * collector, "target": target * collector,
            "target_tap": TAP * target * collector}


def write_table(path, readings):
    names = list(readings)
    rows = ["code " + " ".join(names)]
    rows += [f"{code} " + " ".join(f"{readings[name][code]:.9e}" for name in names) for code in range(16)]
    path.write_text("\n".join(rows) + "\n")
    return path


# Sweep checks

def test_check_sweep_accepts_a_good_sweep():
    good = sweep(10.0, 27)
    checked = check_sweep({name: list(values) for name, values in good.items()})
    for name in good:
        np.testing.assert_array_equal(checked[name], good[name])


def _garbled(change):
    readings = {name: list(values) for name, values in sweep(10.0, 27).items()}
    change(readings)
    return readings


@pytest.mark.parametrize(
    "change",
    [
        lambda r: r["current"].pop(),
        lambda r: r["vbe"].append(0.9),
        lambda r: r.pop("vce"),
        lambda r: r["current"].__setitem__(7, math.nan),
        lambda r: r["vbe"].__setitem__(3, math.inf),
        lambda r: r["current"].__setitem__(9, r["current"][8]),
        lambda r: r["current"].reverse(),
        lambda r: r.__setitem__("current", [-x for x in r["current"]]),
        lambda r: r["vce"].__setitem__(0, -0.1),
        lambda r: r["supply"].__setitem__(4, "1.5 V"),
    ],
    ids=["15 currents", "17 vbe", "no vce", "nan current", "inf vbe", "flat step",
         "falling current", "source sign", "negative vce", "text supply"],
)
def test_check_sweep_bad_sweep_raises(change):
    with pytest.raises(ValueError):
        check_sweep(_garbled(change))


def test_check_sweep_needs_a_mapping():
    with pytest.raises(ValueError):
        check_sweep([1.0] * 16)


# DAC line and series resistance

def test_q1_current_removes_the_fixed_current():
    readings = sweep(10.0, 27)
    np.testing.assert_allclose(q1_current(readings["current"]), readings["current"] - FIXED_CURRENT, rtol=1e-9)


@pytest.mark.parametrize("series", [5.0, 12.0])
@pytest.mark.parametrize("temp_c", [0.0, 85.0])
def test_series_resistance_known_answer(series, temp_c):
    readings = sweep(series, temp_c)
    collector = q1_current(readings["current"])
    found = series_resistance(readings["vbe"], readings["vce"], collector, temp_c)
    assert found == pytest.approx(series, abs=0.05)


def test_series_resistance_adds_back_the_heating():
    # Without the heating term the same sweep reads about kappa Rth Vce low, 2.6 ohm here
    readings = sweep(10.0, 27)
    collector = q1_current(readings["current"])
    with_heat = series_resistance(readings["vbe"], readings["vce"], collector, 27)
    cold = readings["vce"] * 0 + 1e-12
    without = series_resistance(readings["vbe"], cold, collector, 27)
    assert with_heat - without == pytest.approx(KAPPA * THERMAL_RESISTANCE * 0.6, rel=0.05)


def test_series_resistance_not_positive_raises():
    readings = sweep(10.0, 27)
    collector = q1_current(readings["current"])
    with pytest.raises(ValueError):
        series_resistance(np.full(16, 0.9), readings["vce"], collector, 27)


@pytest.mark.parametrize("temp_c", [-300.0, math.nan])
def test_unphysical_temperature_raises(temp_c):
    with pytest.raises(ValueError):
        law_readings(sweep(10.0, 27), temp_c)


# First crossing

# Steps differ, 2 ohm at code 0 and 0.5 ohm at code 15, so a swap of the ends shows.
FALLING = np.concatenate(([27.0], np.linspace(25.0, 10.0, 14), [9.5]))


@pytest.mark.parametrize(
    "target, code, clipped",
    [(20.0, 6, False), (25.0, 1, False), (25.9, 1, False), (27.9, 0, False), (28.1, 0, True),
     (9.3, 15, False), (9.2, 15, True), (9.6, 15, False)],
)
def test_first_crossing(target, code, clipped):
    result = first_crossing(FALLING, target)
    assert (result.code, result.clipped, result.target) == (code, clipped, target)
    assert result.readings == tuple(FALLING)


def test_first_crossing_takes_the_first_code_not_the_nearest():
    # 12.1 is nearer to 12.0 than 11.0 is, yet code 1 does not cross
    assert first_crossing([13.0, 12.1, 11.0], 12.0).code == 2


@pytest.mark.parametrize("readings, target", [([3.0, 1.0, 2.0], 2.5), ([3.0, 2.0, 2.0], 2.0),
                                              ([1.0, 2.0, 3.0], 2.0), ([3.0, math.nan, 1.0], 2.0),
                                              ([3.0, 2.0, 1.0], math.inf), ([1.0], 1.0)])
def test_first_crossing_bad_readings_raise(readings, target):
    with pytest.raises(ValueError):
        first_crossing(readings, target)


@pytest.mark.parametrize("target, code", [(20.0, 5 + 0.385 / 1.1538), (26.0, 0.5), (28.0, -0.5),
                                          (9.75, 14.5), (9.0, 16.0), (25.0, 1.0)])
def test_crossing_code(target, code):
    assert crossing_code(FALLING, target) == pytest.approx(code, abs=1e-3)


@pytest.mark.parametrize("readings, target", [([3.0, 1.0, 2.0], 2.5), ([1.0, 2.0, 3.0], 2.0),
                                              ([3.0, math.nan, 1.0], 2.0), ([1.0], 1.0)])
def test_crossing_code_bad_readings_raise(readings, target):
    with pytest.raises(ValueError):
        crossing_code(readings, target)


# Whole routine

def test_trim_gives_more_current_to_a_larger_series_resistance():
    slow = trim(sweep(12.0, 27)).code
    typical = trim(sweep(10.0, 27)).code
    fast = trim(sweep(8.0, 27)).code
    assert slow > typical > fast


def test_far_codes():
    assert [far_code(trial) for trial in range(16)] == [15] * 9 + [0] * 7
    for trial in (-1, 16):
        with pytest.raises(ValueError):
            far_code(trial)


def test_comparator_inputs_are_base_less_target():
    readings = sweep(10.0, 27)
    on_target, on_tap = comparator_inputs(readings)
    np.testing.assert_allclose(on_target, readings["base"] - readings["target"])
    np.testing.assert_allclose(on_tap, readings["base"] - readings["target_tap"])


def test_bottom_trial_known_answer():
    # Code 12 carries 1.16 mA x 1.1204^12 = 4.5445 mA, so against code 0 the chord of the
    # diode is 25.865 mV x ln(1.1204^12) / 3.3845 mA = 10.427 ohm, and with 10 ohm of series
    # resistance and the coil's 0.75 ohm Q1 reads 21.18 ohm, less a little heating.
    no_heat = 1e-9
    above = trial_decisions(sweep(10.0, 27, vce=no_heat, target=21.10))
    below = trial_decisions(sweep(10.0, 27, vce=no_heat, target=21.25))
    assert above[12] and not below[12]


def test_top_trial_known_answer():
    # Against code 15 (6.3760 mA) code 3 (1.6314 mA) gives a chord of 25.865 mV x ln(1.1204^12)
    # / 4.7446 mA = 7.438 ohm, so Q1 reads 18.19 ohm against the tap's 0.678 of the target.
    no_heat = 1e-9
    above = trial_decisions(sweep(10.0, 27, vce=no_heat, target=18.10 / TAP))
    below = trial_decisions(sweep(10.0, 27, vce=no_heat, target=18.28 / TAP))
    assert above[3] and not below[3]


def test_top_and_bottom_trials_read_opposite_senses():
    # Reading the top trials with the bottom sense would flip every one of them
    readings = sweep(10.0, 27)
    on_target, on_tap = comparator_inputs(readings)
    above = trial_decisions(readings)
    for trial in range(9):
        assert above[trial] == (on_tap[trial] < on_tap[15])
    for trial in range(9, 16):
        assert above[trial] == (on_target[trial] > on_target[0])


@pytest.mark.parametrize("crossing", range(16))
def test_search_code_finds_every_first_crossing(crossing):
    assert search_code([code < crossing for code in range(16)]) == crossing


def test_search_code_follows_the_trials_it_makes():
    # Trial 7 above and trial 11 below, then 9 above and 10 below: the search ends at 10
    # whatever the decisions at codes it never tries.
    above = [False] * 16
    above[7] = above[9] = True
    assert search_code(above) == 10
    above[2] = above[12] = True
    assert search_code(above) == 10


def test_search_code_needs_sixteen_decisions():
    with pytest.raises(ValueError):
        search_code([True] * 15)


def test_trim_clips_at_both_ends():
    assert trim(sweep(25.0, 27)) == TrimResult(code=15, clipped=True, target=pytest.approx(math.nan, nan_ok=True),
                                               readings=trial_decisions(sweep(25.0, 27)))
    low = trim(sweep(2.0, 27, target=40.0))
    assert (low.code, low.clipped) == (0, True)


def test_trim_rejects_bad_sweep():
    readings = sweep(10.0, 27)
    readings["current"] = readings["current"][::-1]
    with pytest.raises(ValueError):
        trim(readings)
    readings = sweep(10.0, 27)
    del readings["target_tap"]
    with pytest.raises(ValueError):
        trim(readings)


# Sweep table and command line

def test_read_sweep_table_round_trip(tmp_path):
    readings = sweep(10.0, 27)
    table = read_sweep_table(write_table(tmp_path / "sweep.txt", readings))
    for name in readings:
        np.testing.assert_allclose(table[name], readings[name], rtol=1e-8)


@pytest.mark.parametrize(
    "text",
    ["", "current vbe\n", "code current\n0 1e-3\n",
     "code current\n" + "".join(f"{c} 1e-3\n" for c in range(15)) + "15 one\n",
     "code current\n" + "".join(f"{c} 1e-3\n" for c in reversed(range(16)))],
    ids=["empty", "no code column", "short", "not a number", "codes out of order"],
)
def test_read_sweep_table_garbled_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep_table(path)


def test_read_sweep_table_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_sweep_table(tmp_path / "none.txt")


def test_command_line(tmp_path):
    table = write_table(tmp_path / "sweep.txt", sweep(25.0, 85))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "rutmix.trim", str(table)], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["trim_code = 15", "trim_clipped = 1"]


def test_main_reads_an_ngspice_sweep(capsys):
    assert main([str(CASES / "trim" / "tt.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == ["trim_code = 7", "trim_clipped = 0"]


def test_main_fails_on_a_garbled_table(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    path.write_text("code current\n0 x\n")
    assert main([str(path)]) == 1


# Locked corners from the committed trim cases

# Listed miss: at tt trial 7 lies 0.09 mV from its threshold, so a comparator error there would
# move the search to code 8, one code off, which row trim_loop_code allows
TT_TRIAL_7 = pytest.mark.xfail(strict=True, reason="listed miss: tt's trial 7 lies 0.09 mV from its threshold")


@pytest.mark.parametrize("corner, code", [pytest.param("tt", 7, marks=TT_TRIAL_7), ("ss_cold", 11), ("ff_hot", 2)])
def test_locked_corner_codes_with_margin(corner, code):
    readings = read_sweep_table(CASES / "trim" / f"{corner}.txt")
    result = trim(readings)
    assert (result.code, result.clipped) == (code, False)

    # Every trial on the search's path must clear the comparator's threshold by 0.2 mV, so
    # that a comparator within its error budget takes the same path
    on_target, on_tap = comparator_inputs(readings)
    found = 0
    for bit in (8, 4, 2, 1):
        trial = found | (bit - 1)
        inputs = on_tap if trial < 9 else on_target
        assert abs(inputs[trial] - inputs[far_code(trial)]) > 0.2e-3
        if result.readings[trial]:
            found |= bit


# Target in units of the kit resistor

def test_kit_resistor_is_vt_over_the_code_zero_current():
    # Q1 carries 1.16 mA at code 0; Vt at 27 C is 25.87 mV, so 22.30 ohm.
    readings = sweep(10.0, 27)
    assert kit_resistor(readings, 27) == pytest.approx(0.025865 / 1.16e-3, rel=2e-3)


def test_law_target_follows_the_kit_resistor_to_its_exponent(monkeypatch):
    # Half the code-0 current is twice the kit resistor, and 2 to the power 0.25 is 1.189.
    monkeypatch.setattr(trim_module, "KIT_RESISTOR_TYPICAL", kit_resistor(sweep(10.0, 27), 27))
    assert law_target(sweep(10.0, 27), 27) == pytest.approx(trim_module.TARGET_OHM, rel=1e-3)
    high = law_target(sweep(10.0, 27, code_zero=0.58e-3), 27)
    low = law_target(sweep(10.0, 27, code_zero=2.32e-3), 27)
    assert high == pytest.approx(trim_module.TARGET_OHM * 2 ** 0.25, rel=2e-3)
    assert low == pytest.approx(trim_module.TARGET_OHM / 2 ** 0.25, rel=2e-3)


def test_law_target_refuses_a_garbled_sweep_or_temperature():
    readings = sweep(10.0, 27)
    with pytest.raises(ValueError):
        law_target(readings, -300)
    broken = dict(readings)
    broken["current"] = broken["current"][::-1]
    with pytest.raises(ValueError):
        law_target(broken, 27)
