#!/usr/bin/env python3
"""Figures of the function bench: rejection in each range and start-up of the output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

from nepta import measure, raw

# windows of the deck: ramp to 1 us, low range to 5.2 us, high range after
RAMP_END, SWITCH = 1e-6, 5.2e-6
WINDOWS = {"lo": (3e-6, 5e-6, 1e6, 50e6), "hi": (6e-6, 7e-6, 4e6, 200e6)}
VCM, BAND = 0.9, 0.02


def main():
    plot = raw.read_plot(Path(os.environ.get("SIGNOFF_DIR", ".")) / "function.raw")
    time = plot.scale.real
    outp, outn = plot["v(outp)"].real, plot["v(outn)"].real

    rejections = {}
    for band, (start, stop, passband, stopband) in WINDOWS.items():
        amplitudes = measure.tone_amplitudes(time, outp - outn, [passband, stopband], start, stop)
        rejections[band] = float(20 * np.log10(amplitudes[0] / amplitudes[1]))
        print(f"rejection_{band}_db = {rejections[band]:.3f}")
        print(f"passband_{band}_mv = {1e3 * amplitudes[0]:.4f}")
    print(f"rejection_db = {min(rejections.values()):.3f}")

    common = (outp + outn) / 2
    startup = measure.settling_time(time, common, VCM, BAND, RAMP_END, SWITCH)
    print(f"startup_us = {1e6 * startup:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
