#!/usr/bin/env python3
"""Figures of the function bench: passband gain and rejection in each range, start-up of the output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

from nepta import measure, raw, tones

# windows of the deck: ramp to 1 us, low range to the switch at 4 us, high range after
RAMP_END, SWITCH = 1e-6, 4e-6
WINDOWS = {"lo": tones.Window(3.5e-6, 3.9e-6, 4.5e6, 50e6), "hi": tones.Window(4.9e-6, 5.3e-6, 10e6, 200e6)}
VCM, BAND = 0.9, 0.02


def ac_passband(folder, band, window):
    """Small-signal gain at the window's passband tone, from the deck's AC analysis of that range."""
    plot = raw.read_plot(folder / f"function_ac_{band}.raw")
    if not plot.complex:
        raise measure.MeasureError(f"plot '{plot.plotname}' is not an AC analysis")
    return tones.ac_gain_db(plot.scale, plot["v(sp)"] - plot["v(sn)"], plot["v(outp)"] - plot["v(outn)"],
                            window.passband)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = raw.read_plot(folder / "function.raw")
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

    # small-signal gain at the same codes and point; the four tones together compress the
    # transient's gain a little, so the difference is negative
    for band, window in WINDOWS.items():
        try:
            gain = ac_passband(folder, band, window)
        except (raw.RawFileError, KeyError, measure.MeasureError) as error:
            print(f"passband_{band}_ac not measured: {error}")
            continue
        print(f"passband_{band}_ac_db = {gain:.4f}")
        print(f"passband_{band}_diff_db = {figures[band]['passband_db'] - gain:.4f}")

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
