# crossings outside CI, recorded in doc/crossings.csv with failures
# CROSSINGS="ss:-40:1.62 ss_rc_low:27:1.8" runs some crossings only, as CORNER:TEMP:VDD.

CROSSINGS ?=
CROSSINGS_CSV ?= doc/crossings.csv
CROSSINGS_JOBS ?= 3

.PHONY: crossings

crossings: all $(VENV)
	@command -v signoff >/dev/null || { echo "crossings: signoff not found" >&2; exit 1; }
	$(VENV_PYTHON) benches/crossings.py --csv $(CROSSINGS_CSV) --jobs $(CROSSINGS_JOBS) $(CROSSINGS)
