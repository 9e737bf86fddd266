#!/usr/bin/env python3
"""thd bench: low range at its trimmed code, 1 MHz differential tone of 100 and 200 mVpp."""

import sys

from nepta import measure, raw
from nepta.bench import Run, measured, trimmed_codes

TONE = 1e6
PERIODS = 4


def main():
    run = Run.from_environment()
    code = trimmed_codes(run, ("lo",))["lo"].code
    print(f"code_lo = {code}")
    # a fresh session for each swing, so that each transient starts from a plain operating point
    for name, swing in (("thd_dbc", 0.1), ("thd200_dbc", 0.2)):
        with measured(run, name) as circuit:
            circuit.set(code_lo=code, range_hi=0)
            # each side carries a quarter of the peak-to-peak differential swing
            amplitude = swing / 4
            path = circuit.raw()
            circuit.run(f"alter @vsp[sin] = [ 0 {amplitude} {TONE} ]\n"
                        f"alter @vsn[sin] = [ 0 {-amplitude} {TONE} ]\n"
                        f"tran 1n {(PERIODS + 1) / TONE} 0 1n\n"
                        f"set filetype=ascii\nlet d = v(outp) - v(outn)\nwrite {path.name} d")
        plot = raw.read_plot(path)
        value = measure.thd(plot.scale.real, plot["d"].real, TONE, periods=PERIODS)
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
