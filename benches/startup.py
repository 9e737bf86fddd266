#!/usr/bin/env python3
"""Figures of the startup bench: output common mode after a slow supply ramp and after a late reference."""

import os
import sys
from pathlib import Path

from nepta import raw, startup

# when supply and reference are both present: the end of the 100 us ramp, or iref 2 us after a 1 us ramp
CASES = {"ramp": 100e-6, "iref": 3e-6}
BANDS = {0: "lo", 1: "hi"}
VCM, BAND = 0.9, 0.02


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for case, start in CASES.items():
        times = {}
        for index, band in BANDS.items():
            plot = raw.read_plot(folder / f"startup_{case}_{index}.raw")
            times[band] = startup.common_mode_startup(plot.scale.real, plot["v(outp)"].real, plot["v(outn)"].real,
                                                      VCM, BAND, start)
            print(f"startup_{case}_{band}_us = {1e6 * times[band]:.4f}")
        band, value = startup.slowest(times)
        print(f"startup_{case}_us = {1e6 * value:.4f}")
        print(f"slowest range for startup_{case}_us: {band}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
