import math
import re
from pathlib import Path

import numpy as np
import pytest

from rutmix.model_fit import (
    MODEL_PARAMETERS,
    band_parameters,
    equivalent_resistance,
    loaded_two_port,
    mixer_transconductance,
    open_circuit_gain,
    parallel_rlc,
    switching_fundamental,
    tank_impedance,
    tanh_compression,
    tanh_knee,
    thermal_voltage,
    z_from_s,
)

GHZ = 1e9
VERILOG_A = Path(__file__).parents[1] / "model/rutmix_rx.va"


def fundamental_by_integral(u, points=20000):
    """Fundamental of tanh(u sin x) over u, by a finer midpoint rule than the product code uses."""
    x = (np.arange(points) + 0.5) * 2 * np.pi / points
    return 2 * np.mean(np.tanh(u * np.sin(x)) * np.sin(x)) / u


# model parameters

def test_every_model_parameter_is_extracted():
    text = VERILOG_A.read_text()
    declared = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", text, re.MULTILINE)
    assert set(declared) == set(MODEL_PARAMETERS) | {"gain_hi"}
    assert len(MODEL_PARAMETERS) == len(set(MODEL_PARAMETERS))


# input resistance

def test_equivalent_resistance_of_a_divider():
    assert equivalent_resistance(0.6 * 1.0, 1.0) == pytest.approx(75.0)
    assert equivalent_resistance(0.5j, 1.0) == pytest.approx(50.0)
    assert equivalent_resistance(1 / 3, 1.0) == pytest.approx(25.0)


@pytest.mark.parametrize("port, emf", [(1.0, 1.0), (0.0, 1.0), (0.5, 0.0), (float("nan"), 1.0), ("x", 1.0)])
def test_equivalent_resistance_rejects_bad_input(port, emf):
    with pytest.raises(ValueError):
        equivalent_resistance(port, emf)


# describing functions

def test_tanh_compression_small_and_large_drive():
    # tanh x = x - x^3/3 puts u - u^3/4 in the fundamental
    assert tanh_compression(0.1)[0] == pytest.approx(1 - 0.1 ** 2 / 4, abs=2e-5)
    # A hard limiter's fundamental is 4/pi
    assert tanh_compression(500.0)[0] * 500 == pytest.approx(4 / math.pi, rel=2e-3)
    for u in (0.5, 1.0, 2.0, 5.0):
        assert tanh_compression(u)[0] == pytest.approx(fundamental_by_integral(u), rel=1e-6)


def test_tanh_compression_rejects_bad_drive():
    for u in (0.0, -1.0, float("inf")):
        with pytest.raises(ValueError):
            tanh_compression(u)


def test_switching_fundamental():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert switching_fundamental(5.0, 27) == pytest.approx(4 / math.pi, rel=2e-3)
    # 0.46 V against 2 Vt of 51.7 mV is nearly a hard switch
    u = 0.46 / (2 * thermal_voltage(27))
    assert switching_fundamental(0.46, 27) == pytest.approx(u * fundamental_by_integral(u), rel=1e-6)
    # A small LO is linear: tanh(v / 2 Vt) has slope 1 / 2 Vt
    assert switching_fundamental(1e-3, 27) == pytest.approx(1e-3 / (2 * thermal_voltage(27)), rel=1e-4)
    with pytest.raises(ValueError):
        switching_fundamental(0.46, -300)


# compression knee

def stepped_sweep(knee, gain, levels_db):
    amplitudes = knee * 10 ** (np.array(levels_db) / 20)
    gains = gain * np.array([fundamental_by_integral(a / knee) for a in amplitudes])
    return amplitudes, gains


def test_tanh_knee_recovers_a_tanh_stage():
    amplitudes, gains = stepped_sweep(0.037, 11.9, range(-27, 10, 3))
    knee, gain = tanh_knee(amplitudes, gains)
    assert knee == pytest.approx(0.037, rel=2e-3)
    assert gain == pytest.approx(11.9 * fundamental_by_integral(amplitudes[0] / 0.037), rel=1e-9)


def test_tanh_knee_tells_knees_a_factor_of_two_apart():
    amplitudes = 0.1 * 10 ** (np.arange(-27, 13, 3) / 20)
    knees = []
    for true_knee in (0.1, 0.2):
        gains = 2.0 * np.array([fundamental_by_integral(a / true_knee) for a in amplitudes])
        knees.append(tanh_knee(amplitudes, gains)[0])
    assert knees[0] == pytest.approx(0.1, rel=2e-3)
    assert knees[1] == pytest.approx(0.2, rel=2e-3)


def test_tanh_knee_failures():
    amplitudes, gains = stepped_sweep(0.1, 2.0, range(-27, 10, 3))
    with pytest.raises(ValueError, match="compressed"):
        tanh_knee(amplitudes[:5], gains[:5])
    with pytest.raises(ValueError, match="small-signal"):
        tanh_knee(amplitudes[6:], gains[6:])
    with pytest.raises(ValueError, match="rise"):
        tanh_knee(amplitudes[::-1], gains[::-1])
    with pytest.raises(ValueError):
        tanh_knee(amplitudes[:3], gains[:3])
    with pytest.raises(ValueError):
        tanh_knee(amplitudes, gains[:-1])
    broken = gains.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        tanh_knee(amplitudes, broken)
    with pytest.raises(ValueError):
        tanh_knee(amplitudes, -gains)


def test_tanh_knee_from_a_given_small_signal_gain():
    # Only the compressed steps, with the small-signal gain from an AC run
    amplitudes, gains = stepped_sweep(0.037, 11.9, range(-27, 10, 3))
    knee, gain = tanh_knee(amplitudes[6:], gains[6:], small_signal=11.9)
    assert knee == pytest.approx(0.037, rel=2e-3)
    assert gain == pytest.approx(11.9, rel=1e-12)


def test_tanh_knee_from_a_given_small_signal_tells_knees_a_factor_of_two_apart():
    amplitudes = 0.1 * 10 ** (np.arange(-9, 13, 3) / 20)
    knees = []
    for true_knee in (0.1, 0.2):
        gains = 2.0 * np.array([fundamental_by_integral(a / true_knee) for a in amplitudes])
        knees.append(tanh_knee(amplitudes, gains, small_signal=2.0)[0])
    assert knees[0] == pytest.approx(0.1, rel=2e-3)
    assert knees[1] == pytest.approx(0.2, rel=2e-3)


def test_tanh_knee_from_a_given_small_signal_failures():
    amplitudes, gains = stepped_sweep(0.1, 2.0, range(-27, 10, 3))
    # a small-signal gain 1 dB under the steps, or none at all
    with pytest.raises(ValueError, match="exceeds"):
        tanh_knee(amplitudes[6:], gains[6:], small_signal=2.0 * 10 ** (-1 / 20))
    for bad in (0.0, -2.0, np.nan, np.inf):
        with pytest.raises(ValueError):
            tanh_knee(amplitudes[6:], gains[6:], small_signal=bad)
    with pytest.raises(ValueError, match="compressed"):
        tanh_knee(amplitudes[:4], gains[:4], small_signal=2.0)
    with pytest.raises(ValueError):
        tanh_knee(amplitudes[6:8], gains[6:8], small_signal=2.0)


# IF tank

def test_parallel_rlc_recovers_the_tank():
    freq = np.linspace(3, 7, 41) * GHZ
    r, l, c = parallel_rlc(freq, tank_impedance(190.0, 2.97e-9, 0.357e-12, freq))
    assert (r, l, c) == pytest.approx((190.0, 2.97e-9, 0.357e-12), rel=1e-6)


def test_parallel_rlc_with_a_lossy_coil_takes_r_at_resonance():
    freq = np.linspace(3, 7, 41) * GHZ
    omega = 2 * np.pi * freq
    coil = 8.0 + 1j * omega * 3e-9
    impedance = 1 / (1 / 250.0 + 1j * omega * 0.35e-12 + 1 / coil)
    r, l, c = parallel_rlc(freq, impedance)
    peak = np.max(np.abs(impedance))
    assert abs(tank_impedance(r, l, c, 1 / (2 * np.pi * math.sqrt(l * c)))) == pytest.approx(peak, rel=0.02)


def test_parallel_rlc_failures():
    freq = np.linspace(3, 7, 41) * GHZ
    good = tank_impedance(190.0, 2.97e-9, 0.357e-12, freq)
    # A sign slip turns the tank into a negative one
    with pytest.raises(ValueError):
        parallel_rlc(freq, np.conj(good))
    with pytest.raises(ValueError, match="outside"):
        parallel_rlc(freq, tank_impedance(190.0, 2.97e-9, 0.1e-12, freq))
    with pytest.raises(ValueError):
        parallel_rlc(freq[::-1], good[::-1])
    with pytest.raises(ValueError):
        parallel_rlc(freq[:2], good[:2])
    with pytest.raises(ValueError):
        parallel_rlc(freq, np.where(freq > 5 * GHZ, np.nan, good))


# IF buffer as a two-port

def resistive_tee():
    """10 ohm in, 100 ohm shunt, 20 ohm out."""
    return np.array([[110.0, 100.0], [100.0, 120.0]], dtype=complex)


def test_z_from_s_inverts_s_from_z():
    z = resistive_tee()
    identity = np.eye(2)
    s = (z - 100 * identity) @ np.linalg.inv(z + 100 * identity)
    assert z_from_s(s, 100) == pytest.approx(z)
    with pytest.raises(ValueError):
        z_from_s(np.eye(2), 100)
    with pytest.raises(ValueError):
        z_from_s(np.ones(3), 100)


def test_loaded_two_port_of_a_tee():
    z_in, gain, z_out = loaded_two_port(resistive_tee(), 100)
    middle = 100 * 120 / 220
    assert z_in == pytest.approx(10 + middle)
    assert gain == pytest.approx(middle / (10 + middle) * 100 / 120)
    assert z_out == pytest.approx(120)
    with pytest.raises(ValueError):
        loaded_two_port(resistive_tee(), 0)


def test_open_circuit_gain():
    assert open_circuit_gain(0.75, 25.0, 100.0) == pytest.approx(0.9375)
    assert open_circuit_gain(-0.75j, 0.0, 100.0) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        open_circuit_gain(0.75, -1.0, 100.0)
    with pytest.raises(ValueError):
        open_circuit_gain(0.0, 25.0, 100.0)


# mixer

def test_mixer_transconductance():
    # A hard switch puts 2/pi of the RF current at the IF
    gm = mixer_transconductance(0.75, 190.0, 4 / math.pi)
    assert gm == pytest.approx(0.75 / (190.0 * 2 / math.pi))
    assert gm * 190.0 * 2 / math.pi == pytest.approx(0.75)
    with pytest.raises(ValueError):
        mixer_transconductance(0.75, 0.0, 4 / math.pi)
    with pytest.raises(ValueError):
        mixer_transconductance(float("nan"), 190.0, 4 / math.pi)


# band

def test_band_parameters_follow_the_sweep():
    values = {"r_in_high": 50.0, "lna_gain_high": 10.0, "r_in_low": 40.0, "lna_gain_low": 2.0}
    freq = np.array([58, 60, 62]) * GHZ
    pad = np.array([0.4, 0.5, 0.45]) * np.exp(1j * np.array([0.1, 0.2, 0.3]))
    bases = pad * np.array([4.0, 8.0, 6.0])
    at_edge = band_parameters(values, True, freq, pad, bases, 0, 60 * GHZ)
    assert at_edge["lna_gain_high"] == pytest.approx(5.0)
    # Share 0.5 at 60 GHz falls to 0.4, which is 33.3 ohm
    assert at_edge["r_in_high"] == pytest.approx(50 * 0.4 / 0.6)
    assert at_edge["lna_gain_low"] == 2.0 and at_edge["r_in_low"] == 40.0
    at_reference = band_parameters(values, False, freq, pad, bases, 1, 60 * GHZ)
    assert at_reference == pytest.approx(values)


def test_band_parameters_failures():
    values = {"r_in_high": 50.0, "lna_gain_high": 10.0}
    freq = np.array([58, 60, 62]) * GHZ
    pad = np.array([0.4, 0.5, 0.45], dtype=complex)
    with pytest.raises(ValueError):
        band_parameters(values, True, freq, pad, pad * 3, 0, 61 * GHZ)
    with pytest.raises(ValueError):
        band_parameters(values, True, freq, pad, pad * 3, 3, 60 * GHZ)
    with pytest.raises(ValueError):
        band_parameters(values, True, freq, np.array([1.2, 0.5, 0.45]), pad * 3, 0, 60 * GHZ)
    with pytest.raises(ValueError):
        band_parameters(values, True, freq, pad, pad * 0, 0, 60 * GHZ)
