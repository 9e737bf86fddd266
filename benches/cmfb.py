#!/usr/bin/env python3
"""cmfb bench: common-mode loop gain at X (three CMFBs) and at Y (sampler in track and in hold).

Every CMFB of a node is broken at its cmc wire at once, and the loop gain follows from a voltage
and a current injection there. The probed biquad is made from nepta_lpf.spice by renaming it,
so it cannot drift from the real one.
"""

import re
import sys

from nepta import measure, raw
from nepta.bench import AC_SOURCES, ROOT, SOLVER, Run, checked, deck, pin_commands
from nepta.session import Session

NODES = {"x": ("1", "2", "4"), "y": ("3",)}
CODES = (0, 15)


def probed_biquad():
    """nepta_lpf renamed, with each cell's CMFB output parted from its cmc by a probe pair.

    The cells stay whatever the run's netlist holds (schematic or extracted), so the loop is
    broken outside them, on the biquad's own nets cmK and cmfbK.
    """
    text = (ROOT / "spice" / "nepta_lpf.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt nepta_lpf\b", ".subckt nepta_lpf_probe", text)
    text = re.sub(r"(?m)^\.ends nepta_lpf\b", ".ends nepta_lpf_probe", text)
    probes = []
    for cell in ("1", "2", "3", "4"):
        text, count = re.subn(rf"(?m)^(xg{cell} .* vcm) cm{cell} cm{cell} (.* gm_cell)$", rf"\1 cm{cell} cmfb{cell} \2", text)
        if count != 1:
            raise SystemExit(f"cmfb: nepta_lpf.spice has no single xg{cell} with cm{cell} on both cmc and cmfb")
        probes += [f"vprobe{cell} cm{cell} cmfb{cell} dc 0 ac 0", f"iprobe{cell} 0 cm{cell} dc 0 ac 0"]
    if renamed != 1:
        raise SystemExit(f"cmfb: nepta_lpf.spice has {renamed} subcircuit lines where 1 was expected")
    return text.replace(".ends nepta_lpf_probe", "\n".join(["* loop breaks", *probes, ".ends nepta_lpf_probe"]))


def loop(session, folder, cells, injection, count):
    lines = []
    for cell in cells:
        lines.append(f"alter @v.xip.vprobe{cell}[acmag] = {int(injection == 'v')}")
        lines.append(f"alter @i.xip.iprobe{cell}[acmag] = {int(injection == 'i')}")
    path = folder / f"cmfb_{count}.raw"
    vectors = " ".join(f"v(xip.cm{cell}) v(xip.cmfb{cell}) i(v.xip.vprobe{cell})" for cell in cells)
    checked(session, "\n".join(lines) + f"\nac dec 20 10k 3g\nset filetype=ascii\nwrite {path.name} {vectors}")
    for cell in cells:
        session.command(f"alter @v.xip.vprobe{cell}[acmag] = 0\nalter @i.xip.iprobe{cell}[acmag] = 0")
    return raw.read_plot(path)


def sampler_commands(vdd, track):
    """Hold the fixture's sampler in track or in hold by altering its two clock pulses."""
    level = vdd * int(track)
    return (f"alter @vtrk[pulse] = [ {level} {level} 1 1e-9 1e-9 4e-9 1e-8 ]\n"
            f"alter @vtrkb[pulse] = [ {vdd - level} {vdd - level} 1 1e-9 1e-9 4e-9 1e-8 ]")


def main():
    run = Run.from_environment()
    biquad = run.folder / "nepta_lpf_probe.spice"
    biquad.write_text(probed_biquad())
    text = deck(run.header, run.netlist, [SOLVER, *AC_SOURCES], "nepta cmfb loops")
    # the probed biquad stands in for the plain one in the fixture
    text = text.replace("\n.end\n", f'\n.include "{biquad}"\n.end\n')
    text = re.sub(r"(?m)^\.include \"(.*fixture\.sp)\"$", lambda m: fixture_with_probe(m[1], run), text)
    session = Session(text, run.folder, "cmfb")
    loops = {}
    count = 0
    try:
        session.command("alter @vsp[acmag] = 0\nalter @vsn[acmag] = 0")
        for band in ("lo", "hi"):
            for code in CODES:
                session.command(pin_commands(run.vdd, code, code, band == "hi"))
                for node, track in (("x", True), ("y", True), ("y", False)):
                    session.command(sampler_commands(run.vdd, track))
                    plots = {}
                    for injection in ("v", "i"):
                        count += 1
                        plots[injection] = loop(session, run.folder, NODES[node], injection, count)
                    cells = NODES[node]
                    forward = sum(plots["v"][f"v(xip.cm{cell})"] for cell in cells)
                    back = sum(plots["v"][f"v(xip.cmfb{cell})"] for cell in cells)
                    through = sum(plots["i"][f"i(v.xip.vprobe{cell})"] for cell in cells)
                    voltage_ratio = -back / forward
                    current_ratio = through / (len(cells) - through)
                    label = f"{node}{'' if track else '_hold'}_{band}_{code}"
                    loops[label] = (plots["v"].scale.real, measure.loop_gain(voltage_ratio, current_ratio))
        session.command(sampler_commands(run.vdd, True))
    finally:
        session.close()
    for line in measure.loop_report(loops):
        print(line)
    return 0


def fixture_with_probe(path, run):
    """The fixture with its nepta_lpf instance made the probed one."""
    text = open(path).read()
    text, count = re.subn(r"(?m)^(xip .*) nepta_lpf$", r"\1 nepta_lpf_probe", text)
    if count != 1:
        raise SystemExit("cmfb: the fixture has no single nepta_lpf instance")
    text = text.replace("../spice/", f"{ROOT}/spice/").replace("../build/", f"{ROOT}/build/")
    copy = run.folder / "fixture_probe.sp"
    copy.write_text(text)
    return f'.include "{copy}"'


if __name__ == "__main__":
    sys.exit(main())
