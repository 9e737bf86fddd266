#!/usr/bin/env python3
"""dcgain bench: DC differential gain of each range at the codes trimmed at 27 C and 1.8 V."""

import sys

from nepta import measure
from nepta.bench import Run, trimmed


def main():
    run = Run.from_environment()
    circuit, codes = trimmed(run, "dcgain")
    with circuit:
        for band, result in codes.items():
            print(f"code_{band} = {result.code}")
            circuit.set(code_lo=codes["lo"].code, code_hi=codes["hi"].code, range_hi=int(band == "hi"))
            freq, response = circuit.response(100, 100, 1)
            print(f"gain_{band}_db = {measure.gain_db(response):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
