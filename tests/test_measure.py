import math
from pathlib import Path

import numpy as np
import pytest

from rutmix.measure import (
    block_gains_db,
    conversion_gain_db,
    dsb_noise_figure_db,
    emf_peak,
    power_dbm,
    mu_min,
    p1db_input_dbm,
    s11_db,
    s11_from_impedance,
    settled_tone,
    settling_ratio,
    shared_period,
    time_average,
    tone,
    whole_period_window,
    worst,
)
from rutmix.spice_data import read_wrdata

CASES = Path(__file__).parent / "cases"
GHZ = 1e9
PS = 1e-12


def jittered_time(stop, mean_step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# tone

def test_tone_of_sine_on_nonuniform_time():
    t = jittered_time(1000 * PS, 0.5 * PS)
    v = 0.2 + 3e-3 * np.sin(2 * np.pi * 5 * GHZ * t + math.radians(40))
    result = tone(t, v, 5 * GHZ, 400 * PS, 600 * PS)
    assert abs(result - 3e-3 * np.exp(1j * math.radians(40 - 90))) < 3e-6


def test_tone_rejects_other_whole_cycle_tones():
    t = jittered_time(600 * PS, 0.5 * PS)
    rf = 10e-3 * np.sin(2 * np.pi * 60 * GHZ * t)
    lo = 50e-3 * np.cos(2 * np.pi * 55 * GHZ * t)
    intermediate = 3e-3 * np.cos(2 * np.pi * 5 * GHZ * t)
    v = rf + lo + intermediate
    # Linear interpolation of the strong LO leaves about 0.2 % in the IF bin.
    assert abs(tone(t, v, 5 * GHZ, 200 * PS, periods=1) - 3e-3) < 1e-5
    assert abs(tone(t, v, 55 * GHZ, 200 * PS, 400 * PS) - 50e-3) < 5e-4
    assert abs(tone(t, v, 60 * GHZ, 200 * PS, 400 * PS) + 10e-3j) < 1e-4


def test_tone_window_and_periods_forms_agree():
    t = jittered_time(600 * PS, 0.5 * PS)
    v = 1e-3 * np.cos(2 * np.pi * 60 * GHZ * t + 1.0)
    by_window = tone(t, v, 60 * GHZ, 100 * PS, 300 * PS)
    by_periods = tone(t, v, 60 * GHZ, 100 * PS, periods=12)
    assert by_window == pytest.approx(by_periods, rel=1e-9)


def test_tone_on_ngspice_transient():
    data = read_wrdata(CASES / "wrdata_tran_rc.txt", ["vin", "vout"])
    source = tone(data["x"], data["vin"], 5 * GHZ, 200 * PS, 400 * PS)
    output = tone(data["x"], data["vout"], 5 * GHZ, 200 * PS, 400 * PS)
    assert abs(source - 3e-3 * np.exp(-1j * math.radians(60))) < 3e-6
    low_pass = 1 / (1 + 2j * np.pi * 5 * GHZ * 50 * 0.2e-12)
    assert abs(output / source - low_pass) < 1e-3


def _tone_case(change):
    t = jittered_time(600 * PS, 0.5 * PS)
    arguments = dict(t=t, v=np.sin(2 * np.pi * 5 * GHZ * t), freq=5 * GHZ, start=200 * PS, stop=400 * PS)
    change(arguments)
    return arguments


@pytest.mark.parametrize(
    "change",
    [
        lambda a: a.update(stop=450 * PS),
        lambda a: a.update(start=-100 * PS, stop=100 * PS),
        lambda a: a.update(start=500 * PS, stop=700 * PS),
        lambda a: a.update(t=a["t"][::60], v=a["v"][::60]),
        lambda a: a["v"].__setitem__(500, np.nan),
        lambda a: a["t"].__setitem__(500, a["t"][499]),
        lambda a: a.update(v=a["v"][:-1]),
        lambda a: a.update(stop=None),
        lambda a: a.update(periods=1),
        lambda a: a.update(stop=None, periods=1.5),
        lambda a: a.update(freq=-5 * GHZ, start=400 * PS, stop=200 * PS),
    ],
    ids=["partial cycle", "before data", "after data", "too sparse", "nan", "repeated time",
         "lengths differ", "no stop", "stop and periods", "half period", "negative frequency"],
)
def test_tone_bad_input_raises(change):
    with pytest.raises(ValueError):
        tone(**_tone_case(change))


# conversion gain

def test_conversion_gain_known_value():
    assert conversion_gain_db(0.1, 0.02) == pytest.approx(20 - 3.0103, abs=1e-4)
    assert conversion_gain_db(0.02, 0.1) == pytest.approx(-20 + 12.0412 - 3.0103, abs=1e-4)


@pytest.mark.parametrize("v_if, v_source", [(0, 0.1), (-0.1, 0.1), (0.1, 0), (0.1, -0.2),
                                            (np.nan, 0.1), (0.1, np.inf), (0.1j, 0.1)])
def test_conversion_gain_bad_input_raises(v_if, v_source):
    with pytest.raises(ValueError):
        conversion_gain_db(v_if, v_source)


# P1dB

def tanh_p1db_dbm(v0):
    """Input P1dB of an output amplitude v0 tanh(a / v0) from 50 ohm, where tanh(x) / x = 10^(-1/20)."""
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if math.tanh(middle) / middle > 10 ** -0.05 else (low, middle)
    return 10 * math.log10((low * v0) ** 2 / (2 * 50) / 1e-3)


def test_p1db_of_tanh_compression():
    v0 = 0.06
    expected_dbm = tanh_p1db_dbm(v0)
    pin = np.arange(-40.0, -8.0, 2.0)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 12 + 20 * np.log10(v0 * np.tanh(amplitude / v0) / amplitude)
    assert p1db_input_dbm(pin, gain) == pytest.approx(expected_dbm, abs=0.1)


def test_p1db_interpolates_between_straddling_steps():
    assert p1db_input_dbm([-30, -28, -26, -24], [10.1, 9.9, 9.5, 8.5]) == pytest.approx(-25.0)
    assert p1db_input_dbm([-30, -28, -26, -24, -22], [10, 10, 8.6, 9.5, 7]) == pytest.approx(-26 - 2 * 0.4 / 1.4)


@pytest.mark.parametrize(
    "pin, gain",
    [
        ([-30, -28, -26, -24], [10, 10, 9.5, 9.1]),
        ([-30, -28, -28, -24], [10, 10, 9.5, 8.0]),
        ([-30, -32, -26, -24], [10, 10, 9.5, 8.0]),
        ([-30, -28, -26], [10, 10, 8.0]),
        ([-30, -28, -26, -24], [10, 10, 9.5]),
        ([-30, -28, -26, -24], [10, np.nan, 9.5, 8.0]),
        ([-30, -28, -26, -24], [10, 11, 9.5, 8.0]),
    ],
    ids=["never compresses", "repeated level", "descending", "three steps", "lengths differ",
         "nan", "not small-signal"],
)
def test_p1db_bad_sweep_raises(pin, gain):
    with pytest.raises(ValueError):
        p1db_input_dbm(pin, gain)


def test_p1db_from_a_given_reference():
    # The reference comes from a settled level below the sweep, so the first steps may compress
    assert p1db_input_dbm([-16, -14, -12, -10], [9.7, 9.4, 8.6, 8.3], reference_db=10.0) == pytest.approx(-13.0)
    assert p1db_input_dbm([-4, -2], [9.5, 8.5], reference_db=10.0) == pytest.approx(-3.0)


def test_p1db_of_tanh_compression_from_a_given_reference():
    v0 = 0.06
    expected_dbm = tanh_p1db_dbm(v0)
    pin = np.arange(-24.0, -8.0, 2.0)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = -0.5 + 20 * np.log10(v0 * np.tanh(amplitude / v0) / amplitude)
    assert p1db_input_dbm(pin, gain, reference_db=-0.5) == pytest.approx(expected_dbm, abs=0.1)


@pytest.mark.parametrize(
    "pin, gain, reference",
    [
        ([-16, -14, -12, -10], [9.7, 9.5, 9.2, 9.1], 10.0),
        ([-16, -14, -12, -10], [8.9, 8.5, 8.0, 7.1], 10.0),
        ([-16], [8.5], 10.0),
        ([-16, -14, -12], [9.7, 9.5, 8.5], np.nan),
        ([-16, -14, -12], [9.7, 9.5, 8.5], "10 dB"),
    ],
    ids=["never compresses", "starts compressed", "one step", "nan reference", "garbled reference"],
)
def test_p1db_from_a_given_reference_bad_input_raises(pin, gain, reference):
    with pytest.raises(ValueError):
        p1db_input_dbm(pin, gain, reference_db=reference)


# settled tone

def _settling(end, start, ratio, count=3):
    return [end + (start - end) * ratio ** k for k in range(count)]


@pytest.mark.parametrize("ratio", [0.3, 0.62 * np.exp(-0.13j), 0.05])
def test_settled_tone_of_a_geometric_settling(ratio):
    end = 0.02 * np.exp(1.2j)
    readings = _settling(end, 0.014 * np.exp(0.9j), ratio)
    assert abs(settled_tone(readings) - end) < 1e-12
    # the last reading alone is off by more than a factor that the extrapolation removes
    assert abs(readings[-1] - end) > 1e-5


@pytest.mark.parametrize("rising", [True, False])
def test_settled_tone_from_below_and_above(rising):
    end = 0.5
    start = 0.4 if rising else 0.6
    assert settled_tone(_settling(end, start, 0.3)) == pytest.approx(end, rel=1e-12)


def test_settled_tone_of_settled_readings_is_the_last():
    readings = [0.1 + 1e-7, 0.1 - 2e-7, 0.1]
    assert settled_tone(readings) == 0.1


def test_settling_ratio_of_a_geometric_settling():
    ratio = 0.3 * np.exp(-0.12j)
    assert settling_ratio(_settling(0.02, 0.05, ratio)) == pytest.approx(ratio, rel=1e-9)


def test_settling_ratio_of_settled_readings_is_zero():
    # A fast tank has settled by the second reading, and the rest of its change is noise
    readings = [0.09, 0.1 + 3e-7, 0.1 - 2e-7]
    assert settling_ratio(readings) == 0
    assert settled_tone(readings[1:], ratio=settling_ratio(readings)) == pytest.approx(0.1 - 2e-7, rel=1e-12)


@pytest.mark.parametrize("readings", [[0.1, 0.12], [0.1, 0.12, 0.138], [0.1, 0.1, 0.12], [0.1, 0.12, 0.0], [0.1, np.inf, 0.12]],
                         ids=["two readings", "too slow", "still then moving", "zero", "infinite"])
def test_settling_ratio_bad_input_raises(readings):
    with pytest.raises(ValueError):
        settling_ratio(readings)


@pytest.mark.parametrize("rising", [True, False])
def test_settled_tone_from_two_readings_and_a_ratio(rising):
    ratio = 0.3 * np.exp(-0.12j)
    end = 0.5 * np.exp(0.4j)
    start = 0.4 if rising else 0.6
    readings = _settling(end, start, ratio)
    assert abs(settled_tone(readings[1:], ratio=ratio) - end) < 1e-12
    # a ratio off by half leaves an error
    assert abs(settled_tone(readings[1:], ratio=ratio / 2) - end) > 1e-3


@pytest.mark.parametrize(
    "readings, ratio",
    [
        ([0.1, 0.12, 0.13], 0.3),
        ([0.12], 0.3),
        ([0.1, 0.12], 0.85),
        ([0.1, 0.12], np.nan),
        ([0.1, 0.12], "three tenths"),
    ],
    ids=["three readings", "one reading", "too slow", "nan ratio", "garbled ratio"],
)
def test_settled_tone_with_a_ratio_bad_input_raises(readings, ratio):
    with pytest.raises(ValueError):
        settled_tone(readings, ratio=ratio)


@pytest.mark.parametrize(
    "readings",
    [
        [0.1, 0.12],
        [0.1, 0.12, 0.13, 0.135],
        [0.1, 0.12, np.nan],
        [0.1, 0.1, 0.12],
        [0.1, 0.12, 0.138],
        [0.1, 0.12, 0.09],
        [0.1, 0.05, 0.0],
        "0.1 0.12 0.13",
    ],
    ids=["two readings", "four readings", "nan", "still then moving", "too slow", "growing swing",
         "zero", "garbled"],
)
def test_settled_tone_bad_input_raises(readings):
    with pytest.raises(ValueError):
        settled_tone(readings)


# S11

def test_s11_from_impedance_known_values():
    np.testing.assert_allclose(s11_from_impedance([50, 100, 25, 50 + 50j]),
                               [0, 1 / 3, -1 / 3, 50j / (100 + 50j)], atol=1e-15)
    assert s11_from_impedance(75, z0=75) == 0


@pytest.mark.parametrize("z", [-50, np.nan])
def test_s11_from_impedance_bad_input_raises(z):
    with pytest.raises(ValueError):
        s11_from_impedance(z)


@pytest.mark.parametrize("reverse", [False, True])
def test_s11_db_worst_in_band(reverse):
    freq = np.array([57, 58, 60, 62, 63]) * GHZ
    s11 = np.array([0.9, 0.2j, -0.3, 0.25, 0.8])
    edge = np.array([0.9, 0.35j, -0.3, 0.25, 0.8])
    if reverse:
        freq, s11, edge = freq[::-1], s11[::-1], edge[::-1]
    assert s11_db(freq, s11, 58 * GHZ, 62 * GHZ) == pytest.approx(20 * math.log10(0.3))
    assert s11_db(freq, edge, 58 * GHZ, 62 * GHZ) == pytest.approx(20 * math.log10(0.35))


@pytest.mark.parametrize(
    "freq, s11, band",
    [
        ([57e9, 60e9, 63e9], [0.1, 0.2, 0.1], (58e9, 62e9)),
        ([58e9, 60e9, 62e9], [0.1, np.nan, 0.1], (58e9, 62e9)),
        ([58e9, 60e9, 62e9], [0.1, 0.2], (58e9, 62e9)),
        ([58e9, 60e9, 62e9], [0.1, 0.2, 0.1], (62e9, 58e9)),
        ([58e9, 60e9, 62e9], [0, 0, 0], (58e9, 62e9)),
    ],
    ids=["one point in band", "nan", "lengths differ", "empty band", "exact zero"],
)
def test_s11_db_bad_input_raises(freq, s11, band):
    with pytest.raises(ValueError):
        s11_db(freq, s11, *band)


# Stability

def mu_of(s11, s12, s21, s22):
    one = np.ones(2)
    value, _ = mu_min([1 * GHZ, 2 * GHZ], s11 * one, s12 * one, s21 * one, s22 * one, 1 * GHZ, 2 * GHZ)
    return value


def test_mu_of_hand_worked_two_ports():
    # Matched 6 dB attenuator: mu = 1 / |S21|^2
    assert mu_of(0, 0.5, 0.5, 0) == pytest.approx(4.0)
    # Unilateral amplifier: mu = 1 / |S22|, which needs conj(S11)
    assert mu_of(0.5j, 0, 3, 0.3) == pytest.approx(1 / 0.3)
    # Ports swapped give 1 / |S11| instead
    assert mu_of(0.3, 0, 3, 0.5j) == pytest.approx(1 / 0.5)
    # Bilateral and unstable: D = -0.75, mu = 0.75 / (0.875 + 1)
    assert mu_of(0.5, 0.5, 2, 0.5) == pytest.approx(0.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_min_picks_least_frequency(reverse):
    freq = np.array([1, 2, 3, 4]) * GHZ
    loss = np.array([0.5, 0.8, 0.6, 0.9])
    zero = np.zeros(4)
    if reverse:
        freq, loss = freq[::-1], loss[::-1]
    assert mu_min(freq, zero, loss, loss, zero, 1 * GHZ, 3 * GHZ) == pytest.approx((1 / 0.64, 2 * GHZ))
    assert mu_min(freq, zero, loss, loss, zero, 3 * GHZ, 4 * GHZ) == pytest.approx((1 / 0.81, 4 * GHZ))


def test_mu_of_ngspice_passive_network_exceeds_one():
    names = ["s11", "s21", "s12", "s22"]
    data = read_wrdata(CASES / "wrdata_sp.txt", names, complex_names=names)
    value, _ = mu_min(data["x"], data["s11"], data["s12"], data["s21"], data["s22"], 1 * GHZ, 3 * GHZ)
    assert value > 1


@pytest.mark.parametrize(
    "change",
    [
        lambda s: s.update(s21=[0.5, np.nan, 0.5]),
        lambda s: s.update(s22=[0, 0]),
        lambda s: s.update(s12=[0, 0, 0], s22=[0, 0, 0]),
        lambda s: s.update(fmin=2.5 * GHZ),
    ],
    ids=["nan", "lengths differ", "zero denominator", "one point in band"],
)
def test_mu_min_bad_input_raises(change):
    arguments = dict(freq=[1 * GHZ, 2 * GHZ, 3 * GHZ], s11=[0.1, 0.1, 0.1], s12=[0.5, 0.5, 0.5],
                     s21=[0.5, 0.5, 0.5], s22=[0.1, 0.1, 0.1], fmin=1 * GHZ, fmax=3 * GHZ)
    change(arguments)
    with pytest.raises(ValueError):
        mu_min(**arguments)


# Worst case across runs

@pytest.mark.parametrize("figures", [{"high": 13.4, "low": 12.1}, {"low": 12.1, "high": 13.4}])
def test_worst_in_both_orders(figures):
    assert worst(figures, "max") == ("high", 13.4)
    assert worst(figures, "min") == ("low", 12.1)


@pytest.mark.parametrize("figures, kind", [({}, "max"), ({"a": 1.0}, "mean"), ({"a": 1.0, "b": np.nan}, "min")])
def test_worst_bad_input_raises(figures, kind):
    with pytest.raises(ValueError):
        worst(figures, kind)


# source and load levels

def test_emf_of_zero_dbm_is_0632_volts():
    assert emf_peak(0) == pytest.approx(0.6325, abs=1e-4)
    assert emf_peak(-40) == pytest.approx(6.325e-3, rel=1e-3)


def test_power_of_one_volt_peak_in_100_ohm():
    assert power_dbm(1.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert power_dbm(2.0) - power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("call", [lambda: emf_peak(float("nan")), lambda: power_dbm(0), lambda: power_dbm(-1e-3)])
def test_levels_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


# time average

def test_time_average_weights_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = np.where(t <= 1.2, 1.0, 3.0)
    # 1.2 s at 1, then a ramp from 1 to 3 over 2.8 s
    assert time_average(t, values) == pytest.approx((1.2 + 2.8 * 2.0) / 4.0)
    assert time_average(t, -values) == pytest.approx(-(1.2 + 2.8 * 2.0) / 4.0)


@pytest.mark.parametrize("t", [[0.0, 1.0, 1.0], [0.0], [0.0, float("nan"), 2.0]])
def test_time_average_rejects_bad_time(t):
    with pytest.raises(ValueError):
        time_average(t, np.ones(len(t)))


# noise figure estimate

def test_noise_figure_known_answers():
    source = math.sqrt(4 * 1.380649e-23 * 300.0 * 50)
    # Only the source: 0 dB, whatever the gain
    assert dsb_noise_figure_db(source, 1e-30, 3.0, 26.85) == pytest.approx(0.0, abs=1e-9)
    # IF noise equal to both sidebands of source noise through the gain doubles the factor
    assert dsb_noise_figure_db(source, math.sqrt(2) * source * 2, 2.0, 26.85) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_falls_with_gain():
    source = math.sqrt(4 * 1.380649e-23 * 300.0 * 50)
    assert dsb_noise_figure_db(source, 1e-8, 4.0, 26.85) < dsb_noise_figure_db(source, 1e-8, 2.0, 26.85)


@pytest.mark.parametrize("args", [(0, 1e-9, 2.0, 27), (1e-9, 1e-9, 0, 27), (1e-9, 1e-9, 2.0, -300), (1e-9, float("inf"), 2.0, 27)])
def test_noise_figure_rejects_bad_input(args):
    with pytest.raises(ValueError):
        dsb_noise_figure_db(*args)


# whole shared periods of the band edges' tones

@pytest.mark.parametrize("freqs, period", [([60 * GHZ, 55 * GHZ], 200 * PS), ([55 * GHZ, 60 * GHZ], 200 * PS),
                                           ([58 * GHZ, 53 * GHZ], 1000 * PS), ([62 * GHZ, 57 * GHZ, 5 * GHZ], 1000 * PS),
                                           ([60 * GHZ], 1 / (60 * GHZ))])
def test_shared_period_known_answers(freqs, period):
    assert shared_period(freqs) == pytest.approx(period, rel=1e-12)


@pytest.mark.parametrize("freqs", [[], [60 * GHZ, 0.0], [60 * GHZ, -55 * GHZ], [60.5e9 + 0.25], "60e9",
                                   [60 * GHZ, float("nan")], 60 * GHZ])
def test_shared_period_rejects_bad_input(freqs):
    with pytest.raises(ValueError):
        shared_period(freqs)


def test_window_of_the_centre_is_the_rx_benchs():
    ramp, start, stop = whole_period_window([60 * GHZ, 55 * GHZ], 200 * PS, 1200 * PS, 400 * PS)
    assert (ramp, start, stop) == pytest.approx((200 * PS, 1400 * PS, 1800 * PS), rel=1e-12)


def test_window_at_the_band_edges_stretches_to_whole_periods():
    ramp, start, stop = whole_period_window([58 * GHZ, 53 * GHZ], 200 * PS, 1800 * PS, 400 * PS)
    assert (ramp, start, stop) == pytest.approx((1000 * PS, 2800 * PS, 3800 * PS), rel=1e-12)
    # a length just over two shared periods takes three
    _, start, stop = whole_period_window([60 * GHZ, 55 * GHZ], 200 * PS, 0.0, 401 * PS)
    assert stop - start == pytest.approx(600 * PS, rel=1e-12)


@pytest.mark.parametrize("args", [([58 * GHZ, 53 * GHZ], 0.0, 1e-9, 1e-9), ([58 * GHZ, 53 * GHZ], 1e-9, -1e-9, 1e-9),
                                  ([58 * GHZ, 53 * GHZ], 1e-9, 1e-9, float("nan")), ([], 1e-9, 1e-9, 1e-9)])
def test_window_rejects_bad_input(args):
    with pytest.raises(ValueError):
        whole_period_window(*args)


def test_band_edge_window_keeps_the_lo_out_of_the_if_bin():
    t = jittered_time(4000 * PS, 0.25 * PS)
    lo = 0.3 * np.sin(2 * np.pi * 53 * GHZ * t)
    rf = 0.1 * np.sin(2 * np.pi * 58 * GHZ * t)
    intermediate = 2e-3 * np.cos(2 * np.pi * 5 * GHZ * t)
    v = lo + rf + intermediate
    _, start, stop = whole_period_window([58 * GHZ, 53 * GHZ], 200 * PS, 1800 * PS, 400 * PS)
    assert abs(tone(t, v, 5 * GHZ, start, stop)) == pytest.approx(2e-3, rel=2e-3)
    # two IF periods hold 21.2 LO periods, and the LO leaks into the IF bin
    assert abs(abs(tone(t, v, 5 * GHZ, start, start + 400 * PS)) - 2e-3) > 4e-5


def test_block_gains_known_answer_and_chain():
    # 1 V EMF gives 0.5 V available; 5 V at the RF pair is +20 dB, 2.5 V at the tank -6.02 dB
    gains = block_gains_db(1.0, 5.0, 2.5, 1.25)
    assert gains["lna"] == pytest.approx(20.0)
    assert gains["mixer"] == pytest.approx(-6.0206, abs=1e-4)
    assert gains["if_buffer"] == pytest.approx(-6.0206, abs=1e-4)
    # the blocks add up to the conversion gain, less the load's 3.01 dB
    assert sum(gains.values()) - 10 * math.log10(2) == pytest.approx(conversion_gain_db(1.25, 1.0))


@pytest.mark.parametrize("peaks", [(1.0, 0.0, 1.0, 1.0), (1.0, 1.0, -1.0, 1.0), (1.0, 1.0, 1.0, float("nan")),
                                   ("one", 1.0, 1.0, 1.0)])
def test_block_gains_bad_input_fails(peaks):
    with pytest.raises(ValueError):
        block_gains_db(*peaks)

