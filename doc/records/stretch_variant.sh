#!/usr/bin/env bash
# Records for the stretch rows: one variant of the committed design, built in a copy of the project
# and run bench by bench with signoff sim on the schematic (or, with EXTRACTED=1, on the drawn cell).
#
# usage: stretch_variant.sh FOLDER VARIANT BENCH:CORNER[:NAME=VALUE+...] ...
#   VARIANT: committed, or changes joined by +: pairW (input pair W in um), tail36 (36 tail units
#   rather than 32), lead75 (phase-lead resistors 25% lower)
# Run from the project's root after make all; FOLDER must not exist.
set -euo pipefail

folder=$1; variant=$2; shift 2
test ! -e "$folder" || { echo "$folder exists" >&2; exit 1; }
mkdir -p "$folder"
tar cf - --exclude=./build/signoff --exclude=./build/crossings . | tar xf - -C "$folder"
cd "$folder"

for change in ${variant//+/ }; do
    case $change in
        committed) ;;
        tail36)
            sed -i 's/^for k in range(32):/for k in range(36):/' xschem/ota_cm.py ;;
        lead75)
            sed -i 's/res_generic_po w=2 l=7/res_generic_po w=2.6 l=7/; s/res_generic_po w=2.9 l=7/res_generic_po w=3.8 l=7/' \
                spice/nepta_lpf.spice ;;
        pair*)
            width=${change#pair}
            sed -i -E "s/gate, \"tail\", \"vss\", [0-9.]+, 2.25, 1,/gate, \"tail\", \"vss\", $width, 2.25, 1,/" xschem/ota_cm.py
            sed -i -E "s/^    pair         \{nfet_01v8_lvt +[0-9.]+ +2.25 1\}/    pair         {nfet_01v8_lvt    $width 2.25 1}/" \
                layout/gm_cell.tcl ;;
        *) echo "unknown change $change" >&2; exit 1 ;;
    esac
done
make -s netlists build/layout/gm_cell.schematic.spice

# each change must have reached the netlists
for change in ${variant//+/ }; do
    case $change in
        tail36) test "$(grep -c '^XMT' build/xschem/ota_cm.spice)" = 36 ;;
        lead75) test "$(grep -c 'res_generic_po w=2.6 l=7\|res_generic_po w=3.8 l=7' spice/nepta_lpf.spice)" = 4 ;;
        pair*) test "$(grep -c "nfet_01v8_lvt L=2.25 W=${change#pair} " build/xschem/ota_cm.spice)" = 4 ;;
    esac || { echo "$change did not reach the netlists" >&2; exit 1; }
done
[ "${EXTRACTED:-0}" = 1 ] && make -s layout

view=(--schematic)
[ "${EXTRACTED:-0}" = 1 ] && view=()
status=0
for job in "$@"; do
    IFS=: read -r bench corner at <<< "$job"
    extra=()
    for setting in ${at//+/ }; do extra+=(--at "$setting"); done
    name=${bench}_${corner}${at:+_${at//+/_}}
    signoff sim signoff/nepta.toml "$bench" --corner "$corner" "${extra[@]}" "${view[@]}" --samples 0 -j 1 \
        --out "runs/$name" > "$name.log" 2>&1 || status=1
    grep -h "^row " "$name.log" | sed "s/^/$variant: /" || true
done
exit $status
