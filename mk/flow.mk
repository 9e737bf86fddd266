# trim_dec placed and routed by the stock OpenROAD flow, and its slack at the slow and fast corners

FLOW_OUT := build/flow
FLOW_RESULTS = $(FLOW_OUT)/results/sky130hd/trim_dec/base
FLOW_THREADS = 2

.PHONY: flow

flow: $(FLOW_OUT)/sta_slow.rpt $(FLOW_OUT)/sta_fast.rpt

# ORFS tracks neither its config nor the SDC, so every run starts from an empty work folder.
$(FLOW_RESULTS)/6_final.odb: $(TRIM_DEC_OUT)/trim_dec.v flow/config.mk flow/trim_dec.sdc
	@command -v openroad >/dev/null || { echo "flow: openroad not found" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: no OpenROAD flow under FLOW_HOME" >&2; exit 1; }
	rm -rf $(FLOW_OUT)
	mkdir -p $(FLOW_OUT)
	cd $(FLOW_OUT) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_OUT) NUM_CORES=$(FLOW_THREADS) finish > flow.log 2>&1 || \
		{ tail -n 20 flow.log >&2; echo "flow: the OpenROAD flow failed, see $(FLOW_OUT)/flow.log" >&2; exit 1; }

$(FLOW_OUT)/sta_%.rpt: $(FLOW_RESULTS)/6_final.odb flow/sta.tcl flow/trim_dec.sdc
	FLOW_CORNER=$* FLOW_WORK=$(FLOW_OUT) openroad -exit -no_init -threads $(FLOW_THREADS) flow/sta.tcl \
		> $(FLOW_OUT)/sta_$*.log 2>&1 || \
		{ rm -f $@; tail -n 20 $(FLOW_OUT)/sta_$*.log >&2; echo "flow: timing at $* failed" >&2; exit 1; }
