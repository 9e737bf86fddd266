"""nepta filter: build the IP, trim both ranges at a corner and print each code and cutoff."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from nepta import measure
from nepta.bench import ROOT, TARGETS, Filter, Run, trimmed_codes

LIMITS = ROOT / "signoff" / "nepta.limits.toml"
TOOLS = ("make", "ngspice", "xschem", "yosys", "magic", "signoff")
LEAVES = ("bias_dac",)
# gm_cell as Magic extracts it from its layout, the netlist that the sign-off simulates too
EXTRACTED = ROOT / "build" / "extracted" / "gm_cell.spice"


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def model_lines(kit, corner):
    """The kit's model section for the corner, with its passive corner where the corner names one."""
    library = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    text = library.read_text()
    lines = []

    def section(name):
        body = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)
        if not body:
            raise SystemExit(f"nepta: {library} has no section {name}")
        for line in body[1].splitlines():
            words = line.split()
            if line.startswith(".lib "):
                section(words[2])
            elif line.startswith(".include "):
                lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
            elif line.startswith("."):
                lines.append(line)

    section(corner["process"])
    result = "\n".join(lines)
    if corner.get("res", "typ") != "typ":
        result = result.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        result = result.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
    return result


def kit_cells(kit):
    """The standard cells that the decoder's netlist uses, from the kit's SPICE."""
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "build" / "trim_dec" / "trim_dec.spice").read_text()))
    library = (kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    parts = [".subckt " + part.split(".ends")[0] + ".ends" for part in re.split(r"(?im)^\.subckt\s", library)[1:]
             if part.split()[0] in used]
    return "\n".join(parts) + "\n"


def main(argv=None):
    table = corners()
    parser = argparse.ArgumentParser(prog="python -m nepta")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("filter", help="trim both ranges at a corner and print codes and cutoffs")
    run.add_argument("--corner", default="tt", help=f"one of {', '.join(table)}")
    run.add_argument("--range", default="both", dest="band", help="lo, hi or both")
    args = parser.parse_args(argv)

    if args.corner not in table:
        parser.error(f"unknown corner {args.corner!r}: the corners are {', '.join(table)}")
    if args.band not in ("lo", "hi", "both"):
        parser.error(f"unknown range {args.band!r}: give lo, hi or both")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise SystemExit(f"nepta: {tool} not found; it is needed to build and simulate the filter")

    # build from source
    done = subprocess.run(["make", "-s", "all"], cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit("nepta: the build failed")
    done = subprocess.run(["signoff", "extract", "signoff/gm_cell.toml", "gm_cell"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        raise SystemExit(f"nepta: gm_cell was not extracted ({(done.stdout + done.stderr).strip()[-300:]})")

    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    if not kit.is_dir():
        raise SystemExit(f"nepta: no kit at {kit}; set PDK_ROOT")
    corner = table[args.corner]
    folder = ROOT / "build" / "filter" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{model_lines(kit, corner)}\n.option seed=1\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{EXTRACTED}"\n'
                       + "".join(f'.include "{ROOT / "build" / "xschem" / leaf}.spice"\n' for leaf in LEAVES) + kit_cells(kit))

    bands = ("lo", "hi") if args.band == "both" else (args.band,)
    conditions = Run(header, netlist, folder, float(corner["temp"]), float(corner["vdd"]))
    codes = trimmed_codes(conditions, bands)
    with Filter(header, netlist, folder, "filter", conditions.vdd) as circuit:
        for band in bands:
            code = codes[band].code
            circuit.set(code_lo=code, code_hi=code, range_hi=int(band == "hi"))
            freq, response = circuit.response(TARGETS[band] / 100, TARGETS[band] * 3, 200, "dec")
            cutoff = measure.cutoff(freq, response)
            print(f"{args.corner} {band}: code {code}, cutoff {cutoff / 1e6:.3f} MHz "
                  f"({100 * (cutoff / TARGETS[band] - 1):+.2f}% from {TARGETS[band] / 1e6:g} MHz), "
                  f"trimmed at 27 C and 1.8 V, measured at {corner['temp']} C and {corner['vdd']} V, gm_cell extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
