import numpy as np
import pytest

from rutmix.response import gain_db_at, peak

GHZ = 1e9


def resonance(freq, centre, gain, q):
    """Band-pass response of a parallel tank: gain at centre, Q of q."""
    x = q * (freq / centre - centre / freq)
    return gain / (1 + 1j * x)


def test_gain_at_a_swept_point():
    freq = np.linspace(40, 80, 161) * GHZ
    s21 = resonance(freq, 60 * GHZ, 10 ** (15.2 / 20), 3)
    assert gain_db_at(freq, s21, 60 * GHZ) == pytest.approx(15.2, abs=1e-9)
    assert gain_db_at(freq, s21, 58 * GHZ) < gain_db_at(freq, s21, 60 * GHZ) - 0.1


def test_gain_at_a_point_off_the_grid_fails():
    freq = np.linspace(40, 80, 161) * GHZ
    with pytest.raises(ValueError):
        gain_db_at(freq, resonance(freq, 60 * GHZ, 5, 3), 60.1 * GHZ)


def test_peak_between_points():
    freq = np.linspace(40, 80, 161) * GHZ
    frequency, gain = peak(freq, resonance(freq, 55.1 * GHZ, 10 ** (18 / 20), 3))
    assert frequency == pytest.approx(55.1 * GHZ, abs=0.05 * GHZ)
    assert gain == pytest.approx(18, abs=0.01)


def test_peak_on_the_end_fails():
    freq = np.linspace(40, 80, 161) * GHZ
    with pytest.raises(ValueError, match="end"):
        peak(freq, resonance(freq, 90 * GHZ, 5, 3))


@pytest.mark.parametrize("s21", [[1, 2, np.nan, 1], [1, 2, 0, 1], [1, 2, 1]])
def test_garbled_sweep_fails(s21):
    freq = np.linspace(50, 70, 4) * GHZ
    with pytest.raises(ValueError):
        peak(freq, s21)
