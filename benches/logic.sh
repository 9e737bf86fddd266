#!/usr/bin/env bash
# logic bench: the decoder's self-checking testbench and reset test, on the RTL and the gate netlist
set -euo pipefail

for tool in iverilog vvp make; do
    command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done
make -s trim_dec

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=${SIGNOFF_DIR:-build/trim_dec/logic}
mkdir -p "$out"
for bench in trim_dec_tb:failures trim_dec_reset_tb:x_outputs; do
    name=${bench%%:*}
    figure=${bench##*:}
    for view in rtl gates; do
        if [ "$view" = rtl ]; then
            sources=(rtl/trim_dec.sv)
            flags=()
        else
            sources=(build/trim_dec/trim_dec.v "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
            flags=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
        fi
        iverilog -g2012 "${flags[@]}" -s "$name" -o "$out/${name}_$view.vvp" "tb/$name.sv" "${sources[@]}"
        vvp -n "$out/${name}_$view.vvp" > "$out/${name}_$view.log" 2>&1
        # exactly one figure line a run, or the run fails
        count=$(grep -c "^$figure = [0-9][0-9]*$" "$out/${name}_$view.log" || true)
        [ "$count" = 1 ] || { echo "logic: $name on $view printed $count '$figure' lines, see $out/${name}_$view.log" >&2; exit 1; }
        grep "^$figure = " "$out/${name}_$view.log"
    done
done
