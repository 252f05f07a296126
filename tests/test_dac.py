import math
import re
from pathlib import Path

import numpy as np
import pytest

from rutmix.dac import even_ratio, step_extremes, step_ratios
from rutmix.trim import DAC_RATIO

CODES = np.arange(16)


def test_step_ratios_known_answer():
    current = 1e-3 * 1.12 ** CODES
    np.testing.assert_allclose(step_ratios(current), np.full(15, 1.12), rtol=1e-12)


def test_step_ratios_take_each_code_over_the_one_below():
    # Falling currents give ratios under 1, so an inverted ratio or a swapped sign shows
    current = 1e-3 * 0.5 ** CODES
    np.testing.assert_allclose(step_ratios(current), np.full(15, 0.5), rtol=1e-12)


def unequal_steps(low_code, high_code):
    steps = np.full(15, 1.12)
    steps[low_code], steps[high_code] = 1.07, 1.19
    return 1e-3 * np.concatenate(([1.0], np.cumprod(steps)))


@pytest.mark.parametrize("low_code, high_code", [(3, 11), (11, 3), (0, 14), (14, 0)])
def test_step_extremes_in_both_orders(low_code, high_code):
    low, found_low, high, found_high = step_extremes(unequal_steps(low_code, high_code))
    assert (found_low, found_high) == (low_code, high_code)
    assert low == pytest.approx(1.07, rel=1e-12)
    assert high == pytest.approx(1.19, rel=1e-12)


def test_step_extremes_of_a_linear_dac():
    # 10 + 3 code half-units: 16 % at the first step, 2 % at the last
    low, low_code, high, high_code = step_extremes(10 + 3 * CODES)
    assert (low_code, high_code) == (14, 0)
    assert (low, high) == (pytest.approx(55 / 52), pytest.approx(13 / 10))


def test_even_ratio_spreads_the_span():
    assert even_ratio(1e-3 * 1.12 ** CODES) == pytest.approx(1.12, rel=1e-12)
    assert even_ratio(10 + 3 * CODES) == pytest.approx(5.5 ** (1 / 15), rel=1e-12)


@pytest.mark.parametrize(
    "current",
    [
        list(range(1, 16)),
        list(range(1, 18)),
        [1.0] * 7 + [math.nan] + [1.0] * 8,
        [1.0] * 15 + [math.inf],
        [1.0] * 15 + [0.0],
        [-1.0] * 16,
        ["1 mA"] * 16,
        [[1.0] * 16],
        None,
    ],
    ids=["15 codes", "17 codes", "nan", "inf", "zero", "negative", "text", "nested", "none"],
)
def test_garbled_currents_raise(current):
    with pytest.raises(ValueError):
        step_ratios(current)
    with pytest.raises(ValueError):
        step_extremes(current)


def test_trim_routine_uses_the_bias_cells_ratio():
    # The routine takes Q1's current from the DAC's law, so its ratio must be the schematic's
    text = (Path(__file__).parents[1] / "xschem" / "bias.sch").read_text()
    found = re.findall(r"\bdac_ratio=([0-9.]+)", text)
    assert len(found) == 1
    assert float(found[0]) == DAC_RATIO
