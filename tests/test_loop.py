import numpy as np
import pytest
from scipy.optimize import brentq

from nepta.measure import (MeasureError, gain_margin, gain_margins, loop_gain, loop_report, phase_margin, phase_margins,
                           settling_time, tone_amplitudes)
from nepta.ngspice import values

FREQ = np.logspace(3, 10, 701)


def two_pole_loop(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def three_pole_loop(freq, gain, pole):
    return gain / (1 + 1j * freq / pole) ** 3


def resonant_loop(freq):
    """An integrator from 10 kHz with a gain of 300, times a resonance of Q = 10 at 10 MHz.

    It falls through unity near 3.4 MHz, rises above it on the resonance and falls again.
    """
    resonance = 1 / (1 - (freq / 1e7) ** 2 + 1j * freq / 1e7 / 10)
    return 300 / (1 + 1j * freq / 1e4) * resonance


def resonant_phase_deg(freq):
    ratio = freq / 1e7
    return -np.degrees(np.arctan(freq / 1e4) + np.arctan2(ratio / 10, 1 - ratio**2))


def piecewise_loop(freq, level_db, phase_deg, decades=(3, 6, 8, 10)):
    """A loop whose gain in dB and phase are straight lines in log frequency between the decades."""
    level = np.interp(np.log10(freq), decades, level_db)
    phase = np.interp(np.log10(freq), decades, phase_deg)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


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


def test_three_equal_poles():
    # 4 / (1 + j f/fp)^3 reaches unity at fp sqrt(4^(2/3) - 1) = 1.2328 fp, where the phase is
    # -3 atan(1.2328) = -152.86 degrees; it reaches -180 degrees at sqrt(3) fp with a gain of 1/2.
    margin, crossing = phase_margin(FREQ, three_pole_loop(FREQ, 4, 1e6))
    assert margin == pytest.approx(27.142, abs=0.05)
    assert crossing == pytest.approx(1.2328e6, rel=0.002)
    margin_db, frequency = gain_margin(FREQ, three_pole_loop(FREQ, 4, 1e6))
    assert margin_db == pytest.approx(6.0206, abs=0.01)
    assert frequency == pytest.approx(np.sqrt(3) * 1e6, rel=0.002)


def test_three_poles_at_twice_the_gain_have_no_gain_margin():
    # At a gain of 8 the loop sits on -180 degrees exactly at unity; at 16 it is unstable.
    assert gain_margin(FREQ, three_pole_loop(FREQ, 8, 1e6))[0] == pytest.approx(0, abs=0.01)
    assert gain_margin(FREQ, three_pole_loop(FREQ, 16, 1e6))[0] == pytest.approx(-6.0206, abs=0.01)
    assert phase_margin(FREQ, three_pole_loop(FREQ, 16, 1e6))[0] < 0


def test_every_unity_crossing_of_a_resonant_loop():
    freq = np.logspace(3, 10, 2001)
    loop = resonant_loop(freq)
    brackets = [(1e6, 5e6), (5e6, 1e7), (1e7, 3e7)]
    exact = [brentq(lambda f: abs(resonant_loop(f)) - 1, *bracket) for bracket in brackets]
    found = phase_margins(freq, loop)
    assert [frequency for frequency, _ in found] == pytest.approx(exact, rel=0.002)
    assert [margin for _, margin in found] == pytest.approx([180 + resonant_phase_deg(f) for f in exact], abs=0.3)

    # The first crossing alone has 88 degrees; the one past the resonance decides.
    margin, crossing = phase_margin(freq, loop)
    assert found[0][1] > 85
    assert margin == pytest.approx(180 + resonant_phase_deg(exact[2]), abs=0.3)
    assert margin < -60
    assert crossing == pytest.approx(exact[2], rel=0.002)


def test_loop_that_crosses_unity_twice():
    # down at 10^4.5 Hz with -40 degrees, up again at 10^7 Hz with -110 degrees
    loop = piecewise_loop(FREQ, [20, -20, 20, 20], [-10, -70, -150, -150])
    found = phase_margins(FREQ, loop)
    assert [frequency for frequency, _ in found] == pytest.approx([10**4.5, 1e7], rel=1e-6)
    assert [margin for _, margin in found] == pytest.approx([140, 70], abs=1e-6)
    assert phase_margin(FREQ, loop) == pytest.approx((70, 1e7), rel=1e-6)


def test_worst_crossing_in_both_orders():
    later = piecewise_loop(FREQ, [20, -20, 20, 20], [-10, -70, -150, -150])
    earlier = piecewise_loop(FREQ, [20, -20, 20, 20], [-80, -110, -40, -40])
    assert phase_margin(FREQ, later) == pytest.approx((70, 1e7), rel=1e-6)
    assert phase_margin(FREQ, earlier) == pytest.approx((85, 10**4.5), rel=1e-6)


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError, match="below unity"):
        phase_margin(FREQ, two_pole_loop(FREQ, 0.5, 1e4, 1e7))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQ[:100], two_pole_loop(FREQ[:100], 1e6, 1e9, 1e10))


# gain margin

def test_gain_margin_at_every_phase_crossing():
    # -180 degrees at 10^5.25 Hz (+2.5 dB), 10^7 Hz (-20 dB) and 10^8.667 Hz (-36.67 dB)
    loop = piecewise_loop(FREQ, [40, -10, -30, -50], [-90, -210, -150, -240])
    found = gain_margins(FREQ, loop)
    assert [frequency for frequency, _ in found] == pytest.approx([10**5.25, 1e7, 10**(26 / 3)], rel=1e-6)
    assert [margin for _, margin in found] == pytest.approx([-2.5, 20, 110 / 3], abs=1e-6)


def test_worst_gain_margin_in_both_orders():
    first = piecewise_loop(FREQ, [40, -10, -30, -50], [-90, -210, -150, -240])
    last = piecewise_loop(FREQ, [40, -30, -20, 10], [-90, -210, -150, -240])
    assert gain_margin(FREQ, first) == pytest.approx((-2.5, 10**5.25), rel=1e-6)
    assert gain_margin(FREQ, last) == pytest.approx((10, 10**(26 / 3)), rel=1e-6)


def test_phase_taken_from_its_start():
    # The same loop read with its phase a whole turn away gives the same margins.
    loop = three_pole_loop(FREQ, 4, 1e6)
    turned = np.abs(loop) * np.exp(1j * (np.unwrap(np.angle(loop)) - 2 * np.pi))
    assert gain_margin(FREQ, turned) == pytest.approx(gain_margin(FREQ, loop))
    assert phase_margin(FREQ, turned) == pytest.approx(phase_margin(FREQ, loop))


def test_positive_feedback_reads_a_negative_margin():
    # -4 / (1 + s/p)^3 loses phase from -180 degrees: at its crossing, sqrt(4^(2/3) - 1) p, it has
    # lost 3 atan(1.2328) = 152.86 degrees, so the margin is that much below zero.
    margin, crossing = phase_margin(FREQ, -three_pole_loop(FREQ, 4, 1e6))
    assert crossing == pytest.approx(np.sqrt(4 ** (2 / 3) - 1) * 1e6, rel=1e-3)
    assert margin == pytest.approx(-152.86, abs=0.1)


def test_loop_with_an_unstable_open_path():
    # -100 / ((1 - s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 10 MHz: it starts at 180 degrees, gains
    # atan(f/p1) and loses atan(f/p2). It crosses unity where 100 = |1 - jf/p1| |1 + jf/p2|.
    loop = -100 / ((1 - 1j * FREQ / 1e4) * (1 + 1j * FREQ / 1e7))
    crossing = brentq(lambda f: np.hypot(1, f / 1e4) * np.hypot(1, f / 1e7) - 100, 1e4, 1e8)
    expected = np.degrees(np.arctan(crossing / 1e4) - np.arctan(crossing / 1e7))
    margin, found = phase_margin(FREQ, loop)
    assert found == pytest.approx(crossing, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 70 < margin < 90
    # The same loop's phase with its sign turned: a lead read as a lag would give 180 - margin.
    assert phase_margin(FREQ, np.conj(loop))[0] == pytest.approx(-expected, abs=0.2)


def test_two_pole_loop_has_no_gain_margin_crossing():
    assert gain_margins(FREQ, two_pole_loop(FREQ, 1000, 1e4, 1e7)) == []
    assert gain_margin(FREQ, two_pole_loop(FREQ, 1000, 1e4, 1e7)) is None


@pytest.mark.parametrize("freq, loop, phrase", [
    (FREQ, np.where(FREQ > 1e6, np.nan, 1000.0), "NaN"),
    (FREQ, three_pole_loop(FREQ[1:], 4, 1e6), "differ in shape"),
    (FREQ[::-1], three_pole_loop(FREQ[::-1], 4, 1e6), "increasing"),
    (FREQ[:1], three_pole_loop(FREQ[:1], 4, 1e6), "at least two"),
])
def test_garbled_loop_fails(freq, loop, phrase):
    with pytest.raises(MeasureError, match=phrase):
        phase_margin(freq, loop)
    with pytest.raises(MeasureError, match=phrase):
        gain_margin(freq, loop)


# the printed report

def report(loops):
    lines = loop_report(loops)
    return values("\n".join(lines)), lines


def test_report_of_three_equal_poles():
    # The figures of test_three_equal_poles: twice the gain would leave no margin, and the
    # sign turned would read -152.86 degrees.
    figures, lines = report({"x_lo_0": (FREQ, three_pole_loop(FREQ, 4, 1e6))})
    assert figures["pm_x_lo_0_deg"] == pytest.approx(27.142, abs=0.05)
    assert figures["ugf_x_lo_0_mhz"] == pytest.approx(1.2328, rel=0.002)
    assert figures["crossings_x_lo_0"] == 1
    assert figures["gm_x_lo_0_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["f180_x_lo_0_mhz"] == pytest.approx(np.sqrt(3), rel=0.002)
    assert figures["pm_deg"] == figures["pm_x_lo_0_deg"] and figures["gm_db"] == figures["gm_x_lo_0_db"]
    assert "worst loop: x_lo_0" in lines and "worst gain margin: x_lo_0" in lines


def test_report_picks_the_worst_in_both_orders():
    # gain 4: 27.14 degrees and 6.02 dB; gain 2: 67.60 degrees and 12.04 dB
    steep, gentle = (FREQ, three_pole_loop(FREQ, 4, 1e6)), (FREQ, three_pole_loop(FREQ, 2, 1e6))
    for loops in ({"y_hi_15": steep, "x_lo_0": gentle}, {"x_lo_0": gentle, "y_hi_15": steep}):
        figures, lines = report(loops)
        assert figures["pm_deg"] == pytest.approx(27.142, abs=0.05)
        assert figures["gm_db"] == pytest.approx(6.0206, abs=0.01)
        assert "worst loop: y_hi_15" in lines and "worst gain margin: y_hi_15" in lines
        assert figures["pm_x_lo_0_deg"] == pytest.approx(67.60, abs=0.05)
        assert figures["gm_x_lo_0_db"] == pytest.approx(12.041, abs=0.01)


def test_report_of_loops_that_never_reach_180_degrees():
    figures, lines = report({"lo_0": (FREQ, two_pole_loop(FREQ, 1000, 1e4, 1e7))})
    assert "gm_db" not in figures and "gm_lo_0_db" not in figures
    assert "gm_lo_0: the phase stays above -180 degrees up to 10 GHz" in lines
    assert lines[-1] == "gain margin: no loop reaches -180 degrees within the sweep"


@pytest.mark.parametrize("loops, phrase", [
    ({}, "no loops"),
    ({"x_lo_0": (FREQ, np.where(FREQ > 1e6, np.nan, 1000.0))}, "NaN"),
    ({"x_lo_0": (FREQ, three_pole_loop(FREQ[1:], 4, 1e6))}, "differ in shape"),
    ({"x_lo_0": (FREQ, three_pole_loop(FREQ, 4, 1e6)), "y_lo_0": (FREQ, two_pole_loop(FREQ, 0.5, 1e4, 1e7))}, "below unity"),
])
def test_report_of_a_missing_or_garbled_loop_fails(loops, phrase):
    with pytest.raises(MeasureError, match=phrase):
        loop_report(loops)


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
