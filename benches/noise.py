#!/usr/bin/env python3
"""noise bench: input-referred noise, 1 kHz to 20 MHz, high range at the code trimmed at 27 C and 1.8 V."""

import re
import sys

import numpy as np

from nepta import raw
from nepta.bench import NOISE_SOURCES, Run, trimmed

CONTRIBUTORS = 5


def main():
    run = Run.from_environment()
    circuit, codes = trimmed(run, "noise", ("hi",), NOISE_SOURCES)
    code = codes["hi"].code
    print(f"code_hi = {code}")
    with circuit:
        circuit.set(code_hi=code, range_hi=1)
        # The session saves only a few nodes, with which ngspice refuses a noise analysis, so the
        # saves are dropped. KLU breaks the noise analysis, so the default solver takes over.
        # The summary point count of 1 makes ngspice keep each device's own total, in the plot
        # that the analysis leaves current.
        log = circuit.run("delete all\noption sparse\nnoise v(outp,outn) vdiff dec 20 1k 20meg 1\nprint all")

        # input-referred density for the datasheet, from the spectrum plot just before the totals
        density = circuit.raw()
        circuit.run(f"setplot previous\nset filetype=ascii\nwrite {density.name} inoise_spectrum")
    if "Using SPARSE" not in log:
        raise SystemExit("noise: ngspice did not return to its default solver for the noise analysis")
    total = re.search(r"(?m)^inoise_total\s*=\s*(\S+)", log)
    if not total:
        raise SystemExit("noise: ngspice printed no inoise_total")
    print(f"vn_uvrms = {1e6 * float(total[1]):.3f}")

    spectrum = raw.read_plot(density, "Noise Spectral")
    freq = spectrum.scale.real
    print(f"density_1meg_nv = {1e9 * np.interp(1e6, freq, spectrum['inoise_spectrum'].real):.2f}")
    print(f"noise density: {density}")

    # largest contributors, by device and kind
    # ngspice names a device inside the IP inoise_total.m.xip..., and a kind after its last dot (id,
    # 1overf, rd, rs); the bench's own resistors are inoise_total_<name>_<kind>.
    parts = []
    for name, value in re.findall(r"(?m)^inoise_total[._](\S+)\s*=\s*(\S+)", log):
        inside = name.startswith(("m.", "r.", "c.", "d.", "q."))
        kind = name.rsplit(".", 1)[-1] if inside else name.rsplit("_", 1)[-1]
        if kind in ("id", "1overf", "rd", "rs", "rg", "thermal", "flicker"):
            parts.append((float(value), name))
    for rank, (value, name) in enumerate(sorted(parts, reverse=True)[:CONTRIBUTORS], 1):
        print(f"contributor {rank}: {name} {1e6 * value:.2f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
