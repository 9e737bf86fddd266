"""Tone gains and rejection of the function bench's windows, the worse range, and the small-signal gain at a tone."""

from dataclasses import dataclass

import numpy as np

from nepta import worst
from nepta.measure import MeasureError, tone_amplitudes

SILENT = 1e-3


@dataclass(frozen=True)
class Window:
    """A stretch of the run in one range, with a tone near its cutoff and one far above it."""

    start: float
    stop: float
    passband: float
    stopband: float


def gains_db(time, stimulus, response, frequencies, start, stop):
    """Gain of each tone from the stimulus to the response over [start, stop], in dB."""
    frequencies = list(frequencies)
    inputs = tone_amplitudes(time, stimulus, frequencies, start, stop)
    outputs = tone_amplitudes(time, response, frequencies, start, stop)
    # A tone a thousand times below the strongest one is taken as missing from the stimulus.
    silent = [f"{frequency:.4g} Hz" for frequency, amplitude in zip(frequencies, inputs)
              if not amplitude > SILENT * np.max(inputs)]
    if silent:
        raise MeasureError(f"no stimulus at {', '.join(silent)}")
    return 20 * np.log10(outputs / inputs)


def window_figures(time, stimulus, response, windows):
    """Passband gain and rejection (passband over stopband tone at the output) of each window.

    Every tone of every window is fitted in each window, so that the other range's tones are
    taken out of the fit rather than left in it as error.
    """
    if not windows:
        raise MeasureError("no windows to measure")
    tones = sorted({frequency for window in windows.values() for frequency in (window.passband, window.stopband)})
    figures = {}
    for band, window in windows.items():
        gains = dict(zip(tones, gains_db(time, stimulus, response, tones, window.start, window.stop)))
        figures[band] = {"passband_db": float(gains[window.passband]),
                         "rejection_db": float(gains[window.passband] - gains[window.stopband])}
    return figures


def ac_gain_db(freq, stimulus, response, frequency, tolerance=1e-6):
    """Gain in dB from stimulus to response at the point of an AC sweep at frequency (within tolerance, relative)."""
    freq = np.asarray(freq, dtype=float)
    stimulus, response = np.asarray(stimulus), np.asarray(response)
    if freq.ndim != 1 or stimulus.shape != freq.shape or response.shape != freq.shape:
        raise MeasureError(f"frequency, stimulus and response differ in shape ({freq.shape}, {stimulus.shape} and {response.shape})")
    found = np.flatnonzero(np.abs(freq - frequency) <= tolerance * frequency)
    if found.size == 0:
        points = ", ".join(f"{point:.4g}" for point in freq) or "none"
        raise MeasureError(f"no AC point at {frequency:.4g} Hz (points: {points})")
    point = found[0]
    if not (np.isfinite(stimulus[point]) and np.isfinite(response[point])):
        raise MeasureError(f"stimulus or response at {frequency:.4g} Hz is NaN or infinite")
    if not abs(stimulus[point]) > 0:
        raise MeasureError(f"no stimulus at {frequency:.4g} Hz")
    if not abs(response[point]) > 0:
        raise MeasureError(f"no response at {frequency:.4g} Hz")
    return float(20 * np.log10(abs(response[point] / stimulus[point])))


def worst_over_bands(figures, name):
    """(band, value) of the lowest figure of that name over the windows."""
    return worst.pick({band: values.get(name) for band, values in figures.items()})
