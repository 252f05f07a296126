import numpy as np

# A swept point counts as the asked frequency within this share of the step.
GRID_TOLERANCE = 1e-3


def _sweep(freq, s21):
    try:
        freq = np.asarray(freq, dtype=float)
        s21 = np.asarray(s21, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("frequency and S21 must be numeric") from None
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 3:
        raise ValueError("frequency and S21 must be equal 1-D sweeps of at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ValueError("sweep holds a value that is not finite")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequency must rise strictly")
    if np.any(s21 == 0):
        raise ValueError("S21 is exactly zero, so the port sees no network")
    return freq, s21


def gain_db_at(freq, s21, at):
    """|S21| in dB at a swept frequency; the sweep must hold that point."""
    freq, s21 = _sweep(freq, s21)
    index = int(np.argmin(np.abs(freq - at)))
    step = np.min(np.diff(freq))
    if abs(freq[index] - at) > GRID_TOLERANCE * step:
        raise ValueError(f"{at:g} Hz is not a point of the sweep")
    return float(20 * np.log10(abs(s21[index])))


def peak(freq, s21):
    """Frequency and |S21| in dB of the largest gain, refined by a parabola in dB.

    A peak on either end of the sweep lies outside it, so it raises.
    """
    freq, s21 = _sweep(freq, s21)
    gain = 20 * np.log10(np.abs(s21))
    index = int(np.argmax(gain))
    if index in (0, len(gain) - 1):
        raise ValueError(f"the largest gain lies on the sweep's end at {freq[index]:g} Hz")

    # Vertex of the parabola through the three points around the largest
    f0, f1, f2 = freq[index - 1:index + 2]
    g0, g1, g2 = gain[index - 1:index + 2]
    a = np.array([[f0 * f0, f0, 1.0], [f1 * f1, f1, 1.0], [f2 * f2, f2, 1.0]])
    c2, c1, c0 = np.linalg.solve(a, [g0, g1, g2])
    vertex = -c1 / (2 * c2)
    return float(vertex), float(c0 + c1 * vertex + c2 * vertex * vertex)
