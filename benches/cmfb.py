#!/usr/bin/env python3
"""cmfb bench: common-mode loop gain at X (three CMFBs) and at Y (with and without the load).

Every CMFB of a node is broken at its cmc wire at once, and the loop gain follows from a voltage
and a current injection there. The probed biquad is made from nepta_lpf.spice by renaming its
cells, so it cannot drift from the real one.
"""

import re
import sys

import numpy as np

from nepta import measure, raw
from nepta.bench import AC_SOURCES, ROOT, Run, checked, deck, pin_commands
from nepta.session import Session

NODES = {"x": ("xg1", "xg2", "xg4"), "y": ("xg3",)}
CODES = (0, 15)

PROBE_CELL = """.subckt gm_cell_probe inp inn outp outn dp dn vcm ib rng rng_b vdd vss
xota inp inn outp outn dp dn cmc ib rng rng_b vdd vss ota_cm
xcmfb outp outn vcm cmr ib vdd vss cmfb_dda
vprobe cmc cmr dc 0 ac 0
iprobe 0 cmc dc 0 ac 0
cw_cmc cmc vss 4f
.ends gm_cell_probe
"""


def probed_biquad():
    text = (ROOT / "spice" / "nepta_lpf.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt nepta_lpf\b", ".subckt nepta_lpf_probe", text)
    text, cells = re.subn(r"(?m)^(xg\d .*) gm_cell$", r"\1 gm_cell_probe", text)
    text = re.sub(r"(?m)^\.ends nepta_lpf\b", ".ends nepta_lpf_probe", text)
    if renamed != 1 or cells != 4:
        raise SystemExit(f"cmfb: nepta_lpf.spice has {renamed} subcircuit lines and {cells} gm_cells where 1 and 4 were expected")
    gm_cell = (ROOT / "spice" / "gm_cell.spice").read_text()
    if "xota inp inn outp outn dp dn cmc ib rng rng_b vdd vss ota_cm" not in gm_cell:
        raise SystemExit("cmfb: gm_cell.spice no longer wires ota_cm as the probe copy does")
    return PROBE_CELL + text


def loop(session, folder, cells, injection, count):
    lines = []
    for cell in cells:
        lines.append(f"alter @v.xip.{cell}.vprobe[acmag] = {int(injection == 'v')}")
        lines.append(f"alter @i.xip.{cell}.iprobe[acmag] = {int(injection == 'i')}")
    path = folder / f"cmfb_{count}.raw"
    vectors = " ".join(f"v(xip.{cell}.cmc) v(xip.{cell}.cmr) i(v.xip.{cell}.vprobe)" for cell in cells)
    checked(session, "\n".join(lines) + f"\nac dec 20 10k 3g\nset filetype=ascii\nwrite {path.name} {vectors}")
    for cell in cells:
        session.command(f"alter @v.xip.{cell}.vprobe[acmag] = 0\nalter @i.xip.{cell}.iprobe[acmag] = 0")
    return raw.read_plot(path)


def main():
    run = Run.from_environment()
    biquad = run.folder / "nepta_lpf_probe.spice"
    biquad.write_text(probed_biquad())
    text = deck(run.header, run.netlist, AC_SOURCES, "nepta cmfb loops")
    # the probed biquad stands in for the plain one in the fixture
    text = text.replace("\n.end\n", f'\n.include "{biquad}"\n.end\n')
    text = re.sub(r"(?m)^\.include \"(.*fixture\.sp)\"$", lambda m: fixture_with_probe(m[1], run), text)
    session = Session(text, run.folder, "cmfb")
    margins = {}
    count = 0
    try:
        session.command("alter @vsp[acmag] = 0\nalter @vsn[acmag] = 0")
        for band in ("lo", "hi"):
            for code in CODES:
                session.command(pin_commands(run.vdd, code, code, band == "hi"))
                for node, load in (("x", True), ("y", True), ("y", False)):
                    session.command(f"alter clp = {4e-12 if load else 1e-18}\nalter cln = {4e-12 if load else 1e-18}")
                    plots = {}
                    for injection in ("v", "i"):
                        count += 1
                        plots[injection] = loop(session, run.folder, NODES[node], injection, count)
                    freq = plots["v"].scale.real
                    cells = NODES[node]
                    forward = sum(plots["v"][f"v(xip.{cell}.cmc)"] for cell in cells)
                    back = sum(plots["v"][f"v(xip.{cell}.cmr)"] for cell in cells)
                    through = sum(plots["i"][f"i(v.xip.{cell}.vprobe)"] for cell in cells)
                    voltage_ratio = -back / forward
                    current_ratio = through / (len(cells) - through)
                    margin, crossing = measure.phase_margin(freq, measure.loop_gain(voltage_ratio, current_ratio))
                    label = f"{node}{'' if load else '_noload'}_{band}_{code}"
                    margins[label] = margin
                    print(f"pm_{label}_deg = {margin:.3f}")
                    print(f"ugf_{label}_mhz = {crossing / 1e6:.3f}")
        session.command("alter clp = 4e-12\nalter cln = 4e-12")
    finally:
        session.close()
    worst = min(margins, key=margins.get)
    print(f"pm_deg = {margins[worst]:.3f}")
    print(f"worst loop: {worst}")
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
