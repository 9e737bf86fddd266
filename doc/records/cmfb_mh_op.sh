#!/usr/bin/env bash
# Operating point of G2's sink-gate switch MH2 in the high range at code 15, from the deck of a
# cmfb run (the folder that holds cmfb.sp), with the gate load that it drives.
#
# usage: cmfb_mh_op.sh RUN_FOLDER
set -euo pipefail

folder=$(cd "$1" && pwd)
work=$(mktemp -d)
sed -e 's/^\.param code_lo=8 code_hi=8 range_hi=0/.param code_lo=15 code_hi=15 range_hi=1/' -e '/^\.end$/d' \
    "$folder/cmfb.sp" > "$work/op.sp"
grep -q '^\.param code_lo=15 code_hi=15 range_hi=1' "$work/op.sp"
cat >> "$work/op.sp" <<'DECK'
.control
op
print v(xip.cm2) v(xip.xg2.xota.h2)
show m.xip.xg2.xota.xmh2.msky130_fd_pr__nfet_01v8_lvt : vgs vds vth gds cgg
show m.xip.xg2.xota.xmqn2a.msky130_fd_pr__nfet_01v8 : cgg
.endc
.end
DECK
(cd "$work" && ngspice -b op.sp 2>&1) | grep -E '^v\(|^ +(vgs|vds|vth|gds|cgg) |device m'
rm -rf "$work"
