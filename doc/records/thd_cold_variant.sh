#!/usr/bin/env bash
# Records for the row thd_cold_samples: one variant of the committed design, built in a copy of the
# project and run bench by bench with signoff sim on the schematic.
#
# usage: thd_cold_variant.sh FOLDER VARIANT BENCH:CORNERS[:NAME=VALUE+...[:SAMPLES]] ...
#   VARIANT: committed, or changes joined by +:
#     pairW        input pair W in um (L 2.25)
#     pairlL       input pair L in um (W as set)
#     mirrorWxL    mirror diodes and units (MD, MU) W and L in um
#     cascodeWxL   mirror cascodes (MDC, MK) W and L in um
#     switchW      range switches of units 2-4 (MS, MSX) W in um
#   CORNERS may list several (ss,ff). Each job's runs go to FOLDER/runs/NAME, its log to FOLDER/NAME.log.
# Run from the project's root after make all; FOLDER must not exist.
set -euo pipefail

root=$(pwd)
folder=$1; variant=$2; shift 2
test ! -e "$folder" || { echo "$folder exists" >&2; exit 1; }
mkdir -p "$folder/tree"
folder=$(cd "$folder" && pwd)

# copy of the working tree, sharing the venv
tar cf - --exclude=./build/signoff --exclude=./build/crossings --exclude=./runs --exclude=./.venv . \
    | tar xf - -C "$folder/tree"
ln -s "$root/.venv" "$folder/tree/.venv"
cd "$folder/tree"

pair_w=10.5; pair_l=2.25
for change in ${variant//+/ }; do
    case $change in
        committed) ;;
        pairl*) pair_l=${change#pairl} ;;
        pair*) pair_w=${change#pair} ;;
        mirror*)
            size=${change#mirror}; w=${size%x*}; l=${size#*x}
            sed -i -E "s/(sheet.fet\(f\"MD\{side\}\", \"pfet_01v8_lvt\", f\"a\{side\}\", f\"d\{side\}\", \"vdd\", \"vdd\", )10, 0.5,/\1$w, $l,/" xschem/ota_cm.py
            sed -i -E "s/(sheet.fet\(f\"MU\{side\}\{k\}\", \"pfet_01v8_lvt\", f\"c\{side\}\{k\}\", gate, \"vdd\", \"vdd\", )10, 0.5,/\1$w, $l,/" xschem/ota_cm.py ;;
        cascode*)
            size=${change#cascode}; w=${size%x*}; l=${size#*x}
            sed -i -E "s/(sheet.fet\(f\"MDC\{side\}\", \"pfet_01v8_lvt\", f\"d\{side\}\", \"vcp\", f\"a\{side\}\", \"vdd\", )24, 0.7,/\1$w, $l,/" xschem/ota_cm.py
            sed -i -E "s/(f\"c\{side\}\{k\}\", \"vdd\", )24, 0.7,/\1$w, $l,/" xschem/ota_cm.py ;;
        switch*)
            w=${change#switch}
            sed -i -E "s/(sheet.fet\(f\"MSX?\{side\}\{k\}\", \"[pn]fet_01v8_lvt\", f\"g\{side\}\{k\}\", \"rng(_b)?\", diode, \"v(dd|ss)\", )1.7, 0.35,/\1$w, 0.35,/" xschem/ota_cm.py ;;
        *) echo "unknown change $change" >&2; exit 1 ;;
    esac
done
sed -i -E "s/gate, \"tail\", \"vss\", [0-9.]+, [0-9.]+, 1,/gate, \"tail\", \"vss\", $pair_w, $pair_l, 1,/" xschem/ota_cm.py
make -s netlists build/layout/gm_cell.schematic.spice

# each change must have reached the netlist that --schematic runs
cell=build/layout/gm_cell.schematic.spice
test "$(grep -c "^XM[12][ab] .* sky130_fd_pr__nfet_01v8_lvt L=$pair_l W=$pair_w " $cell)" = 4 \
    || { echo "input pair did not reach $cell" >&2; exit 1; }
for change in ${variant//+/ }; do
    size=${change#mirror}; size=${size#cascode}; w=${size%x*}; l=${size#*x}
    case $change in
        mirror*) test "$(grep -cE "^XM(D[pn]|U[pn][1-4]) .* L=$l W=$w " $cell)" = 10 ;;
        cascode*) test "$(grep -cE "^XM(DC[pn]|K[pn][1-4]) .* L=$l W=$w " $cell)" = 10 ;;
        switch*) test "$(grep -cE "^XMSX?[pn][2-4] .* L=0.35 W=${change#switch} " $cell)" = 12 ;;
    esac || { echo "$change did not reach $cell" >&2; exit 1; }
done

status=0
for job in "$@"; do
    IFS=: read -r bench corners at samples <<< "$job"
    extra=()
    for setting in ${at//+/ }; do extra+=(--at "$setting"); done
    name=${bench}_${corners//,/_}${at:+_${at//+/_}}_s${samples:-0}
    signoff sim signoff/nepta.toml "$bench" --corner "$corners" "${extra[@]}" --schematic --samples "${samples:-0}" \
        -j 3 --out "$folder/runs/$name" > "$folder/$name.log" 2>&1 || status=1
    grep -h "^row " "$folder/$name.log" | sed "s/^/$variant: /" || true
done
exit $status
