#!/usr/bin/env python3
"""cutoff bench: trim both ranges at 27 C and 1.8 V, then measure at the run's supply and temperature."""

import sys

from nepta import measure
from nepta.bench import TARGETS, Filter, Run, trimmed_codes


def error_pct(frequency, band):
    return 100 * (frequency / TARGETS[band] - 1)


def main():
    run = Run.from_environment()
    codes = trimmed_codes(run)

    with Filter(run.header, run.netlist, run.folder, "cutoff", run.vdd) as circuit:
        for band, result in codes.items():
            print(f"code_{band} = {result.code}")
            for label, code in (("", result.code), ("8", 8)):
                circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
                freq, response = circuit.response(TARGETS[band] / 100, TARGETS[band] * 3, 200, "dec")
                print(f"fc_{band}{label}_err_pct = {error_pct(measure.cutoff(freq, response), band):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
