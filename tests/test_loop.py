import numpy as np
import pytest

from nepta.measure import MeasureError, loop_gain, phase_margin, settling_time, tone_amplitudes

FREQ = np.logspace(3, 10, 701)


def two_pole_loop(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# phase margin

def test_one_pole_loop_has_90_degrees():
    margin, crossing = phase_margin(FREQ, two_pole_loop(FREQ, 1000, 1e4, 1e15))
    assert margin == pytest.approx(90, abs=0.2)
    assert crossing == pytest.approx(1e7, rel=0.01)


def test_second_pole_at_crossing_leaves_45_degrees():
    # With the second pole at the first's crossing, the crossing moves down by 1/sqrt(1.618).
    loop = two_pole_loop(FREQ, 1000, 1e4, 1e7)
    margin, crossing = phase_margin(FREQ, loop)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def test_margin_sign_and_order_of_poles():
    # The same two poles in either order give one margin; a tenfold gain lowers it.
    low = phase_margin(FREQ, two_pole_loop(FREQ, 1000, 1e4, 3e7))[0]
    swapped = phase_margin(FREQ, two_pole_loop(FREQ, 1000 * 3e7 / 1e4, 3e7, 1e4) * 1e4 / 3e7)[0]
    higher = phase_margin(FREQ, two_pole_loop(FREQ, 10000, 1e4, 3e7))[0]
    assert low == pytest.approx(swapped, abs=0.01)
    assert higher < low - 10


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError, match="below unity"):
        phase_margin(FREQ, two_pole_loop(FREQ, 0.5, 1e4, 1e7))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQ[:100], two_pole_loop(FREQ[:100], 1e6, 1e9, 1e10))


# the two injections

def test_loop_gain_from_injections_matches_the_true_loop():
    # A transconductance G into a load Y_L, returned through a source admittance Y_s.
    g, load, source = 2e-3, 1e-4 + 2e-4j, 5e-5 + 1e-5j
    voltage_ratio = (load + g) / source
    current_ratio = (g + source) / load
    assert loop_gain(voltage_ratio, current_ratio) == pytest.approx(g / (load + source))


def test_loop_gain_is_symmetric_in_the_two_ratios():
    assert loop_gain(3.0, 7.0) == pytest.approx(loop_gain(7.0, 3.0))
    assert loop_gain(3.0, 7.0) == pytest.approx((21 - 1) / 12)


# tones and settling

def test_tone_amplitudes_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 2e-6, 40000))
    signal = 0.3 + 0.025 * np.sin(2 * np.pi * 1e6 * time) + 2.5e-4 * np.cos(2 * np.pi * 50e6 * time + 0.4)
    amplitudes = tone_amplitudes(time, signal, [1e6, 50e6], 0.2e-6, 1.9e-6)
    assert amplitudes[0] == pytest.approx(0.025, rel=1e-3)
    assert amplitudes[1] == pytest.approx(2.5e-4, rel=0.02)


def test_tone_amplitudes_keep_their_order():
    time = np.linspace(0, 1e-6, 20001)
    signal = 0.01 * np.sin(2 * np.pi * 4e6 * time) + 0.001 * np.sin(2 * np.pi * 20e6 * time)
    low, high = tone_amplitudes(time, signal, [4e6, 20e6], 0, 1e-6)
    high_first = tone_amplitudes(time, signal, [20e6, 4e6], 0, 1e-6)
    assert low == pytest.approx(0.01, rel=1e-3) and high == pytest.approx(0.001, rel=1e-2)
    assert list(high_first) == pytest.approx([high, low])


def test_tone_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitudes(time, np.zeros_like(time), [1e6], 0.5e-6, 2e-6)


def test_settling_time_after_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    signal = 0.9 + 0.3 * np.exp(-time / 1e-6)
    # 0.3 exp(-t / 1 us) falls to 20 mV at 1 us * ln(15) = 2.708 us
    assert settling_time(time, signal, 0.9, 0.02, 0, 10e-6) == pytest.approx(2.708e-6, abs=2e-9)
    assert settling_time(time, signal, 0.9, 0.02, 1e-6, 10e-6) == pytest.approx(1.708e-6, abs=2e-9)
    assert settling_time(time, 2 * 0.9 - signal, 0.9, 0.02, 0, 10e-6) == pytest.approx(2.708e-6, abs=2e-9)


def test_signal_never_settling_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="still"):
        settling_time(time, np.full_like(time, 0.95), 0.9, 0.02, 0, 1e-6)
