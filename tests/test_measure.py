import numpy as np
import pytest

from cases.responses import biquad, distorted_sine, uneven_time
from nepta.measure import MeasureError, cutoff, gain_db, thd, time_average

FREQ = np.logspace(4, 9, 101)
BUTTERWORTH_Q = 2**-0.5


# cutoff and gain

@pytest.mark.parametrize("f0", [5e6, 20e6])
def test_butterworth_cutoff(f0):
    assert cutoff(FREQ, biquad(FREQ, f0, BUTTERWORTH_Q)) == pytest.approx(f0, rel=0.002)


def test_peaking_biquad_cutoff_above_f0():
    # Q = 1 puts the half-power point at sqrt(golden ratio) times f0.
    assert cutoff(FREQ, biquad(FREQ, 5e6, 1.0)) / 5e6 == pytest.approx(np.sqrt((1 + 5**0.5) / 2), rel=0.002)


def test_cutoff_from_magnitude_alone():
    response = np.abs(biquad(FREQ, 20e6, BUTTERWORTH_Q))
    assert cutoff(FREQ, response) == pytest.approx(20e6, rel=0.002)


def test_gain_and_reference():
    response = biquad(FREQ, 5e6, BUTTERWORTH_Q, gain=2.0)
    assert gain_db(response) == pytest.approx(6.0206, abs=1e-3)
    assert gain_db(biquad(FREQ, 5e6, BUTTERWORTH_Q, gain=0.5)) == pytest.approx(-6.0206, abs=1e-3)
    assert cutoff(FREQ, response) == pytest.approx(5e6, rel=0.002)

    # Against 0 dB the gain of 2 must fall to 1/sqrt(2), at 7^(1/4) f0.
    assert cutoff(FREQ, response, reference_db=0.0) == pytest.approx(5e6 * 7**0.25, rel=0.002)


def test_first_downward_crossing():
    freq = np.array([1, 2, 3, 4, 5, 6.0])
    response = 10 ** (np.array([0, -1, -5, -1, -6, -8]) / 20)
    assert 2 < cutoff(freq, response) < 3


@pytest.mark.parametrize("freq, response, phrase", [
    (FREQ, np.ones(FREQ.size), "never falls"),
    (FREQ[:1], np.ones(1), "at least two"),
    (FREQ, np.ones(FREQ.size - 1), "differ in shape"),
    (FREQ[::-1], biquad(FREQ[::-1], 5e6, BUTTERWORTH_Q), "increasing"),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0), "NaN"),
])
def test_cutoff_refuses(freq, response, phrase):
    with pytest.raises(MeasureError, match=phrase):
        cutoff(freq, response)


def test_gain_refuses_nan():
    with pytest.raises(MeasureError, match="NaN"):
        gain_db(np.array([np.nan, 1.0]))


# THD

def test_thd_known_harmonics():
    time = uneven_time(20e-6, 5e-9)
    signal = distorted_sine(time, 1e6, [0.05, 0.05 * 0.01, 0.05 * 0.005])
    expected = 10 * np.log10(0.01**2 + 0.005**2)
    assert thd(time, signal, 1e6) == pytest.approx(expected, abs=0.2)


def test_thd_counts_only_harmonics_in_range():
    time = uneven_time(20e-6, 5e-9)
    signal = distorted_sine(time, 1e6, [0.05, 0, 0.05 * 0.01])
    assert thd(time, signal, 1e6) == pytest.approx(-40.0, abs=0.2)
    assert thd(time, signal, 1e6, harmonics=2) < -100


def test_thd_pure_sine():
    # 50 points a period on average, as a transient with a 20 ns maximum step gives
    time = uneven_time(20e-6, 20e-9)
    assert thd(time, distorted_sine(time, 1e6, [0.05]), 1e6) < -80


def test_thd_uses_the_settled_end():
    # A start-up tail in the first half must not reach the default window.
    time = uneven_time(20e-6, 5e-9)
    signal = distorted_sine(time, 1e6, [0.05, 0.05 * 0.01]) + 0.5 * np.exp(-time / 0.8e-6)
    assert thd(time, signal, 1e6) == pytest.approx(-40.0, abs=0.2)
    assert thd(time, signal, 1e6, periods=19) > -30


@pytest.mark.parametrize("time, signal, phrase", [
    (np.linspace(0, 0.9e-6, 100), np.ones(100), "shorter than one period"),
    (np.linspace(0, 5e-6, 100)[::-1], np.ones(100), "increasing"),
    (np.linspace(0, 5e-6, 100), np.where(np.arange(100) == 50, np.nan, 1.0), "NaN"),
])
def test_thd_refuses(time, signal, phrase):
    with pytest.raises(MeasureError, match=phrase):
        thd(time, signal, 1e6)


def test_thd_refuses_too_many_periods():
    time = np.linspace(0, 5e-6, 1000)
    with pytest.raises(MeasureError, match="do not fit"):
        thd(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=6)


def test_time_average_of_an_offset_sine():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.012 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    assert time_average(time, signal, 0, 4e-6) == pytest.approx(0.012, abs=1e-6)
    # a window of half a period is not the offset
    assert time_average(time, signal, 0, 0.5e-6) == pytest.approx(0.012 + 0.1 / np.pi, rel=1e-3)


@pytest.mark.parametrize("time, signal", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([5.0, 6.0]), np.array([0.0, 1.0])),
])
def test_time_average_refuses(time, signal):
    with pytest.raises(MeasureError):
        time_average(time, signal, 0, 2)
