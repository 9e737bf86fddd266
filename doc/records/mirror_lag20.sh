#!/usr/bin/env bash
# Records for thd_cold_samples: the lag of one gm_cell's output current in the high range, at 11
# and 20 MHz, ib of 10 uA at 27 C (PTAT), outputs held at vcm, no mismatch. As mirror_lag.sh in
# doc/records, on the netlists of a copy that thd_cold_variant.sh built.
# usage: mirror_lag20.sh TREE CORNER TEMP VDD   (CORNER: tt, ss or ff)
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
tree=$(cd "$1" && pwd); corner=$2; temp=$3; vdd=$4
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
case $corner in
    tt) level=nom; rescap=typical ;;
    ss) level=high; rescap=high ;;
    ff) level=low; rescap=low ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cat > "$work/lag.sp" <<DECK
* mirror lag of one gm_cell
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$corner.spice
.include $kit/continuous/parameters_res_$level.spice
.include $kit/continuous/parameters_cap_$level.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$corner.spice
.include $kit/corners/$corner/specialized_cells.spice
.include $kit/rescap/res_${rescap}__cap_$rescap.spice
.include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
.include "$tree/build/xschem/ota_cm.spice"
.include "$tree/build/xschem/cmfb_dda.spice"
.include "$tree/spice/gm_cell.spice"
.param ibias=10u band=1
.include "$tree/doc/records/one_cell.sp"
.control
set num_threads=1
ac lin 3 2meg 20meg
let g = (i(vop) - i(von)) / 2
let lag = 180 - abs(cph(g) * 180 / pi)
meas ac lag11 find lag at=11e6
meas ac lag20 find lag at=20e6
.endc
.end
DECK
(cd "$work" && ngspice -b lag.sp 2>&1) | awk -v name="$(basename "$(dirname "$tree")") $corner $temp C $vdd V" \
    '$1 == "lag11" {a = $3} $1 == "lag20" {b = $3} END {printf "%s: lag %.1f deg at 11 MHz, %.1f deg at 20 MHz\n", name, a, b}'
