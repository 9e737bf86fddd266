#!/usr/bin/env python3
"""noise bench: input-referred noise, 1 kHz to 20 MHz, high range at the code trimmed at 27 C and 1.8 V."""

import re
import sys

from nepta.bench import NOISE_SOURCES, Run, measured, trimmed_codes

CONTRIBUTORS = 5


def main():
    run = Run.from_environment()
    code = trimmed_codes(run, ("hi",))["hi"].code
    print(f"code_hi = {code}")
    with measured(run, "noise", NOISE_SOURCES) as circuit:
        circuit.set(code_hi=code, range_hi=1)
        # The summary point count of 1 makes ngspice keep each device's own total.
        log = circuit.session.command("noise v(outp,outn) vdiff dec 20 1k 20meg 1\nsetplot noise2\nprint all")
    total = re.search(r"(?m)^inoise_total\s*=\s*(\S+)", log)
    if not total:
        raise SystemExit("noise: ngspice printed no inoise_total")
    print(f"vn_uvrms = {1e6 * float(total[1]):.3f}")

    # largest contributors, by device and kind
    parts = [(float(value), name) for name, value in re.findall(r"(?m)^inoise_total_(\S+_(?:thermal|1overf|id|rd|rs|flicker)\w*)\s*=\s*(\S+)", log)]
    for rank, (value, name) in enumerate(sorted(parts, reverse=True)[:CONTRIBUTORS], 1):
        print(f"contributor {rank}: {name} {1e6 * value:.2f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
