"""Cutoff, gain, THD and loop-margin measurements on simulated responses."""

import numpy as np
from scipy.interpolate import CubicSpline

from nepta import worst

HALF_POWER_DB = 10 * np.log10(2)


class MeasureError(Exception):
    pass


def _finite(name, values):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")


def _frequency_response(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise MeasureError(f"frequency and response differ in shape ({freq.shape} and {response.shape})")
    if freq.size < 2:
        raise MeasureError(f"need at least two frequency points, got {freq.size}")
    _finite("frequency", freq)
    _finite("response", response)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    return freq, response


def magnitude_db(response):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(np.asarray(response)))


def gain_db(response):
    """Gain in dB at the first (lowest) frequency point."""
    response = np.atleast_1d(np.asarray(response))
    if response.size == 0:
        raise MeasureError("empty response")
    _finite("response", response[:1])
    if response[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")
    return float(magnitude_db(response[0]))


def cutoff(freq, response, reference_db=None):
    """-3 dB frequency, relative to the lowest frequency point or to reference_db."""
    freq, response = _frequency_response(freq, response)
    level_db = magnitude_db(response)
    if reference_db is None:
        reference_db = gain_db(response)
    threshold = reference_db - HALF_POWER_DB

    # first downward crossing
    above = level_db >= threshold
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if crossings.size == 0:
        raise MeasureError(f"response never falls through {threshold:.2f} dB between "
                           f"{freq[0]:.4g} and {freq[-1]:.4g} Hz")
    i = crossings[0]

    # linear in dB against log frequency
    if np.isinf(level_db[i + 1]):
        return float(freq[i + 1])
    fraction = (level_db[i] - threshold) / (level_db[i] - level_db[i + 1])
    log_freq = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
    return float(np.exp(log_freq))


def thd(time, signal, fundamental_hz, harmonics=9, periods=None):
    """THD in dBc over whole periods at the end of a settled transient."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if time.size < 4:
        raise MeasureError(f"need at least four time points, got {time.size}")
    _finite("time", time)
    _finite("signal", signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    if not fundamental_hz > 0:
        raise MeasureError(f"fundamental must be positive, got {fundamental_hz}")
    if harmonics < 2:
        raise MeasureError(f"need harmonics up to at least 2, got {harmonics}")

    # window of whole periods
    period = 1 / fundamental_hz
    duration = time[-1] - time[0]
    if duration < period * (1 - 1e-9):
        raise MeasureError(f"record of {duration:.4g} s is shorter than one period ({period:.4g} s)")
    if periods is None:
        periods = max(1, int(np.floor(duration / 2 / period * (1 + 1e-9))))
    elif periods < 1 or periods * period > duration * (1 + 1e-9):
        raise MeasureError(f"{periods} periods of {period:.4g} s do not fit in a {duration:.4g} s record")
    periods = int(periods)

    # The simulator's time steps are uneven, so we resample onto a uniform
    # grid. At 50 points a period a cubic spline adds distortion near
    # -130 dBc, where linear interpolation would add about -70 dBc.
    per_period = max(256, 4 * (harmonics + 1))
    count = periods * per_period
    start = max(time[-1] - periods * period, time[0])
    grid = start + np.arange(count) * (period / per_period)
    uniform = CubicSpline(time, signal)(grid)

    # harmonic powers
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))
    fundamental = spectrum[periods] ** 2
    if fundamental == 0:
        raise MeasureError(f"no signal at the fundamental ({fundamental_hz:.4g} Hz)")
    distortion = np.sum(spectrum[periods * np.arange(2, harmonics + 1)] ** 2)
    if distortion == 0:
        return -np.inf
    return float(10 * np.log10(distortion / fundamental))


def tone_amplitudes(time, signal, frequencies, start, stop):
    """Peak amplitude of each tone over [start, stop], by a least-squares fit of sines, cosines and an offset."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    _finite("time", time)
    _finite("signal", signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive")

    # Resampled at 16 points a period of the fastest tone; the fit needs
    # no whole number of periods, but the window should hold several.
    count = int(np.ceil(16 * frequencies.max() * (stop - start))) + 1
    grid = np.linspace(start, stop, count)
    uniform = CubicSpline(time, signal)(grid)
    phases = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.hstack([np.sin(phases), np.cos(phases), np.ones((count, 1))])
    solution, *_ = np.linalg.lstsq(basis, uniform, rcond=None)
    sines, cosines = solution[:frequencies.size], solution[frequencies.size:2 * frequencies.size]
    return np.hypot(sines, cosines)


def settling_time(time, signal, target, band, start, stop):
    """Time from start until the signal enters target +- band and stays there up to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    _finite("signal", signal)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no points between {start:.4g} and {stop:.4g} s")
    window_time, window = time[inside], signal[inside]
    outside = np.abs(window - target) > band
    if outside[-1]:
        raise MeasureError(f"the signal is still {window[-1] - target:+.4g} from its target at {window_time[-1]:.4g} s")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(window_time[last + 1] - start)


def time_average(time, signal, start, stop):
    """Time average of the signal over [start, stop] (trapezoids, so uneven steps count by length)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    _finite("signal", signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][-1] <= time[inside][0]:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break (Middlebrook): T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _loop_levels(freq, loop):
    """Frequency, loop gain in dB, phase in degrees and whether the loop starts near 180 degrees.

    A negative-feedback loop, T = -return/injected, starts near 0 degrees, and its phase is taken
    relative to the multiple of 360 nearest its start. A loop that starts near 180 degrees is one
    whose broken path is unstable by itself (a right-half-plane pole), which the common-mode loop
    at X is: with every CMFB of the node open, G2, whose inputs and outputs both sit on X, feeds
    its common mode back through its tail. Its phase is then taken from -180 degrees, so that the
    margin at a crossing is the phase that the loop has gained by then. A loop that feeds back
    positively, with its poles in the left half-plane, loses phase from there and reads a negative
    margin.
    """
    freq, loop = _frequency_response(freq, loop)
    level_db = magnitude_db(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    unstable_open = abs(phase[0]) > 90
    if unstable_open:
        phase -= 360 if phase[0] > 0 else 0
    return freq, level_db, phase, unstable_open


def _crossings(values, level):
    """Index i and fraction of the way to i + 1 of every crossing of level, in either direction."""
    above = values > level
    indices = np.flatnonzero(above[:-1] != above[1:])
    fractions = (values[indices] - level) / (values[indices] - values[indices + 1])
    return indices, fractions


def _between(values, indices, fractions):
    return values[indices] + fractions * (values[indices + 1] - values[indices])


def _log_between(freq, indices, fractions):
    return np.exp(_between(np.log(freq), indices, fractions))


def phase_margins(freq, loop):
    """(frequency, phase margin in degrees) at every unity crossing of the loop gain, up or down."""
    freq, level_db, phase, _ = _loop_levels(freq, loop)
    if level_db[0] <= 0:
        raise MeasureError(f"loop gain is below unity at the first point ({freq[0]:.4g} Hz)")
    indices, fractions = _crossings(level_db, 0.0)
    if indices.size == 0:
        raise MeasureError(f"loop gain never falls through unity between {freq[0]:.4g} and {freq[-1]:.4g} Hz")
    margins = 180 + _between(phase, indices, fractions)
    return list(zip(_log_between(freq, indices, fractions).tolist(), margins.tolist()))


def phase_margin(freq, loop):
    """The worst phase margin over every unity crossing, in degrees, and the frequency of that crossing."""
    frequency, margin = min(phase_margins(freq, loop), key=lambda crossing: crossing[1])
    return margin, frequency


def gain_margins(freq, loop):
    """(frequency, gain margin in dB) wherever the phase crosses -180 degrees (or another odd multiple
    of 180) relative to its start. Empty where it never does within the sweep. A loop that starts
    near 180 degrees is counted only above its first unity crossing, since below it the phase
    leaves -180 degrees with the gain above unity by construction."""
    freq, level_db, phase, unstable_open = _loop_levels(freq, loop)
    start = 0.0
    if unstable_open:
        indices, fractions = _crossings(level_db, 0.0)
        start = _log_between(freq, indices, fractions)[0] if indices.size else np.inf
    found = []
    lowest, highest = np.floor((phase.min() - 180) / 360), np.ceil((phase.max() - 180) / 360)
    for turn in np.arange(lowest, highest + 1):
        indices, fractions = _crossings(phase, 180 + 360 * turn)
        found += zip(_log_between(freq, indices, fractions).tolist(), (-_between(level_db, indices, fractions)).tolist())
    return sorted(crossing for crossing in found if crossing[0] > start)


def gain_margin(freq, loop):
    """The worst gain margin in dB and its frequency, or None where the phase never reaches -180
    degrees within the sweep."""
    margins = gain_margins(freq, loop)
    if not margins:
        return None
    frequency, margin = min(margins, key=lambda crossing: crossing[1])
    return margin, frequency


def loop_report(loops):
    """The lines that a stability bench prints for its loops, {label: (freq, loop gain)}.

    Each loop gets its worst phase margin, the unity crossing where it falls, its count of unity
    crossings and its worst gain margin, or a note where the phase never reaches -180 degrees.
    The worst phase and gain margins over every loop follow, each with its loop's label.
    """
    if not loops:
        raise MeasureError("no loops to report")
    lines, phases, gains = [], {}, {}
    for label, (freq, loop) in loops.items():
        margin, crossing = phase_margin(freq, loop)
        phases[label] = margin
        lines += [f"pm_{label}_deg = {margin:.3f}", f"ugf_{label}_mhz = {crossing / 1e6:.3f}",
                  f"crossings_{label} = {len(phase_margins(freq, loop))}"]
        found = gain_margin(freq, loop)
        if found is None:
            top = np.asarray(freq, dtype=float)[-1]
            lines.append(f"gm_{label}: the phase stays above -180 degrees up to {top / 1e9:.3g} GHz")
        else:
            gains[label] = found[0]
            lines += [f"gm_{label}_db = {found[0]:.3f}", f"f180_{label}_mhz = {found[1] / 1e6:.3f}"]

    label, margin = worst.pick(phases)
    lines += [f"pm_deg = {margin:.3f}", f"worst loop: {label}"]
    if gains:
        label, margin = worst.pick(gains)
        lines += [f"gm_db = {margin:.3f}", f"worst gain margin: {label}"]
    else:
        lines.append("gain margin: no loop reaches -180 degrees within the sweep")
    return lines
