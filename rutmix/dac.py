"""Step ratios of the trim DAC, read from Q1's current at each code."""
import numpy as np

CODES = 16


def step_ratios(current):
    """The ratio of each code's current to the code below, 15 values.

    Raises ValueError unless there are 16 finite currents, all positive.
    """
    try:
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("currents must be numbers") from None
    if current.shape != (CODES,):
        raise ValueError(f"need {CODES} currents, one a code, got shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise ValueError("a current is not finite")
    if np.any(current <= 0):
        raise ValueError("currents must be positive")
    return current[1:] / current[:-1]


def step_extremes(current):
    """(least ratio, its lower code, largest ratio, its lower code) over the 15 steps."""
    ratios = step_ratios(current)
    low, high = int(np.argmin(ratios)), int(np.argmax(ratios))
    return float(ratios[low]), low, float(ratios[high]), high


def even_ratio(current):
    """The ratio a code that spreads the span from code 0 to code 15 evenly."""
    return float(np.exp(np.mean(np.log(step_ratios(current)))))
