"""Analytic responses and signals with known answers."""

import numpy as np


def biquad(freq, f0, q, gain=1.0):
    """Second-order low-pass H(s) = gain w0^2 / (s^2 + s w0/q + w0^2)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def uneven_time(stop, mean_step, seed=7):
    """A time grid from 0 to stop with steps spread from 0.2 to 1.8 times mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.2, 1.8, size=int(2 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def distorted_sine(time, frequency, amplitudes, phases=None):
    """Sum of harmonics k = 1, 2, ... with the given amplitudes, plus a DC offset."""
    phases = phases or [0.3 * k for k in range(len(amplitudes))]
    signal = 0.9 + np.zeros_like(time)
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        signal += amplitude * np.sin(2 * np.pi * k * frequency * time + phase)
    return signal
