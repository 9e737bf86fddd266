"""Start-up time of the output common mode, and the slowest of a set of runs."""

import numpy as np

from nepta import worst
from nepta.measure import MeasureError, settling_time


def common_mode_startup(time, outp, outn, target, band, start):
    """Time from start until the outputs' common mode enters target +- band and stays there to the end."""
    time = np.asarray(time, dtype=float)
    if time.size == 0 or not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record")
    common = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2
    return settling_time(time, common, target, band, start, time[-1])


def slowest(times):
    """(label, time) of the longest start-up."""
    return worst.pick(times, lowest=False)
