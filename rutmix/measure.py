import math

import numpy as np

SOURCE_OHM = 50.0
LOAD_DIFFERENTIAL_OHM = 100.0
MIN_POINTS_PER_CYCLE = 64
MIN_DATA_POINTS_PER_CYCLE = 8
WHOLE_CYCLE_TOLERANCE = 1e-6
# The first two steps of a compression sweep set the small-signal gain.
SMALL_SIGNAL_STEPS = 2
SMALL_SIGNAL_SPREAD_DB = 0.5
# Readings that change by less than this share are settled, and a settling that keeps
# more than this share of its error from one reading to the next is too slow to extrapolate.
SETTLED_CHANGE = 1e-4
MAX_SETTLING_RATIO = 0.8


def _finite_number(name, value):
    if isinstance(value, (complex, np.complexfloating)):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a real number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _positive(name, value):
    number = _finite_number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _finite_array(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _band(freq, fmin, fmax):
    fmin = _finite_number("fmin", fmin)
    fmax = _finite_number("fmax", fmax)
    if not fmin < fmax:
        raise ValueError(f"band {fmin}..{fmax} is empty")

    # Edges are inclusive, with room for the rounding of a swept frequency.
    slack = 1e-9 * max(abs(fmin), abs(fmax))
    inside = (freq >= fmin - slack) & (freq <= fmax + slack)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points in {fmin:g}..{fmax:g} Hz")
    return inside


def tone(t, v, freq, start, stop=None, *, periods=None):
    """Complex peak amplitude of the tone at `freq` in v(t).

    The window is start..stop, or start plus `periods` whole cycles of 1/freq;
    give exactly one of the two. It must hold a whole number of cycles within
    1e-6 relative. The result X satisfies v(t) ~ Re(X exp(j 2 pi freq t)) with t
    the simulator's own time, so a sine of amplitude A and phase 0 gives -jA.
    """
    t = _finite_array("t", t)
    v = _finite_array("v", v)
    _same_length(t=t, v=v)
    if len(t) < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time must be strictly increasing")
    freq = _positive("freq", freq)
    start = _finite_number("start", start)

    # Window
    if (stop is None) == (periods is None):
        raise ValueError("give exactly one of stop and periods")
    if periods is not None:
        if isinstance(periods, bool) or int(periods) != periods or periods < 1:
            raise ValueError(f"periods must be a positive whole number, got {periods!r}")
        stop = start + int(periods) / freq
    stop = _finite_number("stop", stop)
    cycles = (stop - start) * freq
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_CYCLE_TOLERANCE * whole:
        raise ValueError(f"window {start:g}..{stop:g} s holds {cycles:.9g} cycles of {freq:g} Hz")
    period = 1.0 / freq
    slack = 1e-9 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the data {t[0]:g}..{t[-1]:g} s")

    # Data density over the samples that the interpolation uses
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), len(t) - 1)
    used = t[first:last + 1]
    if len(used) < 2 or np.max(np.diff(used)) > period / MIN_DATA_POINTS_PER_CYCLE:
        raise ValueError(f"fewer than {MIN_DATA_POINTS_PER_CYCLE} samples per cycle of {freq:g} Hz")

    # The grid is never coarser than the data, so the resampling adds no alias of
    # content that the simulator resolved.
    per_cycle = max(MIN_POINTS_PER_CYCLE, math.ceil(2 * len(used) / whole))
    count = whole * per_cycle
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, t, v)

    # Single-bin DFT at the window's own whole-cycle frequency
    bin_freq = whole / (stop - start)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * bin_freq * grid)))


def conversion_gain_db(v_if_peak, v_source_emf_peak):
    """Conversion gain in dB from the differential IF peak and the source EMF peak.

    The 50 ohm source's available voltage is half its EMF, and 10 log10(2) refers
    the power in the 100 ohm differential load to the 50 ohm input.
    """
    v_if = _positive("v_if_peak", v_if_peak)
    v_source = _positive("v_source_emf_peak", v_source_emf_peak)
    return 20 * math.log10(v_if / (v_source / 2)) - 10 * math.log10(LOAD_DIFFERENTIAL_OHM / SOURCE_OHM)


def block_gains_db(v_source_emf_peak, v_rf_peak, v_tank_peak, v_if_peak):
    """Voltage gains in dB of the LNA with the RF balun (source's available voltage to the RF-pair
    bases), the mixer (to the IF tank) and the IF buffer (to the load), from differential peaks."""
    source = _positive("v_source_emf_peak", v_source_emf_peak)
    rf = _positive("v_rf_peak", v_rf_peak)
    tank = _positive("v_tank_peak", v_tank_peak)
    out = _positive("v_if_peak", v_if_peak)
    return {"lna": 20 * math.log10(rf / (source / 2)), "mixer": 20 * math.log10(tank / rf),
            "if_buffer": 20 * math.log10(out / tank)}


def settling_ratio(readings):
    """Ratio by which a tone's error falls from one reading to the next, from three complex readings.

    The readings are taken over windows of one length, at one spacing, after a step
    of the drive. A single-pole settling leaves each reading's error a fixed complex
    ratio of the one before. Readings that no longer change give a ratio of 0.
    """
    values = _finite_array("readings", readings, dtype=complex)
    if len(values) != 3:
        raise ValueError(f"a settling ratio needs 3 readings, got {len(values)}")
    first, second, last = values
    if last == 0:
        raise ValueError("the last reading is zero")
    if abs(last - second) <= SETTLED_CHANGE * abs(last):
        return 0j
    if second == first:
        raise ValueError("the first two readings are equal, so the step left nothing to settle")
    ratio = (last - second) / (second - first)
    if abs(ratio) >= MAX_SETTLING_RATIO:
        raise ValueError(f"the readings keep {abs(ratio):.2f} of their change from one to the next, "
                         f"so they settle too slowly to extrapolate")
    return complex(ratio)


def settled_tone(readings, ratio=None):
    """End value of a tone that settles geometrically after a step, from complex readings.

    Three readings give their own ratio and Aitken's extrapolation. Two readings
    need the ratio of another step of the same settling, read three times.
    Readings that no longer change are returned as they are.
    """
    values = _finite_array("readings", readings, dtype=complex)
    if len(values) != (3 if ratio is None else 2):
        raise ValueError(f"{len(values)} readings, where 3 are needed, or 2 with a ratio")
    if values[-1] == 0:
        raise ValueError("the last reading is zero")
    if abs(values[-1] - values[-2]) <= SETTLED_CHANGE * abs(values[-1]):
        return complex(values[-1])

    if ratio is None:
        ratio = settling_ratio(values)
    else:
        ratio = complex(_finite_array("ratio", [ratio], dtype=complex)[0])
        if abs(ratio) >= MAX_SETTLING_RATIO:
            raise ValueError(f"a ratio of {abs(ratio):.2f} settles too slowly to extrapolate")
    last, before = values[-1], values[-2]
    return complex(last + (last - before) * ratio / (1 - ratio))


def p1db_input_dbm(pin_dbm, gain_db, reference_db=None):
    """Input 1 dB compression point of a stepped sweep, in dBm.

    The small-signal reference is reference_db where it is given, read at a level
    below the sweep, and otherwise the mean gain of the first two steps. The result
    is interpolated linearly between the two steps that straddle 1 dB below it.
    """
    pin = _finite_array("pin_dbm", pin_dbm)
    gain = _finite_array("gain_db", gain_db)
    _same_length(pin_dbm=pin, gain_db=gain)
    least = 4 if reference_db is None else 2
    if len(pin) < least:
        raise ValueError(f"a compression sweep needs at least {least} steps, got {len(pin)}")
    if not np.all(np.diff(pin) > 0):
        raise ValueError("input levels must be strictly ascending")

    if reference_db is None:
        small_signal = gain[:SMALL_SIGNAL_STEPS]
        if np.ptp(small_signal) > SMALL_SIGNAL_SPREAD_DB:
            raise ValueError(
                f"first steps differ by {np.ptp(small_signal):.2f} dB, so they are not small-signal"
            )
        target = np.mean(small_signal) - 1.0
    else:
        target = _finite_number("reference_db", reference_db) - 1.0
        if gain[0] <= target:
            raise ValueError(f"the first step is already 1 dB below {target + 1.0:.2f} dB, "
                             "so the 1 dB point lies below the sweep")

    compressed = np.nonzero(gain <= target)[0]
    if compressed.size == 0:
        raise ValueError(f"gain never falls 1 dB below {target + 1.0:.2f} dB")
    step = int(compressed[0])
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    return float(pin[step - 1] + fraction * (pin[step] - pin[step - 1]))


def s11_from_impedance(z, z0=SOURCE_OHM):
    """Reflection coefficient of impedance z (scalar or array) against z0."""
    z = np.asarray(z, dtype=complex)
    z0 = _positive("z0", z0)
    if not np.all(np.isfinite(z)):
        raise ValueError("impedance holds a value that is not finite")
    if np.any(z + z0 == 0):
        raise ValueError("impedance equals -z0")
    return (z - z0) / (z + z0)


def s11_db(freq, s11, fmin, fmax):
    """Worst (largest) |S11| in dB over fmin..fmax inclusive."""
    freq = _finite_array("freq", freq)
    s11 = _finite_array("s11", s11, dtype=complex)
    _same_length(freq=freq, s11=s11)
    magnitude = np.abs(s11[_band(freq, fmin, fmax)])

    # An exact zero comes from a port on no simulated network, not from a match.
    if np.any(magnitude == 0):
        raise ValueError("|S11| is exactly zero in the band")
    return float(20 * np.log10(np.max(magnitude)))


def mu_min(freq, s11, s12, s21, s22, fmin, fmax):
    """Least Edwards-Sinsky mu over fmin..fmax inclusive, as (mu, frequency).

    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21.
    """
    freq = _finite_array("freq", freq)
    s11 = _finite_array("s11", s11, dtype=complex)
    s12 = _finite_array("s12", s12, dtype=complex)
    s21 = _finite_array("s21", s21, dtype=complex)
    s22 = _finite_array("s22", s22, dtype=complex)
    _same_length(freq=freq, s11=s11, s12=s12, s21=s21, s22=s22)
    inside = _band(freq, fmin, fmax)
    freq, s11, s12, s21, s22 = (array[inside] for array in (freq, s11, s12, s21, s22))

    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where S22 and S12 S21 both vanish")
    mu = (1 - np.abs(s11) ** 2) / denominator
    least = int(np.argmin(mu))
    return float(mu[least]), float(freq[least])


def worst(values, kind):
    """The worst of named figures as (name, value); kind is 'max' or 'min'."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', got {kind!r}")
    if not values:
        raise ValueError("no figures to pick from")
    figures = {name: _finite_number(name, value) for name, value in values.items()}
    pick = max if kind == "max" else min
    name = pick(figures, key=figures.__getitem__)
    return name, figures[name]


def emf_peak(dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of a source whose available power into a matched load is dbm."""
    dbm = _finite_number("dbm", dbm)
    return math.sqrt(8 * _positive("source_ohm", source_ohm) * 1e-3 * 10 ** (dbm / 10))


def power_dbm(v_peak, load_ohm=LOAD_DIFFERENTIAL_OHM):
    """Power in dBm of a sine of peak amplitude v_peak across load_ohm."""
    v_peak = _positive("v_peak", v_peak)
    return 10 * math.log10(v_peak ** 2 / (2 * _positive("load_ohm", load_ohm)) / 1e-3)


def time_average(t, values):
    """Mean of values(t) weighted by time, for the uneven steps of a transient."""
    t = _finite_array("t", t)
    values = _finite_array("values", values)
    _same_length(t=t, values=values)
    if len(t) < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time must be strictly increasing")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def dsb_noise_figure_db(input_noise_lna, output_noise_if, conversion_gain, temp_c, source_ohm=SOURCE_OHM):
    """DSB noise figure estimate from two .noise runs and a conversion gain.

    input_noise_lna is the LNA's input-referred noise density (V/sqrt(Hz)) with
    the source resistor in it, output_noise_if the IF output noise density with
    the LO stopped, and conversion_gain the IF voltage over the source EMF. The
    source noise of both sidebands reaches the IF, hence the factor 2.
    """
    input_noise_lna = _positive("input_noise_lna", input_noise_lna)
    output_noise_if = _positive("output_noise_if", output_noise_if)
    conversion_gain = _positive("conversion_gain", conversion_gain)
    kelvin = _finite_number("temp_c", temp_c) + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    source = 4 * 1.380649e-23 * kelvin * _positive("source_ohm", source_ohm)
    factor = input_noise_lna ** 2 / source + output_noise_if ** 2 / (2 * source * conversion_gain ** 2)
    return 10 * math.log10(factor)


# Phase steps above this between sweep points cannot be unwrapped safely.
MAX_PHASE_STEP_DEG = 90.0


def injection_loop_gain(v_forward, v_return, i_return, injected=1.0):
    """Loop gain T from a voltage and a current injection at one break point.

    The voltage run drives a series source between the return side (the node
    that drives the break) and the forward side (the input that the loop goes on
    from), and gives v_forward and v_return. The current run drives `injected`
    into the break point with the series source at 0 V, and gives i_return, the
    current that the return side delivers into the break point. T is positive
    real for negative feedback at DC, and 1 + T is the return difference.
    """
    v_forward = _finite_array("v_forward", v_forward, dtype=complex)
    v_return = _finite_array("v_return", v_return, dtype=complex)
    i_return = _finite_array("i_return", i_return, dtype=complex)
    _same_length(v_forward=v_forward, v_return=v_return, i_return=i_return)
    injected = _finite_number("injected", injected)
    if injected == 0:
        raise ValueError("the injected current must not be zero")
    if np.any(v_forward == 0):
        raise ValueError("v_forward is zero, so the voltage injection reached no loop")
    i_forward = injected + i_return
    if np.any(i_forward == 0):
        raise ValueError("no injected current reaches the forward side")

    # Middlebrook's combination of the voltage and current ratios
    t_voltage = -v_return / v_forward
    t_current = -i_return / i_forward
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise ValueError("the two injections are inconsistent (Tv + Ti = -2)")
    return (t_voltage * t_current - 1) / denominator


def phase_margin_deg(freq, loop_gain):
    """Least phase margin of a loop gain T(f) over its unity-gain crossings, as (degrees, Hz).

    T must be above unity with a phase within 90 degrees of zero at the first
    frequency (negative feedback at DC) and below unity at the last, with the
    phase sampled finely enough to unwrap. The margin at each crossing is 180
    degrees plus the unwrapped phase there, interpolated in log frequency.
    """
    freq = _finite_array("freq", freq)
    gain = _finite_array("loop_gain", loop_gain, dtype=complex)
    _same_length(freq=freq, loop_gain=gain)
    if len(freq) < 3:
        raise ValueError("a loop gain sweep needs at least 3 points")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is exactly zero at some frequency")

    # Sweep ends
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the first frequency, so the loop never has gain")
    if magnitude[-1] >= 1:
        raise ValueError(f"|T| is still {magnitude[-1]:.3g} at the last frequency, so it never crosses unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at the first frequency, "
                         "so the loop is not negative feedback there")
    if np.max(np.abs(np.diff(phase))) > MAX_PHASE_STEP_DEG:
        raise ValueError("the phase moves too far between sweep points to unwrap")

    # Every crossing of unity, up or down
    level = np.log10(magnitude)
    log_freq = np.log10(freq)
    margins = []
    above = level > 0
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[k] / (level[k] - level[k + 1])
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossing_freq = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        margins.append((180.0 + crossing_phase, crossing_freq))
    return tuple(float(x) for x in min(margins))


def value_at(freq, values, at):
    """The sample of values at the swept frequency `at`, which must be one of the points."""
    freq = _finite_array("freq", freq)
    values = _finite_array("values", values, dtype=complex)
    _same_length(freq=freq, values=values)
    at = _positive("at", at)
    hits = np.nonzero(np.abs(freq - at) <= 1e-9 * at)[0]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} sweep points at {at:g} Hz")
    return complex(values[hits[0]])


def available_gain_db(v_out, v_source_emf):
    """Voltage gain in dB from a source's available voltage (half its EMF) to v_out (peak or phasor)."""
    v_out = _finite_number("|v_out|", abs(complex(v_out)))
    v_source = _finite_number("|v_source_emf|", abs(complex(v_source_emf)))
    if v_out == 0 or v_source == 0:
        raise ValueError("a gain needs non-zero voltages")
    return 20 * math.log10(v_out / (v_source / 2))


def shared_period(freqs):
    """The shortest time that holds a whole number of cycles of every tone in freqs, in seconds.

    Every mixing product of the tones then also completes whole cycles in it, so a
    window of whole shared periods keeps them all out of each other's DFT bins. The
    tones must be whole numbers of hertz.
    """
    if isinstance(freqs, (str, bytes)) or not hasattr(freqs, "__iter__"):
        raise ValueError(f"freqs must be a sequence of frequencies, got {freqs!r}")
    divisor = 0
    for freq in freqs:
        freq = _positive("freq", freq)
        hertz = round(freq)
        if abs(freq - hertz) > 1e-12 * freq:
            raise ValueError(f"{freq!r} Hz is not a whole number of hertz")
        divisor = math.gcd(divisor, hertz)
    if divisor == 0:
        raise ValueError("no frequencies given")
    return 1.0 / divisor


def whole_period_window(freqs, ramp, settle, length):
    """Ramp, window start and window stop of a transient that carries the tones in freqs, in seconds.

    The ramp and the window are each the fewest whole shared periods of the tones that
    last at least ramp and length, and the window opens settle after the ramp ends.
    """
    period = shared_period(freqs)
    ramp = _positive("ramp", ramp)
    settle = _finite_number("settle", settle)
    length = _positive("length", length)
    if settle < 0:
        raise ValueError(f"settle must not be negative, got {settle}")

    # The 1e-9 keeps a length of exactly n periods at n after rounding
    def whole(duration):
        return period * math.ceil(duration / period - 1e-9)

    ramp_end = whole(ramp)
    start = ramp_end + settle
    return ramp_end, start, start + whole(length)
