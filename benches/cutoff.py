#!/usr/bin/env python3
"""cutoff bench: trim both ranges at 27 C and 1.8 V, then measure at the run's supply and temperature."""

import sys

from nepta import measure
from nepta.bench import TARGETS, Run, trimmed


def error_pct(frequency, band):
    return 100 * (frequency / TARGETS[band] - 1)


def main():
    run = Run.from_environment()
    circuit, codes = trimmed(run, "cutoff")
    with circuit:
        for band, result in codes.items():
            print(f"code_{band} = {result.code}")
            # one sweep serves both figures where the trim picked code 8
            figures = {}
            for code in dict.fromkeys((result.code, 8)):
                circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
                freq, response = circuit.response(TARGETS[band] / 100, TARGETS[band] * 3, 200, "dec")
                figures[code] = error_pct(measure.cutoff(freq, response), band)
                if code == result.code:
                    # the datasheet plots this sweep
                    print(f"trimmed response {band}: {circuit.last_response.name}")
            print(f"fc_{band}_err_pct = {figures[result.code]:.4f}")
            print(f"fc_{band}8_err_pct = {figures[8]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
