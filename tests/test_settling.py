import math

import numpy as np
import pytest

from rutmix.settling import phases, settle_time

TIME = np.linspace(0, 400e-9, 4001)


def exponential(step, tau=20e-9, start=0.0):
    return np.where(TIME < start, 0.0, step * (1 - np.exp(-(TIME - start) / tau)))


@pytest.mark.parametrize("step", [1e-3, -1e-3])
def test_settle_time_of_an_exponential(step):
    # 1 mV to within 20 uV takes tau ln(1 mV / 20 uV) = 20 ns x 3.912 = 78.2 ns
    found = settle_time(TIME, exponential(step), 0.0, 400e-9, 20e-6)
    assert found == pytest.approx(20e-9 * math.log(50), abs=0.2e-9)


def test_settle_time_grows_with_the_time_constant():
    fast = settle_time(TIME, exponential(1e-3, tau=10e-9), 0.0, 400e-9, 20e-6)
    slow = settle_time(TIME, exponential(1e-3, tau=40e-9), 0.0, 400e-9, 20e-6)
    assert slow == pytest.approx(4 * fast, rel=0.02)


def test_settle_time_counts_from_the_window_start():
    found = settle_time(TIME, exponential(1e-3, start=100e-9), 100e-9, 400e-9, 20e-6)
    assert found == pytest.approx(20e-9 * math.log(50), abs=0.2e-9)


def test_settle_time_of_a_settled_value_is_zero():
    assert settle_time(TIME, np.full_like(TIME, 0.5), 0.0, 400e-9, 20e-6) == 0.0


@pytest.mark.parametrize("time, value, tolerance, window", [
    (TIME, exponential(1e-3)[:-1], 20e-6, (0, 400e-9)),
    (TIME, np.where(TIME > 1e-7, np.nan, 0.0), 20e-6, (0, 400e-9)),
    (TIME, exponential(1e-3), 0.0, (0, 400e-9)),
    (TIME, exponential(1e-3), 20e-6, (400e-9, 0)),
    (TIME, exponential(1e-3), 20e-6, (500e-9, 600e-9)),
], ids=["short value", "not finite", "no tolerance", "reversed window", "empty window"])
def test_settle_time_refuses_bad_input(time, value, tolerance, window):
    with pytest.raises(ValueError):
        settle_time(time, value, window[0], window[1], tolerance)


def test_phases_split_at_code_changes():
    code = np.where(TIME < 100e-9, 8, np.where(TIME < 250e-9, 15, 7))
    found = phases(TIME, code, 0.0, 400e-9)
    assert [part[2] for part in found] == [8, 15, 7]
    assert found[1][0] == pytest.approx(100e-9, abs=0.2e-9)
    assert found[1][1] == pytest.approx(250e-9, abs=0.2e-9)


def test_phases_refuse_a_short_record():
    with pytest.raises(ValueError):
        phases(TIME[:1], np.array([3]), 0.0, 1e-9)
