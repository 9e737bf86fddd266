# trim_dec gate netlist and its SPICE subcircuit

TRIM_DEC_OUT := build/trim_dec
TRIM_DEC_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3

.PHONY: trim_dec

trim_dec: $(TRIM_DEC_OUT)/trim_dec.v $(TRIM_DEC_OUT)/trim_dec.spice

$(TRIM_DEC_OUT)/trim_dec.v $(TRIM_DEC_OUT)/trim_dec.json &: rtl/trim_dec.sv synth/trim_dec.tcl
	@command -v yosys >/dev/null || { echo "trim_dec: yosys not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "trim_dec: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(TRIM_DEC_OUT)
	TMPDIR=/tmp yosys -q -l $(TRIM_DEC_OUT)/yosys.log -c synth/trim_dec.tcl

$(TRIM_DEC_OUT)/trim_dec.spice: $(TRIM_DEC_OUT)/trim_dec.json synth/gates_to_spice.py
	@command -v $(PYTHON) >/dev/null || { echo "trim_dec: $(PYTHON) not found" >&2; exit 1; }
	$(PYTHON) synth/gates_to_spice.py $< $(TRIM_DEC_KIT)/spice/sky130_fd_sc_hd.spice $@
