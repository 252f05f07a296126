import math

import numpy as np
import pytest

from rutmix.trim import trim
from rutmix.trim_sense import (
    DecisiveTrial,
    comparator_error,
    decision_error_codes,
    decisive_trial,
    first_crossing,
    ramp_level,
    search_trials,
)

CODES = np.arange(16)


def readings(on_target, on_tap):
    """A sweep whose comparator inputs, base less target and base less its tap, are the given ones."""
    base = 0.82 + 0.006 * CODES
    return {"current": 5e-3 * 1.12 ** CODES, "vbe": base - 0.001, "vce": np.full(16, 0.6),
            "supply": np.full(16, 1.5), "base": base, "target": base - np.asarray(on_target),
            "target_tap": base - np.asarray(on_tap)}


def bottom_law(crossing):
    """X against code 0 on the target, rising from code 0 until the chord falls through the
    target at `crossing`, in volts."""
    return 0.8 + 1e-3 * (crossing - CODES) * CODES / 10


# Far above at every top trial, so the search leaves the top trials at once
TOP_FAR_ABOVE = 0.76 - 5e-3 * (15 - CODES) / 8


# Search path

def test_search_trials_follow_the_decisions():
    # Trial 7 above, 11 below, 9 above and 10 below, as the search in the chip makes them
    above = [code < 10 for code in range(16)]
    assert search_trials(above) == (7, 11, 9, 10)
    assert search_trials([True] * 16) == (7, 11, 13, 14)
    assert search_trials([False] * 16) == (7, 3, 1, 0)


def test_search_trials_need_sixteen_decisions():
    with pytest.raises(ValueError):
        search_trials([True] * 15)


# Decisive trial

def test_decisive_trial_known_answer_on_the_target():
    # Crossing at 9.6: margins on the path are -5 mV at 7 (tap), -1.54 mV at 11, +0.54 mV at 9
    # and -0.40 mV at 10, so trial 10 decides; one code there is 0.54 + 0.40 mV.
    sweep = readings(bottom_law(9.6), TOP_FAR_ABOVE)
    assert trim(sweep).code == 10
    found = decisive_trial(sweep)
    assert (found.trial, found.far, found.on_tap, found.previous) == (10, 0, False, 9)
    assert found.margin == pytest.approx(-0.40e-3, abs=1e-9)
    assert found.code_step == pytest.approx(0.94e-3, abs=1e-9)


def test_decisive_trial_takes_the_least_margin_in_either_order():
    # Crossing at 9.2: now trial 9 (+0.18 mV) lies nearer than trial 10 (-0.80 mV), earlier on the path
    found = decisive_trial(readings(bottom_law(9.2), TOP_FAR_ABOVE))
    assert (found.trial, found.previous) == (9, 11)
    assert found.margin == pytest.approx(0.18e-3, abs=1e-9)
    assert found.code_step == pytest.approx(0.78e-3, abs=1e-9)


def test_decisive_trial_on_the_tap_against_code_15():
    # Against code 15 the tap's X falls below its far value while Q1's chord stays above the target
    on_tap = 0.76 + 0.5e-3 * (CODES - 2.7) * (15 - CODES) / 10
    sweep = readings(bottom_law(9.6), on_tap)
    assert trim(sweep).code == 3
    found = decisive_trial(sweep)
    assert (found.trial, found.far, found.on_tap, found.previous) == (3, 15, True, 7)
    assert found.margin == pytest.approx(0.18e-3, abs=1e-9)
    assert found.code_step == pytest.approx(0.635e-3, abs=1e-9)


def test_decisive_trial_at_code_0_steps_to_code_1():
    on_tap = 0.76 + 0.2e-3 + 0.3e-3 * CODES
    on_tap[15] = 0.76
    sweep = readings(bottom_law(9.6), on_tap)
    assert trim(sweep).code == 0
    found = decisive_trial(sweep)
    assert (found.trial, found.previous) == (0, 1)
    assert found.margin == pytest.approx(0.2e-3, abs=1e-9)
    assert found.code_step == pytest.approx(0.3e-3, abs=1e-9)


def test_decisive_trial_first_on_the_path_has_no_previous():
    # Trial 7 lies 0.1 mV under code 15 on the tap, and every later trial far from its far code
    on_tap = TOP_FAR_ABOVE.copy()
    on_tap[7] = on_tap[15] - 0.1e-3
    found = decisive_trial(readings(bottom_law(9.6), on_tap))
    assert (found.trial, found.previous) == (7, None)


def test_decisive_trial_refuses_a_garbled_sweep():
    sweep = readings(bottom_law(9.6), TOP_FAR_ABOVE)
    del sweep["target_tap"]
    with pytest.raises(ValueError):
        decisive_trial(sweep)
    sweep = readings(bottom_law(9.6), TOP_FAR_ABOVE)
    sweep["base"][4] = math.nan
    with pytest.raises(ValueError):
        decisive_trial(sweep)


def test_decisive_trial_refuses_a_code_that_moves_nothing():
    # Codes 0 and 1 read alike on the tap, and trial 1 decides
    on_tap = 0.76 + 0.2e-3 + 0.3e-3 * CODES
    on_tap[15] = 0.76
    on_tap[0] = on_tap[1]
    with pytest.raises(ValueError):
        decisive_trial(readings(bottom_law(9.6), on_tap))


# Ramp and crossings

RAMP = [(0.0, 0.0), (1e-6, 2e-3), (2e-6, -2e-3)]


def test_ramp_level_known_answer():
    np.testing.assert_allclose(ramp_level(RAMP, [0.25e-6, 1e-6, 1.5e-6]), [0.5e-3, 2e-3, 0.0], atol=1e-12)


@pytest.mark.parametrize("points, times", [(RAMP, [2.5e-6]), (RAMP, [-1e-9]),
                                           ([(0.0, 0.0), (0.0, 1.0)], [0.0]),
                                           ([(0.0, 0.0)], [0.0]),
                                           ([(0.0, 0.0), (1.0, math.nan)], [0.5])])
def test_ramp_level_garbled_raises(points, times):
    with pytest.raises(ValueError):
        ramp_level(points, times)


TIME = np.linspace(0, 10e-9, 11)
# high, falls between 3 and 4 ns through 0.6 V at 3.25 ns, rises through it at 7.5 ns
LEVEL = np.array([1.2, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2])
LEVEL[3] = 0.8
LEVEL[7] = 0.0


def test_first_crossing_known_answer_both_senses():
    assert first_crossing(TIME, LEVEL, 0.6, rising=False, start=0) == pytest.approx(3.25e-9)
    assert first_crossing(TIME, LEVEL, 0.6, rising=True, start=0) == pytest.approx(7.5e-9)


def test_first_crossing_starts_after_start():
    with pytest.raises(ValueError):
        first_crossing(TIME, LEVEL, 0.6, rising=False, start=5e-9)


@pytest.mark.parametrize("time, level", [(TIME[:-1], LEVEL), (TIME[::-1], LEVEL),
                                         (TIME, np.where(TIME > 5e-9, math.nan, LEVEL)),
                                         (TIME[:1], LEVEL[:1])])
def test_first_crossing_garbled_raises(time, level):
    with pytest.raises(ValueError):
        first_crossing(time, level, 0.6, rising=True, start=0)


# Decision error

def test_comparator_error_known_answer_both_signs():
    # The ideal flip lies at a source of 0.3 mV. Flips at 0.5 and 0.3 mV mean the comparator
    # wants 0.1 mV less rise than it should, flips at 0.2 and 0.0 mV 0.2 mV more.
    assert comparator_error(0.5e-3, 0.3e-3, 0.3e-3) == pytest.approx(-0.1e-3)
    assert comparator_error(0.2e-3, 0.0, 0.3e-3) == pytest.approx(0.2e-3)


def test_comparator_error_cancels_a_symmetric_delay():
    assert comparator_error(0.3e-3 + 0.6e-3, 0.3e-3 - 0.6e-3, 0.3e-3) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values", [(math.nan, 0.0, 0.0), (0.0, math.inf, 0.0), (0.0, 0.0, math.nan)])
def test_comparator_error_refuses_non_finite(values):
    with pytest.raises(ValueError):
        comparator_error(*values)


def test_decision_error_codes_known_answer_both_signs():
    assert decision_error_codes(0.2e-3, 0.8e-3) == pytest.approx(0.25)
    assert decision_error_codes(-0.6e-3, 1.2e-3) == pytest.approx(-0.5)


@pytest.mark.parametrize("error, step", [(1e-4, 0.0), (1e-4, -1e-3), (math.nan, 1e-3), (1e-4, math.inf)])
def test_decision_error_codes_refuses_bad_input(error, step):
    with pytest.raises(ValueError):
        decision_error_codes(error, step)


def test_decisive_trial_is_a_frozen_record():
    found = DecisiveTrial(trial=3, far=15, on_tap=True, margin=1e-4, code_step=1e-3, previous=7)
    with pytest.raises(AttributeError):
        found.trial = 4
