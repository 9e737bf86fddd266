# trim_dec gate netlist, its SPICE subcircuit and the logic testbenches

TRIM_DEC_OUT := build/trim_dec
TRIM_DEC_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TRIM_DEC_MODELS = $(TRIM_DEC_KIT)/verilog/primitives.v $(TRIM_DEC_KIT)/verilog/sky130_fd_sc_hd.v
TRIM_DEC_GATES = $(TRIM_DEC_OUT)/trim_dec.v $(TRIM_DEC_MODELS)
TRIM_DEC_GATE_FLAGS := -DFUNCTIONAL -DUNIT_DELAY=\#1
PYTHON ?= python3

.PHONY: trim_dec logic

trim_dec: $(TRIM_DEC_OUT)/trim_dec.v $(TRIM_DEC_OUT)/trim_dec.spice

$(TRIM_DEC_OUT)/trim_dec.v $(TRIM_DEC_OUT)/trim_dec.json &: rtl/trim_dec.sv synth/trim_dec.tcl
	@command -v yosys >/dev/null || { echo "trim_dec: yosys not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "trim_dec: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(TRIM_DEC_OUT)
	TMPDIR=/tmp yosys -q -l $(TRIM_DEC_OUT)/yosys.log -c synth/trim_dec.tcl

$(TRIM_DEC_OUT)/trim_dec.spice: $(TRIM_DEC_OUT)/trim_dec.json synth/gates_to_spice.py
	@command -v $(PYTHON) >/dev/null || { echo "trim_dec: $(PYTHON) not found" >&2; exit 1; }
	$(PYTHON) synth/gates_to_spice.py $< $(TRIM_DEC_KIT)/spice/sky130_fd_sc_hd.spice $@

# bench, view, flags, sources, figure
# A run passes only on the exact line "figure = 0", so a crash or a missing line fails too.
define trim_dec_bench
	iverilog -g2012 $(3) -s $(1) -o $(TRIM_DEC_OUT)/logic/$(1)_$(2).vvp tb/$(1).sv $(4)
	vvp -n $(TRIM_DEC_OUT)/logic/$(1)_$(2).vvp > $(TRIM_DEC_OUT)/logic/$(1)_$(2).log 2>&1 || \
		{ cat $(TRIM_DEC_OUT)/logic/$(1)_$(2).log; exit 1; }
	@grep '^$(5) = ' $(TRIM_DEC_OUT)/logic/$(1)_$(2).log | sed 's/^/$(1) on $(2): /'
	@grep -qx '$(5) = 0' $(TRIM_DEC_OUT)/logic/$(1)_$(2).log || \
		{ echo "logic: $(1) on $(2) failed, see $(TRIM_DEC_OUT)/logic/$(1)_$(2).log" >&2; exit 1; }
endef

logic: $(TRIM_DEC_OUT)/trim_dec.v
	@command -v iverilog >/dev/null || { echo "logic: iverilog not found" >&2; exit 1; }
	@command -v vvp >/dev/null || { echo "logic: vvp not found" >&2; exit 1; }
	@mkdir -p $(TRIM_DEC_OUT)/logic
	$(call trim_dec_bench,trim_dec_tb,rtl,,rtl/trim_dec.sv,failures)
	$(call trim_dec_bench,trim_dec_tb,gates,$(TRIM_DEC_GATE_FLAGS),$(TRIM_DEC_GATES),failures)
	$(call trim_dec_bench,trim_dec_reset_tb,rtl,,rtl/trim_dec.sv,x_outputs)
	$(call trim_dec_bench,trim_dec_reset_tb,gates,$(TRIM_DEC_GATE_FLAGS),$(TRIM_DEC_GATES),x_outputs)
