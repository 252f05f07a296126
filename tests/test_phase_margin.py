import math

import numpy as np
import pytest

from rutmix.measure import injection_loop_gain, phase_margin_deg

FREQ = np.logspace(0, 9, 901)


def two_pole(freq, dc_gain, first_pole, second_pole):
    return dc_gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    # |T| = 1 solved as a quadratic in f^2
    a, b = first_pole ** 2, second_pole ** 2
    u = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - dc_gain ** 2])
    crossing = math.sqrt(max(u.real))
    margin = 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    return margin, crossing


# phase margin

@pytest.mark.parametrize("second_pole", [2e5, 1e6, 5e6])
def test_two_pole_loop(second_pole):
    expected, crossing = two_pole_margin(1000, 1e3, second_pole)
    margin, frequency = phase_margin_deg(FREQ, two_pole(FREQ, 1000, 1e3, second_pole))
    assert margin == pytest.approx(expected, abs=0.3)
    assert frequency == pytest.approx(crossing, rel=0.01)


def test_two_pole_known_values_are_far_apart():
    # Guards the test above: a factor of 2 in the second pole moves the margin by over 10 degrees.
    assert two_pole_margin(1000, 1e3, 2e6)[0] - two_pole_margin(1000, 1e3, 1e6)[0] > 10


def test_delay_lowers_margin():
    freq = FREQ[FREQ <= 1e7]
    delay = np.exp(-2j * np.pi * freq * 50e-9)
    plain, crossing = phase_margin_deg(freq, two_pole(freq, 1000, 1e3, 1e6))
    delayed, _ = phase_margin_deg(freq, two_pole(freq, 1000, 1e3, 1e6) * delay)
    assert plain - delayed == pytest.approx(360 * crossing * 50e-9, abs=0.5)


def test_sweep_too_coarse_to_unwrap_fails():
    freq = np.logspace(0, 9, 10)
    delayed = two_pole(freq, 1000, 1e3, 1e6) * np.exp(-2j * np.pi * freq * 50e-9)
    with pytest.raises(ValueError, match="unwrap"):
        phase_margin_deg(freq, delayed)


def three_crossings(margins):
    # |T| crosses unity at 1 kHz (down), 10 kHz (up) and 100 kHz (down); the phase
    # passes through the given margins there, linear in log frequency between them.
    level = -(np.log10(FREQ) - 3) * (np.log10(FREQ) - 4) * (np.log10(FREQ) - 5)
    phase = np.interp(np.log10(FREQ), [0, 3, 4, 5, 9], [-10] + [m - 180 for m in margins] + [-200])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst", [((70, 55, 40), (40, 1e5)), ((35, 55, 80), (35, 1e3))])
def test_least_margin_of_several_crossings(margins, worst):
    margin, frequency = phase_margin_deg(FREQ, three_crossings(margins))
    assert margin == pytest.approx(worst[0], abs=0.3)
    assert frequency == pytest.approx(worst[1], rel=0.02)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        phase_margin_deg(FREQ, -two_pole(FREQ, 1000, 1e3, 1e6))


@pytest.mark.parametrize("dc_gain", [0.5, 1e12])
def test_loop_that_never_crosses_fails(dc_gain):
    with pytest.raises(ValueError, match="never"):
        phase_margin_deg(FREQ, two_pole(FREQ, dc_gain, 1e3, 1e6))


def _broken(change):
    freq = FREQ.copy()
    gain = two_pole(FREQ, 1000, 1e3, 1e6)
    return change(freq, gain)


@pytest.mark.parametrize(
    "change",
    [
        lambda f, g: (f, np.where(np.arange(len(g)) == 400, np.nan, g)),
        lambda f, g: (f[:-1], g),
        lambda f, g: (f[::-1], g),
        lambda f, g: (f, np.zeros_like(g)),
        lambda f, g: (f[:2], g[:2]),
        lambda f, g: (f, ["garbled"] * len(g)),
        lambda f, g: ([], []),
    ],
)
def test_garbled_sweep_fails(change):
    freq, gain = _broken(change)
    with pytest.raises(ValueError):
        phase_margin_deg(freq, gain)


# injection

def injections(freq, forward_gain, input_impedance, output_impedance):
    """What the two injections read on an amplifier of gain -A, input Zi and output Zo."""
    a, zi, zo = forward_gain, input_impedance, output_impedance
    v_forward = 1 / (1 + a + zo / zi)
    v_return = v_forward - 1
    node = 1 / (1 / zi + (1 + a) / zo)
    i_return = -node * (1 + a) / zo
    return v_forward, v_return, i_return


def test_injection_recovers_loaded_loop_gain():
    forward = two_pole(FREQ, 300, 1e4, 3e6)
    input_impedance = 1 / (1 / 5e3 + 2j * np.pi * FREQ * 2e-12)
    output_impedance = 2e3 + 0 * FREQ
    expected = forward * input_impedance / (input_impedance + output_impedance)
    loop = injection_loop_gain(*injections(FREQ, forward, input_impedance, output_impedance))
    assert np.allclose(loop, expected, rtol=1e-9)


def test_injection_is_not_the_voltage_ratio_alone():
    # With a load as heavy as the driver, the voltage ratio alone is 2 times too high.
    forward = 100 + 0 * FREQ
    impedance = 1e3 + 0 * FREQ
    v_forward, v_return, i_return = injections(FREQ, forward, impedance, impedance)
    assert np.allclose(-v_return / v_forward, 101)
    assert np.allclose(injection_loop_gain(v_forward, v_return, i_return), 50)


def test_injection_with_swapped_current_sign_is_caught():
    forward = two_pole(FREQ, 300, 1e4, 3e6)
    impedance = 1e3 + 0 * FREQ
    v_forward, v_return, i_return = injections(FREQ, forward, impedance, impedance)
    wrong = injection_loop_gain(v_forward, v_return, -i_return)
    assert not np.allclose(wrong, forward / 2, rtol=0.1)


@pytest.mark.parametrize(
    "arguments",
    [
        ([0.5, np.nan], [-0.5, -0.5], [-1, -1]),
        ([0.5], [-0.5, -0.5], [-1, -1]),
        ([0.0, 0.5], [-1, -0.5], [-1, -1]),
        ([0.5, 0.5], [-0.5, -0.5], [-1, -1], 0),
        ([0.5, 0.5], [-0.5, -0.5], [-1, -1], 1),
    ],
)
def test_injection_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        injection_loop_gain(*arguments)
