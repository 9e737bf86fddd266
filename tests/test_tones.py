import numpy as np
import pytest

from nepta.measure import MeasureError
from nepta.tones import Window, ac_gain_db, gains_db, window_figures, worst_over_bands
from nepta.worst import WorstError

WINDOWS = {"lo": Window(1e-6, 3e-6, 5e6, 50e6), "hi": Window(3e-6, 4e-6, 9e6, 200e6)}
AMPLITUDE = 0.025


def record(gains_lo, gains_hi, step=0.2e-9, phase=0.7):
    """Four tones into a filter that switches its gains at 3 us: {frequency: linear gain} per half."""
    time = np.arange(0, 4e-6 + step / 2, step)
    stimulus = np.zeros_like(time)
    response = np.zeros_like(time)
    for frequency in (5e6, 50e6, 9e6, 200e6):
        stimulus += AMPLITUDE * np.sin(2 * np.pi * frequency * time)
        gain = np.where(time < 3e-6, gains_lo[frequency], gains_hi[frequency])
        response += gain * AMPLITUDE * np.sin(2 * np.pi * frequency * time - phase)
    return time, stimulus, response


HEALTHY_LO = {5e6: 10 ** (-2 / 20), 50e6: 10 ** (-38 / 20), 9e6: 10 ** (-8 / 20), 200e6: 10 ** (-60 / 20)}
HEALTHY_HI = {5e6: 1.0, 50e6: 10 ** (-22 / 20), 9e6: 10 ** (-0.5 / 20), 200e6: 10 ** (-45 / 20)}


def test_known_gains_and_rejection():
    figures = window_figures(*record(HEALTHY_LO, HEALTHY_HI), WINDOWS)
    assert figures["lo"]["passband_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures["lo"]["rejection_db"] == pytest.approx(36.0, abs=0.1)
    assert figures["hi"]["passband_db"] == pytest.approx(-0.5, abs=0.01)
    assert figures["hi"]["rejection_db"] == pytest.approx(44.5, abs=0.1)


def test_gain_above_unity_keeps_its_sign():
    time, stimulus, response = record({**HEALTHY_LO, 5e6: 2.0}, HEALTHY_HI)
    gains = gains_db(time, stimulus, response, [5e6, 50e6, 9e6, 200e6], 1e-6, 3e-6)
    assert gains[0] == pytest.approx(6.0206, abs=0.01)


def test_range_stuck_low_is_the_worst():
    # the high window keeps the low range's gains
    figures = window_figures(*record(HEALTHY_LO, HEALTHY_LO), WINDOWS)
    assert figures["hi"]["passband_db"] == pytest.approx(-8.0, abs=0.01)
    assert worst_over_bands(figures, "passband_db") == ("hi", pytest.approx(-8.0, abs=0.01))


def test_worse_range_in_both_orders():
    figures = {"lo": {"passband_db": -2.1, "rejection_db": 37.5}, "hi": {"passband_db": -0.4, "rejection_db": 44.0}}
    assert worst_over_bands(figures, "passband_db") == ("lo", -2.1)
    assert worst_over_bands(dict(reversed(list(figures.items()))), "passband_db") == ("lo", -2.1)
    swapped = {"lo": {"passband_db": -0.4, "rejection_db": 44.0}, "hi": {"passband_db": -2.1, "rejection_db": 37.5}}
    assert worst_over_bands(swapped, "passband_db") == ("hi", -2.1)
    assert worst_over_bands(swapped, "rejection_db") == ("hi", 37.5)


@pytest.mark.parametrize("figures", [{}, {"lo": {"passband_db": -2.0}, "hi": {}},
                                     {"lo": {"passband_db": float("nan")}, "hi": {"passband_db": -1.0}}])
def test_missing_or_garbled_figures_fail(figures):
    with pytest.raises(WorstError):
        worst_over_bands(figures, "passband_db")


def test_silent_stimulus_fails():
    time, stimulus, response = record(HEALTHY_LO, HEALTHY_HI)
    stimulus = stimulus - AMPLITUDE * np.sin(2 * np.pi * 9e6 * time)
    with pytest.raises(MeasureError, match="no stimulus"):
        window_figures(time, stimulus, response, WINDOWS)


def test_window_outside_the_record_fails():
    time, stimulus, response = record(HEALTHY_LO, HEALTHY_HI)
    with pytest.raises(MeasureError, match="outside"):
        window_figures(time, stimulus, response, {**WINDOWS, "hi": Window(3e-6, 5e-6, 9e6, 200e6)})


def test_no_windows_fails():
    with pytest.raises(MeasureError):
        window_figures(*record(HEALTHY_LO, HEALTHY_HI), {})


def ac_sweep(gain, points=(4.5e6, 10e6)):
    """An AC sweep with 1 V differential at its source and the given complex gain at every point."""
    freq = np.array(points)
    stimulus = np.ones_like(freq, dtype=complex)
    return freq, stimulus, gain * stimulus


def test_ac_gain_at_a_tone():
    freq, stimulus, response = ac_sweep(10 ** (-1.5 / 20) * np.exp(-1j * 0.8))
    assert ac_gain_db(freq, stimulus, response, 4.5e6) == pytest.approx(-1.5, abs=1e-9)
    # a stimulus other than 1 V divides out
    assert ac_gain_db(freq, 2 * stimulus, response, 10e6) == pytest.approx(-1.5 - 6.0206, abs=1e-3)


def test_ac_gain_without_the_tone_fails():
    with pytest.raises(MeasureError, match="no AC point"):
        ac_gain_db(*ac_sweep(1.0, points=(10e6,)), 4.5e6)


@pytest.mark.parametrize("garble", ["nan", "silent", "dead", "shape"])
def test_ac_gain_garbled_fails(garble):
    freq, stimulus, response = ac_sweep(0.9)
    if garble == "nan":
        response[0] = np.nan
    elif garble == "silent":
        stimulus[0] = 0
    elif garble == "dead":
        response[0] = 0
    else:
        response = response[:1]
    with pytest.raises(MeasureError):
        ac_gain_db(freq, stimulus, response, 4.5e6)
