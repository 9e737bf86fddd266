# Nepta: netlists, decoder and checks. Every target builds from source into build/.

XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
VENV_PYTHON = .venv/bin/python
VENV = .venv/requirements.txt
LEAVES = ota_cm cmfb_dda bias_dac

.PHONY: all netlists test signoff filter datasheet clean
all: netlists trim_dec

include mk/trim_dec.mk
include mk/flow.mk
include mk/bias_dac.mk
include mk/crossings.mk
include mk/layout.mk
include mk/sampler.mk
include mk/model.mk

# xschem leaves
# The schematics are typed out by their scripts; xschem then netlists every one.
netlists: $(LEAVES:%=build/xschem/%.spice)

xschem/ota_cm.sch: xschem/ota_cm.py xschem/sheet.py
	$(PYTHON) xschem/ota_cm.py $@

xschem/cmfb_dda.sch: xschem/cmfb_dda.py xschem/sheet.py
	$(PYTHON) xschem/cmfb_dda.py $@

build/xschem/%.spice: xschem/%.sch
	@command -v xschem >/dev/null || { echo "netlists: xschem not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "netlists: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlists: xschem wrote no subcircuit $* (see build/xschem/$*.log)" >&2; rm -f $@; exit 1; }
	@if grep -qE '(^| )net[0-9]+( |$$)' $@; then echo "netlists: unlabelled net in $@" >&2; rm -f $@; exit 1; fi

# pinned Python packages
$(VENV): requirements.txt
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# product tests
test: $(VENV)
	$(VENV_PYTHON) -m pytest -q

# the whole sign-off, one configuration after another
signoff: all $(VENV)
	@command -v signoff >/dev/null || { echo "signoff: signoff not found" >&2; exit 1; }
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# the filter at typical: trims both ranges and prints each code and cutoff
filter: all $(VENV)
	$(VENV_PYTHON) -m nepta filter --corner tt

# the datasheet's tables and plots, from the last sign-off run in build/signoff and the model records
# RUN names that run in every title, e.g. make datasheet RUN="signoff run of commit 1234567"
datasheet: $(VENV)
	@test -n "$(RUN)" || { echo "datasheet: name the sign-off run, e.g. make datasheet RUN=\"signoff run of commit 1234567\"" >&2; exit 1; }
	PYTHONPATH=. $(VENV_PYTHON) doc/datasheet.py build/signoff/nepta build/signoff/gm_cell "$(RUN)"

clean:
	rm -rf build
