#!/usr/bin/env python3
"""power bench: supply current times supply, high range at the code trimmed at 27 C and 1.8 V, from a transient."""

import sys

import numpy as np

from nepta import raw
from nepta.bench import Run, trimmed

SETTLE, AVERAGE = 2e-6, 1e-6


def main():
    run = Run.from_environment()
    circuit, codes = trimmed(run, "power", ("hi",))
    code = codes["hi"].code
    print(f"code_hi = {code}")
    with circuit:
        circuit.set(code_hi=code, range_hi=1)
        path = circuit.raw()
        circuit.run(f"save i(vsup)\ntran 1n {SETTLE + AVERAGE} 0 1n\nset filetype=ascii\nlet supply = -i(vsup)\n"
                    f"write {path.name} supply")
    plot = raw.read_plot(path)
    # ngspice keeps the vector's type, so a current is written as i(supply)
    time, current = plot.scale.real, plot["i(supply)"].real
    window = time >= SETTLE
    if window.sum() < 10:
        raise SystemExit("power: too few points in the averaging window")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"idd_ma = {1e3 * mean:.5f}")
    print(f"p_mw = {1e3 * mean * run.vdd:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
