#!/usr/bin/env python3
"""thd bench: low range at its trimmed code, 1 MHz differential tone of 100 and 200 mVpp."""

import sys

from nepta import measure, raw
from nepta.bench import Run, trimmed

TONE = 1e6
PERIODS = 4
# Steps of 4 ns give 250 points a period. Against 1 ns steps they moved THD by 0.001 dB at most
# (tt, ss and ff, hot and cold, both swings), and each transient takes under a third of the time.
STEP = 4e-9


def main():
    run = Run.from_environment()
    circuit, codes = trimmed(run, "thd", ("lo",))
    code = codes["lo"].code
    print(f"code_lo = {code}")
    with circuit:
        circuit.set(code_lo=code, range_hi=0)
        # Each transient finds its own operating point first, with the sine at zero phase, so
        # the second swing starts as plainly as the first.
        for name, swing in (("thd_dbc", 0.1), ("thd200_dbc", 0.2)):
            # each side carries a quarter of the peak-to-peak differential swing
            amplitude = swing / 4
            path = circuit.raw()
            circuit.run(f"alter @vsp[sin] = [ 0 {amplitude} {TONE} ]\n"
                        f"alter @vsn[sin] = [ 0 {-amplitude} {TONE} ]\n"
                        f"tran {STEP} {(PERIODS + 1) / TONE} 0 {STEP}\n"
                        f"set filetype=ascii\nlet d = v(outp) - v(outn)\nwrite {path.name} d")
            plot = raw.read_plot(path)
            value = measure.thd(plot.scale.real, plot["d"].real, TONE, periods=PERIODS)
            print(f"{name} = {value:.3f}")
            # Over mismatch the HD2 follows the differential offset, so the datasheet gives both.
            if name == "thd_dbc":
                time = plot.scale.real
                offset = measure.time_average(time, plot["d"].real, time[-1] - PERIODS / TONE, time[-1])
                print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
