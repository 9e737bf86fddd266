#!/bin/bash
# Records for the headroom attempts at ff: the lag of one gm_cell's output current at 11 MHz, high
# range, ib of 10 uA at 27 C (between codes 7 and 8), outputs held at vcm. Same scratch folder as
# headroom_window.sh.
# usage: mirror_lag.sh CORNER VARIANT   (VARIANT: committed, long_mirror, longer_mirror)
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
C=$1; VARIANT=${2:-committed}
case $VARIANT in
  committed) EDIT='' ;;
  long_mirror) EDIT='/^XM(DC[pn]|K[pn][1-4]) /s/L=0.7 W=24/L=0.5 W=96/; /^XM(D[pn]|U[pn][1-4]) /s/L=0.5 W=10/L=1 W=20/' ;;
  longer_mirror) EDIT='/^XM(DC[pn]|K[pn][1-4]) /s/L=0.7 W=24/L=0.5 W=96/; /^XM(D[pn]|U[pn][1-4]) /s/L=0.5 W=10/L=2 W=20/' ;;
  *) echo "unknown variant $VARIANT" >&2; exit 1 ;;
esac
sed -E "$EDIT" ota_cm.spice > lag_ota_$VARIANT.spice

cat > lag_${VARIANT}_$C.sp <<DECK
* mirror lag of one gm_cell
.include "$C.spice"
.include "lag_ota_$VARIANT.spice"
.include "cmfb_dda.spice"
.include "gm_cell.spice"
.param ibias=10u band=1
.include "$HERE/one_cell.sp"
.control
set num_threads=1
ac lin 3 1meg 21meg
let g = (i(vop) - i(von)) / 2
let lag = 180 - abs(cph(g) * 180 / pi)
meas ac lag11 find lag at=11e6
.endc
.end
DECK
echo "$VARIANT $C: $(ngspice -b lag_${VARIANT}_$C.sp 2>&1 | grep -E '^lag11 ' | awk '{printf "lag at 11 MHz %.1f deg", $3}')"
