#!/bin/bash
# Records for the headroom attempts at ff: one gm_cell's operating point with vcp driven from an
# ideal source and swept, and the best least margin of the mirror diode, its cascode, the first
# unit and its cascode. Run from a scratch folder holding ss.spice, ff.spice and tth.spice (the
# headers that signoff writes for ss, ff and tt at 125 C and 1.62 V) and copies of build/xschem/{ota_cm,cmfb_dda}.spice and
# spice/gm_cell.spice.
# usage: headroom_window.sh CORNER CODE RANGE VARIANT   (VARIANT: committed, wide_cascode, long_mirror, longer_mirror)
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
C=$1; K=$2; R=$3; VARIANT=${4:-committed}
case $VARIANT in
  committed) EDIT='' ;;
  wide_cascode) EDIT='/^XMDC[pn] /s/L=0.7 W=24/L=0.5 W=96/' ;;
  long_mirror) EDIT='/^XM(DC[pn]|K[pn][1-4]) /s/L=0.7 W=24/L=0.5 W=96/; /^XM(D[pn]|U[pn][1-4]) /s/L=0.5 W=10/L=1 W=20/' ;;
  longer_mirror) EDIT='/^XM(DC[pn]|K[pn][1-4]) /s/L=0.7 W=24/L=0.5 W=96/; /^XM(D[pn]|U[pn][1-4]) /s/L=0.5 W=10/L=2 W=20/' ;;
  *) echo "unknown variant $VARIANT" >&2; exit 1 ;;
esac

# the variant, with MBP and the vcp replicas parted from vcp and an ideal source in their place
sed -E "$EDIT" ota_cm.spice | sed 's/^XMBP vcp vcp vdd vdd/VVCP vdd vcp dc 0.5\nXMBP vcpx vcpx vdd vdd/' \
  | sed 's/^XMBC0 vcp /XMBC0 vcpx /; s/^XMBC1 vcp /XMBC1 vcpx /' > ota_$VARIANT.spice

NAME=window_${VARIANT}_${C}_${K}_${R}
SAVES=""
for d in mdp mdcp mun1 mkn1; do SAVES="$SAVES @m.xg.xota.x$d.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xg.xota.x$d.msky130_fd_pr__pfet_01v8_lvt[vdsat]"; done
cat > $NAME.sp <<DECK
* vcp window of one gm_cell
.include "$C.spice"
.include "ota_$VARIANT.spice"
.include "cmfb_dda.spice"
.include "gm_cell.spice"
.param ibias={10u*0.5*pow(4,$K/15)} band=$R
.include "$HERE/one_cell.sp"
.control
set num_threads=1
save $SAVES
dc v.xg.xota.vvcp 0.2 1.6 0.01
let md = abs(@m.xg.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mdc = abs(@m.xg.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mu = abs(@m.xg.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mk = abs(@m.xg.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata $NAME.txt md mdc mu mk
.endc
.end
DECK
ngspice -b $NAME.sp > $NAME.log 2>&1
python3 "$HERE/headroom_best.py" $NAME.txt "$VARIANT $C code $K range $R"
