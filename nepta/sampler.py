"""Kickback and settled error of the ADC's sampler on the filter output, from a clocked run and a
run of the same filter with the sampler always in track."""

from dataclasses import dataclass

import numpy as np


class SamplerError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    """One transient: both outputs, both sampling capacitors and the sampler's track clock, high in track."""

    time: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    capp: np.ndarray
    capn: np.ndarray
    clock: np.ndarray

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        if time.ndim != 1 or time.size < 4:
            raise SamplerError(f"need a time vector of at least four points, got shape {time.shape}")
        for name in ("time", "outp", "outn", "capp", "capn", "clock"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != time.shape:
                raise SamplerError(f"{name} has shape {values.shape}, time has {time.shape}")
            if not np.all(np.isfinite(values)):
                raise SamplerError(f"{name} holds NaN or infinite values")
            object.__setattr__(self, name, values)
        if np.any(np.diff(time) <= 0):
            raise SamplerError("time must be strictly increasing")

    @property
    def output(self):
        return self.outp - self.outn

    @property
    def common(self):
        return (self.outp + self.outn) / 2

    @property
    def held(self):
        return self.capp - self.capn


@dataclass(frozen=True)
class Edge:
    """One hold-to-track edge and the track phase after it, in volts (differential unless named)."""

    time: float
    held_step: float
    kickback: float
    kickback_common: float
    sampled_at: float
    sampled: float
    ideal: float

    @property
    def error(self):
        return self.sampled - self.ideal


def _crossings(time, signal, level, rising):
    above = signal > level
    index = np.flatnonzero((above[:-1] != above[1:]) & (above[1:] == rising))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, clock, rising):
    """Start times of the clock's falling (track to hold) or rising (hold to track) edges.

    Each edge is taken as straight: it starts a tenth of its 10% to 90% time ahead of its 10% (or
    90%) crossing. Edges that the record cuts off are left out.
    """
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    low, high = clock.min(), clock.max()
    if not high > low:
        raise SamplerError("the clock never switches")
    first, last = (0.1, 0.9) if rising else (0.9, 0.1)
    starts = _crossings(time, clock, low + first * (high - low), rising)
    ends = _crossings(time, clock, low + last * (high - low), rising)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append(start - (later[0] - start) / 8)
    return np.array(found)


def measure(clocked, reference, start, stop):
    """Each hold-to-track edge of the clocked record between start and stop, with its track phase.

    held_step is what the sampling capacitors hold against the output as the switch closes.
    kickback is the largest excursion of the output, over the track phase, from where it stood at
    the edge, less the reference output's own movement. error is the capacitors' voltage at the
    end of that track phase against the reference's at the same instant.
    """
    if not reference.time[0] <= start < stop <= reference.time[-1]:
        raise SamplerError(f"window {start:.4g} to {stop:.4g} s lies outside the reference record "
                           f"({reference.time[0]:.4g} to {reference.time[-1]:.4g} s)")
    if not clocked.time[0] <= start < stop <= clocked.time[-1]:
        raise SamplerError(f"window {start:.4g} to {stop:.4g} s lies outside the clocked record "
                           f"({clocked.time[0]:.4g} to {clocked.time[-1]:.4g} s)")
    closing = edges(clocked.time, clocked.clock, rising=True)
    opening = edges(clocked.time, clocked.clock, rising=False)

    found = []
    for edge in closing[(closing >= start) & (closing < stop)]:
        later = opening[opening > edge]
        if not later.size or later[0] > stop:
            continue
        end = later[0]

        # output against the reference over the track phase
        inside = (clocked.time > edge) & (clocked.time <= end)
        times = np.concatenate([[edge], clocked.time[inside]])
        excursion = {}
        for signal in ("output", "common"):
            own = np.interp(times, clocked.time, getattr(clocked, signal))
            ideal = np.interp(times, reference.time, getattr(reference, signal))
            excursion[signal] = (own - own[0]) - (ideal - ideal[0])

        held = np.interp(edge, clocked.time, clocked.held)
        output = np.interp(edge, clocked.time, clocked.output)
        found.append(Edge(float(edge), float(held - output), largest(excursion["output"]), largest(excursion["common"]),
                          float(end), float(np.interp(end, clocked.time, clocked.held)),
                          float(np.interp(end, reference.time, reference.held))))
    if not found:
        raise SamplerError(f"no whole track phase between {start:.4g} and {stop:.4g} s")
    return found


def tone(times, values, frequency):
    """Amplitude, phase in radians and offset of the sine at frequency that best fits the samples,
    and the RMS of what is left."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape:
        raise SamplerError(f"sample times and values differ in shape ({times.shape} and {values.shape})")
    if times.size < 4:
        raise SamplerError(f"need at least four samples to fit a tone, got {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SamplerError("NaN or infinite value among the samples")
    if not frequency > 0:
        raise SamplerError(f"tone frequency must be positive, got {frequency}")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(times.size)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([sine, cosine, offset])
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset), float(np.sqrt(np.mean(residual**2)))


def response(found, frequency):
    """Gain in dB and phase in degrees of the clocked samples against the reference's at the tone,
    and the RMS of the clocked samples about their own fitted tone."""
    times = [edge.sampled_at for edge in found]
    sampled = tone(times, [edge.sampled for edge in found], frequency)
    ideal = tone(times, [edge.ideal for edge in found], frequency)
    if ideal[0] == 0:
        raise SamplerError(f"the reference holds no tone at {frequency:.4g} Hz")
    shift = (np.degrees(sampled[1] - ideal[1]) + 180) % 360 - 180
    return float(20 * np.log10(sampled[0] / ideal[0])), float(shift), sampled[3]


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SamplerError("no values to take the largest of")
    if not np.all(np.isfinite(values)):
        raise SamplerError("NaN or infinite value among those compared")
    return float(values[np.argmax(np.abs(values))])


def summary(found):
    """The worst of each figure over the edges, signed."""
    return {"edges": len(found),
            "held_step": largest([edge.held_step for edge in found]),
            "kickback": largest([edge.kickback for edge in found]),
            "kickback_common": largest([edge.kickback_common for edge in found]),
            "error": largest([edge.error for edge in found])}
