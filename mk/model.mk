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


# records on the model, too long for CI: calibration, THD and the response to 1 GHz at each corner,
# collected into doc/model_calibration.csv, doc/model_thd.csv and doc/model_response.csv
MODEL_CORNERS := tt,ss,ff
MODEL_CELLS := "gm_cell", "bias_dac", "sky130_fd_sc_hd__a21o_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__and3_1", \
	"sky130_fd_sc_hd__buf_16", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2_1", \
	"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__o21ai_0", \
	"sky130_fd_sc_hd__or3_1"
MODEL_RECORDS_COMMAND = signoff sim $(MODEL_OUT)/records.toml model_records --corner $(MODEL_CORNERS) --samples 0 -j 2 \
	--out $(MODEL_OUT)/records

.PHONY: model_records

# A corner that fails is still collected, as a failure in the records' header.
model_records: all $(VENV)
	@command -v signoff >/dev/null || { echo "model_records: signoff not found" >&2; exit 1; }
	printf '%s\n' 'include = "signoff/nepta.toml"' 'name = "model_records"' '' '[[bench]]' 'name = "model_records"' \
		'command = "$$python benches/model.py records"' 'cell = [$(MODEL_CELLS)]' 'minutes = 60' > $(MODEL_OUT)/records.toml
	$(MODEL_RECORDS_COMMAND) || echo "model_records: a corner failed, see $(MODEL_OUT)/records" >&2
	PYTHONPATH=. $(VENV_PYTHON) benches/model.py collect $(MODEL_OUT)/records "make model_records ($(MODEL_RECORDS_COMMAND))" \
		$(MODEL_CORNERS)

all: model
