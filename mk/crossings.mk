# crossing sweep, outside CI: function and headroom benches at every process corner, both
# temperature ends and both supply ends, two runs at a time, results in doc/crossings.csv
# CROSSINGS="sf:-40:1.62 fs:125:1.98" runs some crossings only.

CROSSINGS ?=
CROSSINGS_CSV ?= doc/crossings.csv

.PHONY: crossings

crossings: all $(VENV)
	@command -v signoff >/dev/null || { echo "crossings: signoff not found" >&2; exit 1; }
	$(VENV_PYTHON) benches/crossings.py --csv $(CROSSINGS_CSV) --cores 2 $(CROSSINGS)
