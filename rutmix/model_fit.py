"""Parameters of the Verilog-A chain model from block runs."""
import math

import numpy as np

from rutmix.measure import SOURCE_OHM, _finite_array, _finite_number, _positive, _same_length

# Samples of one period for the describing functions
PERIOD_SAMPLES = 512
# Fit points compressed by more than this leave the tanh's shape behind
MAX_FIT_COMPRESSION_DB = 6.0
# A knee is only seen once some point has compressed by this much
MIN_SEEN_COMPRESSION_DB = 0.5
SMALL_SIGNAL_SPREAD_DB = 0.2

# Parameters of model/rutmix_rx.va that block runs give, beside the range select gain_hi
MODEL_PARAMETERS = (
    "r_in_high", "r_in_low", "lna_gain_high", "lna_gain_low", "lna_limit_high", "lna_limit_low",
    "r_lo", "lo_gain", "mixer_gm", "mixer_limit", "tank_r", "tank_l", "tank_c", "buffer_gain", "buffer_r_out",
)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    kelvin = _finite_number("temp_c", temp_c) + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def equivalent_resistance(v_port, v_source_emf, source_ohm=SOURCE_OHM):
    """The real port resistance that a source of this EMF behind source_ohm drives to |v_port|."""
    ratio = _positive("|v_port|", abs(complex(v_port))) / _positive("|v_source_emf|", abs(complex(v_source_emf)))
    if ratio >= 1:
        raise ValueError(f"the port holds {ratio:.3g} of the EMF, which no passive port does")
    return _positive("source_ohm", source_ohm) * ratio / (1 - ratio)


def tanh_compression(u):
    """Fundamental of tanh(u sin x) over that of u sin x, 1 for a small u."""
    u = _finite_array("u", np.atleast_1d(u))
    if np.any(u <= 0):
        raise ValueError("drive levels must be positive")
    phase = 2 * np.pi * (np.arange(PERIOD_SAMPLES) + 0.5) / PERIOD_SAMPLES
    sine = np.sin(phase)
    fundamental = 2 / PERIOD_SAMPLES * np.tanh(np.outer(u, sine)) @ sine
    return fundamental / u


def switching_fundamental(lo_peak, temp_c):
    """Fundamental of tanh(v_lo / 2 Vt) for a sine LO of this peak, 4/pi for a hard switch."""
    u = _positive("lo_peak", lo_peak) / (2 * thermal_voltage(temp_c))
    return float(u * tanh_compression(u)[0])


def tanh_knee(amplitudes, gains, small_signal=None):
    """Input knee x and small-signal gain g0 of a stage out = g0 x tanh(in / x).

    amplitudes are the input peaks of a stepped sweep, ascending, and gains the
    output over input peak at each. Where small_signal is given (from an AC run
    or a settled step below the sweep), it is g0 and no step may exceed it by
    more than 0.2 dB. Otherwise the first step sets g0, and the second must agree
    with it within 0.2 dB. The knee is a least-squares fit in dB of the
    describing function to the points compressed by at most 6 dB, and one of
    them must be compressed by at least 0.5 dB.
    """
    amplitudes = _finite_array("amplitudes", amplitudes)
    gains = _finite_array("gains", gains)
    _same_length(amplitudes=amplitudes, gains=gains)
    least = 4 if small_signal is None else 3
    if len(amplitudes) < least:
        raise ValueError(f"a compression sweep needs at least {least} steps, got {len(amplitudes)}")
    if np.any(amplitudes <= 0) or np.any(gains <= 0):
        raise ValueError("amplitudes and gains must be positive")
    if not np.all(np.diff(amplitudes) > 0):
        raise ValueError("amplitudes must rise strictly")

    # Small-signal reference
    levels_db = 20 * np.log10(gains)
    if small_signal is None:
        if abs(levels_db[1] - levels_db[0]) > SMALL_SIGNAL_SPREAD_DB:
            raise ValueError(f"first steps differ by {abs(levels_db[1] - levels_db[0]):.2f} dB, so they are not small-signal")
        g0_db = levels_db[0]
    else:
        g0_db = 20 * math.log10(_positive("small_signal", small_signal))
        if np.max(levels_db) - g0_db > SMALL_SIGNAL_SPREAD_DB:
            raise ValueError(f"a step's gain exceeds the small-signal gain by {np.max(levels_db) - g0_db:.2f} dB")
    compression = g0_db - levels_db
    used = compression <= MAX_FIT_COMPRESSION_DB
    if not np.any(compression[used] >= MIN_SEEN_COMPRESSION_DB):
        raise ValueError(f"no step is compressed by {MIN_SEEN_COMPRESSION_DB} to {MAX_FIT_COMPRESSION_DB} dB")

    def error(log_knee):
        model = 20 * np.log10(tanh_compression(amplitudes[used] / math.exp(log_knee)))
        return float(np.sum((model + compression[used]) ** 2))

    # Coarse scan, then golden section around the best point
    grid = np.log(amplitudes[-1]) + np.linspace(-8, 4, 241)
    best = int(np.argmin([error(x) for x in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    return math.exp(0.5 * (low + high)), 10 ** (g0_db / 20)


def parallel_rlc(freq, impedance):
    """R, L and C of the parallel tank whose admittance fits 1/impedance by least squares."""
    freq = _finite_array("freq", freq)
    impedance = _finite_array("impedance", impedance, dtype=complex)
    _same_length(freq=freq, impedance=impedance)
    if len(freq) < 3 or freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("a tank fit needs at least 3 positive, rising frequencies")
    if np.any(impedance == 0):
        raise ValueError("the impedance is exactly zero")
    admittance = 1 / impedance
    omega = 2 * np.pi * freq

    # C and 1/L from the imaginary part, on a normalised frequency
    reference = float(np.sqrt(omega[0] * omega[-1]))
    x = omega / reference
    matrix = np.column_stack([x, -1 / x])
    (c_scaled, l_scaled), *_ = np.linalg.lstsq(matrix, admittance.imag, rcond=None)
    capacitance = c_scaled / reference
    inverse_inductance = l_scaled * reference
    if capacitance <= 0 or inverse_inductance <= 0:
        raise ValueError(f"no passive parallel tank fits: C={capacitance:.3g}, 1/L={inverse_inductance:.3g}")

    # G where the tank resonates, since the coil's loss makes it vary over the band
    resonance = math.sqrt(inverse_inductance / capacitance) / (2 * math.pi)
    if not freq[0] <= resonance <= freq[-1]:
        raise ValueError(f"the tank resonates at {resonance:.4g} Hz, outside the sweep")
    conductance = float(np.interp(resonance, freq, admittance.real))
    if conductance <= 0:
        raise ValueError(f"the tank's conductance {conductance:.3g} S at resonance is not positive")
    return 1 / conductance, 1 / inverse_inductance, float(capacitance)


def tank_impedance(r, l, c, freq):
    """Impedance of a parallel R, L, C at freq."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l))


def z_from_s(s, z0):
    """Z matrix of a two-port from its S matrix with z0 at both ports."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise ValueError("S must be a finite 2x2 matrix")
    identity = np.eye(2)
    if abs(np.linalg.det(identity - s)) < 1e-12:
        raise ValueError("I - S is singular, so Z does not exist")
    return _positive("z0", z0) * (identity + s) @ np.linalg.inv(identity - s)


def loaded_two_port(z, load_ohm):
    """Input impedance, voltage gain and output impedance of a two-port with its load.

    The output impedance is seen with the input open, which is how the mixer's
    current output leaves the tank.
    """
    z = np.asarray(z, dtype=complex)
    load = _positive("load_ohm", load_ohm)
    z11, z12, z21, z22 = z[0, 0], z[0, 1], z[1, 0], z[1, 1]
    z_in = z11 - z12 * z21 / (z22 + load)
    gain = z21 * load / (z11 * (z22 + load) - z12 * z21)
    return complex(z_in), complex(gain), complex(z22)


def mixer_transconductance(conversion, tank_at_if, lo_fundamental):
    """RF-pair transconductance that gives this tank-over-RF conversion through the switching."""
    conversion = _positive("conversion", conversion)
    tank = _positive("|tank_at_if|", abs(complex(tank_at_if)))
    fundamental = _positive("lo_fundamental", lo_fundamental)
    # The product of the RF and the switching's fundamental puts half of it at the IF
    return conversion / (tank * fundamental / 2)


def open_circuit_gain(loaded_gain, r_out, load_ohm):
    """Gain behind r_out that gives loaded_gain into load_ohm."""
    gain = _positive("|loaded_gain|", abs(complex(loaded_gain)))
    r_out = _finite_number("r_out", r_out)
    if r_out < 0:
        raise ValueError(f"output resistance {r_out} is negative")
    load = _positive("load_ohm", load_ohm)
    return gain * (r_out + load) / load


def band_parameters(values, gain_hi, freq, pad, bases, index, reference_freq):
    """Model parameters at one RF frequency of an AC sweep of the LNA block.

    The AC sweep is driven by a 1 V EMF behind 50 ohm and gives the pad voltage
    and the RF-pair bases. The range's input share and LNA gain follow the
    sweep's ratio to its own value at reference_freq, where values hold.
    """
    freq = _finite_array("freq", freq)
    pad = _finite_array("pad", pad, dtype=complex)
    bases = _finite_array("bases", bases, dtype=complex)
    _same_length(freq=freq, pad=pad, bases=bases)
    if np.any(pad == 0) or np.any(bases == 0):
        raise ValueError("the LNA sweep holds a zero voltage")
    hits = np.nonzero(np.abs(freq - reference_freq) <= 1e-9 * reference_freq)[0]
    if len(hits) != 1:
        raise ValueError(f"the sweep does not hold {reference_freq:g} Hz once")
    reference = int(hits[0])
    if not 0 <= index < len(freq):
        raise ValueError(f"index {index} is outside the sweep")

    label = "high" if gain_hi else "low"
    result = dict(values)
    r_in = _positive(f"r_in_{label}", values[f"r_in_{label}"])
    share = r_in / (r_in + SOURCE_OHM) * abs(pad[index]) / abs(pad[reference])
    if share >= 1:
        raise ValueError(f"the pad holds {share:.3g} of the EMF at {freq[index]:g} Hz")
    result[f"r_in_{label}"] = SOURCE_OHM * share / (1 - share)
    gain = abs(bases[index] / pad[index]) / abs(bases[reference] / pad[reference])
    result[f"lna_gain_{label}"] = _positive(f"lna_gain_{label}", values[f"lna_gain_{label}"]) * gain
    return result
