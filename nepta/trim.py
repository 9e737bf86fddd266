"""Production trim search over the 4-bit bias code."""

from dataclasses import dataclass

import numpy as np

from nepta.measure import HALF_POWER_DB, cutoff, magnitude_db

CODES = range(16)
WINDOW = (0.88, 0.92, 0.96, 1.00, 1.04, 1.08, 1.12)
REFERENCE_RATIO = 0.01
TARGET_INDEX = 1 + WINDOW.index(1.00)

# Errors closer than this are taken as equal, so float noise in the
# interpolation cannot decide a tie that the lower code must win.
TIE_PCT = 1e-6


class TrimError(Exception):
    pass


class TrimUnreachable(TrimError):
    def __init__(self, message, evaluated):
        super().__init__(message)
        self.evaluated = tuple(evaluated)


@dataclass(frozen=True)
class Reading:
    code: int
    above: bool
    cutoff_hz: float | None
    error_pct: float
    target_db: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    cutoff_hz: float
    error_pct: float
    evaluated: tuple


def ac_points(target):
    """Reference point at target/100, then 0.88 to 1.12 of the target in 4% steps."""
    return np.array([REFERENCE_RATIO * target] + [ratio * target for ratio in WINDOW])


def read_code(code, freq, response, target):
    """What one code's response says about its cutoff against the target."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    expected = ac_points(target)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-6, atol=0):
        raise TrimError(f"code {code}: response is not on the trim frequencies {expected.tolist()}")
    if response.shape != freq.shape or not np.all(np.isfinite(response)):
        raise TrimError(f"code {code}: response is missing points or holds NaN")

    level_db = magnitude_db(response) - magnitude_db(response[0])
    threshold = -HALF_POWER_DB
    above = bool(level_db[TARGET_INDEX] > threshold)

    window_db = level_db[1:]
    target_db = float(level_db[TARGET_INDEX])
    if window_db[0] < threshold:
        if above:
            raise TrimError(f"code {code}: response dips below -3 dB and recovers near the target")
        return Reading(code, above, None, -np.inf, target_db)
    if np.all(window_db >= threshold):
        return Reading(code, above, None, np.inf, target_db)
    frequency = cutoff(freq[1:], response[1:], reference_db=float(magnitude_db(response[0])))
    return Reading(code, above, frequency, float(100 * (frequency / target - 1)), target_db)


def search(response_at, target, tolerance_pct=5):
    """Bisect on the sign of the cutoff error, then take the nearer of the two codes around the target."""
    _check_tolerance(tolerance_pct)
    readings = {}

    def look(code):
        if code not in readings:
            freq, response = response_at(code)
            readings[code] = read_code(code, freq, response, target)
        return readings[code]

    # The two end codes are read first. They show at once a target beyond the
    # table, and the bisection then needs no assumption on the direction.
    low, high = look(CODES[0]), look(CODES[-1])
    if low.above != high.above:
        while high.code - low.code > 1:
            middle = look((low.code + high.code) // 2)
            if middle.above == low.above:
                low = middle
            else:
                high = middle
    return _choose([low, high], readings, target, tolerance_pct)


def exhaustive(response_at, target, tolerance_pct=5):
    """Every code read, the nearest taken by the same rule as search."""
    _check_tolerance(tolerance_pct)
    readings = {}
    for code in CODES:
        freq, response = response_at(code)
        readings[code] = read_code(code, freq, response, target)
    return _choose(list(readings.values()), readings, target, tolerance_pct)


def _check_tolerance(tolerance_pct):
    reach = 100 * min(1 - WINDOW[0], WINDOW[-1] - 1)
    if not 0 < tolerance_pct < reach:
        raise ValueError(f"tolerance must be above 0 and below the {reach:.0f}% the trim frequencies cover")


def _nearer(reading, best):
    if np.isfinite(reading.error_pct) or np.isfinite(best.error_pct):
        return abs(reading.error_pct) < abs(best.error_pct) - TIE_PCT

    # Both cutoffs lie outside the trim frequencies, so we rank them by how
    # far the gain at the target sits from -3 dB.
    return abs(reading.target_db + HALF_POWER_DB) < abs(best.target_db + HALF_POWER_DB) - 1e-9


def _choose(candidates, readings, target, tolerance_pct):
    best = None
    for reading in sorted(candidates, key=lambda reading: reading.code):
        if best is None or _nearer(reading, best):
            best = reading
    if abs(best.error_pct) <= tolerance_pct:
        return TrimResult(best.code, best.cutoff_hz, best.error_pct, tuple(readings))

    signs = {reading.above for reading in readings.values()}
    if signs == {True}:
        place = "below the cutoff of every code"
    elif signs == {False}:
        place = "above the cutoff of every code"
    else:
        place = "in a step between two codes"
    if np.isfinite(best.error_pct):
        nearest = f"{best.error_pct:+.2f}%"
    else:
        nearest = f"more than {100 * (WINDOW[-1] - 1):.0f}% {'high' if best.error_pct > 0 else 'low'}"
    raise TrimUnreachable(f"no code brings the cutoff within {tolerance_pct}% of {target:.6g} Hz: "
                          f"the target lies {place}, nearest is code {best.code} at {nearest}",
                          readings)
