# clocked sampler: the whole filter with its ADC sampler switched at 100 MS/s, both ranges at tt
# Too long for CI, so it runs from a configuration of its own in build/ and its figures are
# recorded in doc/sampler_run.csv.

SAMPLER_OUT := build/sampler
SAMPLER_COMMAND = signoff sim $(SAMPLER_OUT)/sampler.toml sampler --corner tt --at range_hi=0,1 -j 2 --out $(SAMPLER_OUT)/run

.PHONY: sampler

sampler: all $(VENV)
	@command -v signoff >/dev/null || { echo "sampler: signoff not found" >&2; exit 1; }
	@mkdir -p $(SAMPLER_OUT)
	printf '%s\n' 'include = "signoff/nepta.toml"' 'name = "sampler"' '' '[[bench]]' 'name = "sampler"' \
		'deck = "benches/sampler.sp"' 'post = "$$python benches/sampler.py"' 'minutes = 90' > $(SAMPLER_OUT)/sampler.toml
	$(SAMPLER_COMMAND)
	PYTHONPATH=. $(VENV_PYTHON) benches/sampler.py record doc/sampler_run.csv "make sampler ($(SAMPLER_COMMAND))" \
		$(SAMPLER_OUT)/run
	cat doc/sampler_run.csv
