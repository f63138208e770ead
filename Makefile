CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECEIVER_BENCHES := gain dcop s11 noise tia_loop buffer_loop startup tia_restart
DESIGN_BENCHES := lnta_block

.PHONY: all typical test pytest signoff trim_coupling iip3 iip2 gds layout layout_plot $(RECEIVER_BENCHES) $(DESIGN_BENCHES)

all: typical

typical: $(RECEIVER_BENCHES)

$(RECEIVER_BENCHES) $(DESIGN_BENCHES):
	signoff sim signoff/tarmix.toml $@ --corner tt

# two-tone records on transistors at tt with the extracted core, each appended to its document
RECORD_TAG ?= $(shell git rev-parse --short HEAD)-extracted
COUPLING_TAG ?= $(RECORD_TAG)
IIP3_LEVELS ?= -35 -30 -25
IIP2_RUNS ?=
MODEL_IIP3_DBM ?=
MODEL_IIP2 ?=

trim_coupling: layout
	python3 -m tarmix.coupling --tag $(COUPLING_TAG) --core build/layout/core.pex.spice --record doc/trim_coupling.md

iip3: layout
	python3 -m tarmix.two_tone iip3 --tag $(RECORD_TAG) --core build/layout/core.pex.spice \
		--levels $(IIP3_LEVELS) $(if $(MODEL_IIP3_DBM),--model-iip3-dbm $(MODEL_IIP3_DBM)) --record doc/iip3_record.md

# runs as SEED:CODE_I:CODE_Q, e.g. IIP2_RUNS="1:16:16 2:16:16", and model figures as SEED:CODE_I:CODE_Q=DBM
iip2: layout
	$(if $(strip $(IIP2_RUNS)),,$(error IIP2_RUNS names no run, e.g. IIP2_RUNS="1:16:16 2:16:16"))
	python3 -m tarmix.two_tone iip2 --tag $(RECORD_TAG) --core build/layout/core.pex.spice \
		--runs "$(IIP2_RUNS)" $(foreach model,$(MODEL_IIP2),--model-iip2 $(model)) --record doc/iip2_record.md

test: pytest layout signoff

pytest:
	python3 -m pytest -q tests

# configurations run side by side, each into its own log, printed once all have ended
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

# drawn core: gds, then magic's extraction with the fingers of each transistor joined
gds:
	$(PYTHON_EXE) layout/core.py

layout: gds
	signoff extract layout/extract.toml core
	python3 -m tarmix.pex build/extracted/core.spice build/layout/core.pex.spice

layout_plot: layout
	$(PYTHON_EXE) layout/plot.py
