# bias_dac: schematic typed out by its script, netlisted by xschem

PYTHON ?= python3
BIAS_DAC_PORTS := iref $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14,therm_$(k)) ib1 ib2 ib3 ib4 vdd vss

.PHONY: bias_dac bias_dac_schematic_check

bias_dac: build/xschem/bias_dac.spice

xschem/bias_dac.sch: xschem/bias_dac_legs.py
	$(PYTHON) xschem/bias_dac_legs.py $@

# xschem exits 0 on a broken schematic, so the port order and stray nets are checked here
build/xschem/bias_dac.spice: xschem/bias_dac.sch
	@command -v xschem >/dev/null || { echo "bias_dac: xschem not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "bias_dac: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
		-o build/xschem -N bias_dac.spice $< > build/xschem/bias_dac.log 2>&1
	@ports="$$(awk '/^\.subckt /{on=1; sub(/^\.subckt /, ""); printf "%s ", $$0; next} on && /^\+ /{sub(/^\+ /, ""); printf "%s ", $$0; next} on{exit}' $@)"; \
	if [ "$$ports" != "bias_dac $(BIAS_DAC_PORTS) " ]; then echo "bias_dac: ports are \"$$ports\"" >&2; rm -f $@; exit 1; fi
	@if grep -qE '(^| )net[0-9]+( |$$)' $@; then echo "bias_dac: unlabelled net in the netlist" >&2; rm -f $@; exit 1; fi

bias_dac_schematic_check:
	$(PYTHON) xschem/bias_dac_legs.py - | cmp - xschem/bias_dac.sch
