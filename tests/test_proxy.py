import numpy as np
import pytest

from rutmix.proxy import first_reaching, law_step_mv, worst_error
from rutmix.trim_vectors import read_case

RISING = np.arange(16) * 1.0


def test_first_reaching_known_codes():
    assert first_reaching(RISING, 0.0) == 0
    assert first_reaching(RISING, 6.5) == 7
    assert first_reaching(RISING, 7.0) == 7
    assert first_reaching(RISING, 99.0) == 15


def test_first_reaching_refuses_falling_or_garbled_readings():
    with pytest.raises(ValueError):
        first_reaching(RISING[::-1], 3.0)
    with pytest.raises(ValueError):
        first_reaching([0.0, np.nan, 2.0], 1.0)
    with pytest.raises(ValueError):
        first_reaching([1.0], 1.0)


def test_worst_error_takes_the_worst_case_in_both_orders():
    readings = {"slow": RISING, "fast": RISING + 2.0}
    # threshold 6: slow picks 6, fast picks 4
    for codes in ({"slow": 6, "fast": 6}, {"fast": 6, "slow": 6}):
        assert worst_error(readings, codes, [6.0]) == (2, 6.0)


def test_worst_error_picks_the_best_threshold_in_both_orders():
    readings = {"slow": RISING, "fast": RISING + 2.0}
    codes = {"slow": 7, "fast": 5}
    assert worst_error(readings, codes, [3.0, 7.0]) == (0, 7.0)
    assert worst_error(readings, codes, [7.0, 3.0]) == (0, 7.0)


def test_worst_error_needs_thresholds_and_readings():
    with pytest.raises(ValueError):
        worst_error({"tt": RISING}, {"tt": 3}, [])
    with pytest.raises(KeyError):
        worst_error({}, {"tt": 3}, [1.0])


def test_law_step_at_tt_is_millivolts():
    readings, temp_c = read_case("tests/cases/trim/tt.txt")
    step, drop = law_step_mv(readings, temp_c, 6)
    # At code 6 Q1 moves by about 0.29 mA a code on the 47 ohm target less 3.6 r_series,
    # about 10 ohm, and 3.6 r_series drops about 84 mV at Q1's 2.3 mA
    assert 2.0 < step < 4.0
    assert 60.0 < drop < 110.0
