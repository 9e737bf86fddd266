#!/usr/bin/env python3
"""Record for the crossings at 125 C: one gm_cell wired as G2 (its inputs on its outputs), its output
common mode against vcm at the operating point, with the vcp diode MBP at a given length.
Same scratch folder as headroom_window.sh.

usage: cell_common_mode.py CORNER CODE RANGE MBP_LENGTH   (the committed length is 3)
"""
import re
import subprocess
import sys

corner, code, band, length = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]

netlist = re.sub(r"(?m)^(XMBP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt) L=3 W=1", rf"\1 L={length} W=1",
                 open("ota_cm.spice").read())
ota = f"common_mode_ota_{length}.spice"
open(ota, "w").write(netlist)

name = f"common_mode_{corner}_{code}_{band}_{length}"
open(f"{name}.sp", "w").write(f"""* output common mode of one gm_cell wired as G2
.include "{corner}.spice"
.include "{ota}"
.include "cmfb_dda.spice"
.include "gm_cell.spice"
vsup vdd 0 {{vdd}}
biib vdd ib i={{10u*(temper+273.15)/300.15*0.5*pow(4,{code}/15)}}
vcm vcm 0 0.9
vrng rng 0 {{vdd*{band}}}
vrngb rng_b 0 {{vdd*(1-{band})}}
xg x1 x2 x1 x2 dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell
.control
set num_threads=1
op
print (v(x1)+v(x2))/2-0.9 v(vdd)-v(xg.xota.vcp)
.endc
.end
""")
output = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True).stdout
values = re.findall(r"(?m)^\S+\s+=\s+(\S+)", output)
if len(values) != 2:
    sys.exit(f"{name}: ngspice printed {len(values)} of the 2 values")
offset, below = (float(value) for value in values)
print(f"{corner} code {code} range {band}, MBP L {length}: output common mode {1e3 * offset:+.1f} mV from vcm, "
      f"vcp {below:.3f} V below vdd")
