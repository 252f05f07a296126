import numpy as np


def settle_time(time, value, start, stop, tolerance):
    """Time from start until value stays within tolerance of its value at stop.

    The window must hold at least two samples and a positive tolerance. A value that
    is already within tolerance at start gives 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be one-dimensional arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if not stop > start:
        raise ValueError(f"window must end after it starts, got {start} to {stop}")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"fewer than two samples between {start} and {stop}")
    times, values = time[window], value[window]
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float(times[outside[-1] + 1] - start) if outside[-1] + 1 < len(times) else float(stop - start)


def phases(time, code, start, stop):
    """(start, end, code) of each interval over which the code stays constant, within start to stop."""
    time = np.asarray(time, dtype=float)
    code = np.asarray(code)
    if time.shape != code.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and code must be one-dimensional arrays of one length, two samples at least")
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) < 2:
        raise ValueError(f"fewer than two samples between {start} and {stop}")
    changes = [window[0]] + [index for index in window[1:] if code[index] != code[index - 1]]
    edges = [time[index] for index in changes] + [time[window[-1]]]
    return [(edges[k], edges[k + 1], int(code[changes[k]])) for k in range(len(changes))]
