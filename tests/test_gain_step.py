import math

import numpy as np
import pytest

from rutmix.measure import available_gain_db, value_at

FREQ = np.linspace(58e9, 62e9, 5)


def test_gain_from_available_voltage():
    # 1 V of EMF behind 50 ohm is 0.5 V available, so 5 V at the output is 20 dB
    assert available_gain_db(5.0, 1.0) == pytest.approx(20.0)
    assert available_gain_db(0.5j, 1.0) == pytest.approx(0.0)
    assert available_gain_db(2.5 * np.exp(1j), 0.1) == pytest.approx(20 * math.log10(50))


def test_step_between_ranges_keeps_its_sign():
    assert available_gain_db(4.0, 1.0) - available_gain_db(0.5, 1.0) == pytest.approx(20 * math.log10(8))
    assert available_gain_db(0.5, 1.0) - available_gain_db(4.0, 1.0) < 0


@pytest.mark.parametrize("arguments", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), ("garbled", 1.0)])
def test_gain_of_nothing_fails(arguments):
    with pytest.raises((ValueError, TypeError)):
        available_gain_db(*arguments)


def test_value_at_picks_the_swept_point():
    values = np.array([1, 2, 3 + 1j, 4, 5])
    assert value_at(FREQ, values, 60e9) == 3 + 1j
    assert value_at(FREQ[::-1], values, 60e9) == 3 + 1j
    assert value_at(FREQ, values[::-1], 61e9) == 2


@pytest.mark.parametrize(
    "freq, values, at",
    [
        (FREQ, np.ones(5), 60.5e9),
        (np.array([60e9, 60e9]), np.ones(2), 60e9),
        (FREQ, np.ones(4), 60e9),
        (FREQ, np.array([1, 2, np.nan, 4, 5]), 60e9),
        ([], [], 60e9),
    ],
)
def test_missing_or_garbled_point_fails(freq, values, at):
    with pytest.raises(ValueError):
        value_at(freq, values, at)
