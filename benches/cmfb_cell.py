#!/usr/bin/env python3
"""Figures of the cmfb_cell deck: phase and gain margin of one gm_cell's common-mode loop."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from nepta import measure, raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ("lo_0", "lo_15", "hi_0", "hi_15")
VCM, BAND = 0.9, 0.1


def instance(text, name, model):
    """w and l of one instance of a kit device in a netlist."""
    found = re.findall(rf"(?mi)^{name}\s+\S+\s+\S+\s+{model}\s+w=([\d.]+)\s+l=([\d.]+)", text)
    if len(found) != 1:
        raise SystemExit(f"cmfb_cell: expected one {name} ({model}) with w and l, found {len(found)}")
    return tuple(float(value) for value in found[0])


def units(text, node, model):
    """w and l of every instance of a kit device whose first terminal is this node."""
    found = re.findall(rf"(?mi)^x\S+\s+{node}\s+\S+\s+{model}\s+w=([\d.]+)\s+l=([\d.]+)", text)
    if not found:
        raise SystemExit(f"cmfb_cell: no {model} on node {node}")
    return [tuple(float(value) for value in pair) for pair in found]


def mim_ff(width, length):
    """cap_mim_m3_1 at typical: 2 fF/um^2 and 0.19 fF/um of edge, 25 nm lost at each side's edge."""
    width, length = width - 0.025, length - 0.025
    return 2.0 * width * length + 0.38 * (width + length)


def check_load():
    """The deck's load must be a third of C1 behind three times its resistor, as nepta_lpf has them."""
    biquad = (ROOT / "spice" / "nepta_lpf.spice").read_text()
    deck = (ROOT / "benches" / "cmfb_cell.sp").read_text()
    capacitance = (sum(mim_ff(*size) for size in units(deck, "cp", "sky130_fd_pr__cap_mim_m3_1"))
                   / sum(mim_ff(*size) for size in units(biquad, "c1p", "sky130_fd_pr__cap_mim_m3_1")))
    width, length = instance(deck, "xrp", "sky130_fd_pr__res_generic_po")
    biquad_width, biquad_length = instance(biquad, "xr1p", "sky130_fd_pr__res_generic_po")
    resistance = (length / width) / (biquad_length / biquad_width)
    if abs(3 * capacitance - 1) > 0.01 or abs(resistance / 3 - 1) > 0.01:
        raise SystemExit(f"cmfb_cell: the load is {capacitance:.3f} of C1 behind {resistance:.2f} times its "
                         "resistor, not a third behind three times; size it from spice/nepta_lpf.spice")


def main():
    check_load()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    loops = {}
    for case in CASES:
        # A latched cell, which ngspice's transient fallback can return, has no loop to read.
        levels = raw.read_plot(folder / f"cmfb_cell_{case}_op.raw")
        for side in ("v(outp)", "v(outn)"):
            level = float(np.real(levels[side][0]))
            if abs(level - VCM) > BAND:
                raise SystemExit(f"cmfb_cell: {side} sits at {level:.3f} V in case {case}, not {VCM} V within {BAND} V")

        voltage = raw.read_plot(folder / f"cmfb_cell_{case}_v.raw")
        current = raw.read_plot(folder / f"cmfb_cell_{case}_i.raw")
        through = current["i(vprobe)"]
        gain = measure.loop_gain(-voltage["v(cmfb)"] / voltage["v(cmc)"], through / (1 - through))
        loops[case] = (voltage.scale.real, gain)

    for line in measure.loop_report(loops):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
