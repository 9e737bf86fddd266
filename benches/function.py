#!/usr/bin/env python3
"""Figures of the function bench: passband gain and rejection in each range, start-up of the output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

from nepta import measure, raw, tones

# windows of the deck: ramp to 1 us, low range to 5.2 us, high range after
RAMP_END, SWITCH = 1e-6, 5.2e-6
WINDOWS = {"lo": tones.Window(3e-6, 5e-6, 4.5e6, 50e6), "hi": tones.Window(6e-6, 7e-6, 10e6, 200e6)}
VCM, BAND = 0.9, 0.02


def main():
    plot = raw.read_plot(Path(os.environ.get("SIGNOFF_DIR", ".")) / "function.raw")
    time = plot.scale.real
    outp, outn = plot["v(outp)"].real, plot["v(outn)"].real
    stimulus = plot["v(sp)"].real - plot["v(sn)"].real

    figures = tones.window_figures(time, stimulus, outp - outn, WINDOWS)
    for band, values in figures.items():
        print(f"passband_{band}_db = {values['passband_db']:.4f}")
        print(f"rejection_{band}_db = {values['rejection_db']:.3f}")
    for name in ("passband_db", "rejection_db"):
        band, value = tones.worst_over_bands(figures, name)
        print(f"{name} = {value:.4f}")
        print(f"worst range for {name}: {band}")

    common = (outp + outn) / 2
    for band, window in WINDOWS.items():
        inside = (time >= window.start) & (time <= window.stop)
        print(f"cm_offset_{band}_mv = {1e3 * (np.mean(common[inside]) - VCM):.2f}")

    # A common mode that never settles leaves startup_us unprinted, so its row fails as not
    # measured while the gain figures above are still judged.
    try:
        startup = measure.settling_time(time, common, VCM, BAND, RAMP_END, SWITCH)
    except measure.MeasureError as error:
        print(f"startup not measured: the output common mode is outside vcm +- {1e3 * BAND:.0f} mV at the range switch, {error}")
        return 0
    print(f"startup_us = {1e6 * startup:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
