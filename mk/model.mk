# gm_cell's Verilog-A model, compiled by OpenVAF; the sign-off loads it into every ngspice run

MODEL_OUT := build/model

.PHONY: model

model: $(MODEL_OUT)/gm_cell.osdi

$(MODEL_OUT)/gm_cell.osdi: model/gm_cell.va
	@command -v openvaf >/dev/null || { echo "model: openvaf not found" >&2; exit 1; }
	@mkdir -p $(MODEL_OUT)
	openvaf $< -o $@.new > $(MODEL_OUT)/openvaf.log 2>&1 || { cat $(MODEL_OUT)/openvaf.log >&2; rm -f $@.new; exit 1; }
	@test -s $@.new || { echo "model: openvaf wrote no $@ (see $(MODEL_OUT)/openvaf.log)" >&2; exit 1; }
	mv $@.new $@

all: model
