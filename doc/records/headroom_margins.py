#!/usr/bin/env python3
"""Records for the headroom attempts at ff: one gm_cell's operating point, the least |Vds| - |Vdsat| of its
conducting devices (range switches left out) and its G at 1 MHz. Same scratch folder as headroom_window.sh.

usage: headroom_margins.py CORNER CODE RANGE VARIANT   (VARIANT: committed, no_cascode, short_vcp_diode)
"""
import re
import subprocess
import sys
from pathlib import Path

corner, code, band, variant = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]
HERE = Path(__file__).resolve().parent
SWITCHES = re.compile(r"xm(s|sx|o|h|hf|cs|csx|co)[np]?\d*$")

# the variant: without the diode cascodes, each diode's drain is its gate
lines, skip = [], False
for line in open("ota_cm.spice").read().split("\n"):
    if variant == "no_cascode":
        if line.startswith(("XMDCp", "XMDCn")):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        line = line.replace("XMDp ap dp", "XMDp dp dp", 1).replace("XMDn an dn", "XMDn dn dn", 1)
    elif variant == "short_vcp_diode":
        # the weak diode that sets vcp at L 1.5 rather than 3
        line = re.sub(r"^(XMBP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt) L=3 W=1", r"\1 L=1.5 W=1", line)
    elif variant != "committed":
        sys.exit(f"unknown variant {variant}")
    lines.append(line)
ota = f"margins_ota_{variant}.spice"
open(ota, "w").write("\n".join(lines))

devices = []
text = open(ota).read() + open("cmfb_dda.spice").read()
for subckt, instance in (("ota_cm", "xota"), ("cmfb_dda", "xcmfb")):
    body = text[text.index(f".subckt {subckt}"):]
    body = body[:body.index(".ends")]
    for found in re.finditer(r"(?m)^(XM\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)", body):
        devices.append(f"@m.xg.{instance}.{found[1].lower()}.m{found[2]}")

deck = f"""* margins of one gm_cell
.include "{corner}.spice"
.include "{ota}"
.include "cmfb_dda.spice"
.include "gm_cell.spice"
.param ibias={{10u*0.5*pow(4,{code}/15)}} band={band}
.include "{HERE / 'one_cell.sp'}"
.control
set num_threads=1
op
""" + "\n".join(f"print {device}[vds] {device}[vdsat] {device}[id]" for device in devices) + """
ac lin 1 1meg 1meg
print abs((i(vop)-i(von))/2)
.endc
.end
"""
name = f"margins_{variant}_{corner}_{code}_{band}"
open(f"{name}.sp", "w").write(deck)
output = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True).stdout
values = {key: float(value) for key, value in re.findall(r"(?m)^(\S+)\s+=\s+(\S+)", output)}

margins = []
for device in devices:
    keys = [f"{device}[{name}]".lower() for name in ("vds", "vdsat", "id")]
    if not all(key in values for key in keys):
        sys.exit(f"{device}: not in the ngspice output")
    vds, vdsat, current = (values[key] for key in keys)
    path = device.split(".")[3]
    if abs(current) > 0.2e-6 and not SWITCHES.match(path):
        margins.append((abs(vds) - abs(vdsat), f"{device.split('.')[2]}.{path}"))
margins.sort()
gain = [value for key, value in values.items() if key.startswith("abs(")]
if len(gain) != 1:
    sys.exit("G at 1 MHz: not in the ngspice output")
print(f"{variant} {corner} code {code} range {band}: G {1e6 * gain[0]:.1f} uS, least margins "
      + ", ".join(f"{path} {1e3 * margin:.0f} mV" for margin, path in margins[:8]))
