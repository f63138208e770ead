CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FLOW_GDS := build/flow/results/ihp-sg13g2/trim_search/base/6_final.gds
RECEIVER_BENCHES := gain dcop s11 noise tia_loop buffer_loop startup tia_restart
DESIGN_BENCHES := lnta_block

.PHONY: all typical test pytest signoff trim_coupling iip3 iip2 blocker_step model_zeros drift frozen decompose crossed crossed_record plots gds layout layout_plot flow flow_plot $(RECEIVER_BENCHES) $(DESIGN_BENCHES)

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
# RECORD_CORNER is tt or a corner of benches/records/records.toml at the typical process, e.g. tt_m30c_1v08
RECORD_CORNER ?= tt
iip2: layout
	$(if $(strip $(IIP2_RUNS)),,$(error IIP2_RUNS names no run, e.g. IIP2_RUNS="1:16:16 2:16:16"))
	python3 -m tarmix.two_tone iip2 --tag $(RECORD_TAG) --core build/layout/core.pex.spice --corner $(RECORD_CORNER) \
		--runs "$(IIP2_RUNS)" $(foreach model,$(MODEL_IIP2),--model-iip2 $(model)) --record doc/iip2_record.md

# the tester's blocker step at three code pairs per seed, e.g. BLOCKER_SEEDS="1 2 4", and the model's zeros
# as SEED:ZERO_I:ZERO_Q, e.g. MODEL_ZEROS="1:15.2:23.4"
BLOCKER_SEEDS ?= 1 2 4
MODEL_ZEROS ?=
blocker_step: layout
	$(if $(strip $(BLOCKER_SEEDS)),,$(error BLOCKER_SEEDS names no seed, e.g. BLOCKER_SEEDS="1 2 4"))
	python3 -m tarmix.blocker_step record --tag $(RECORD_TAG) --core build/layout/core.pex.spice --corner $(RECORD_CORNER) \
		--seeds "$(BLOCKER_SEEDS)" --model-zeros "$(MODEL_ZEROS)" --record doc/blocker_step_record.md

# the model's zeros at seeds and a corner, beside the blocker step's on transistors
ZERO_SEEDS ?= 1 2 3 4
model_zeros: layout
	python3 -m tarmix.blocker_step zeros --tag $(RECORD_TAG) --seeds "$(ZERO_SEEDS)" --corner $(RECORD_CORNER) \
		--record doc/blocker_step_record.md

# each process's trimmed code held at the four temperature and supply extremes for ten seeds, on the model
DRIFT_SEEDS ?= 1 2 3 4 5 6 7 8 9 10
DRIFT_JOBS ?= 5
drift: layout
	python3 -m tarmix.drift record --tag $(RECORD_TAG) --seeds "$(DRIFT_SEEDS)" --jobs $(DRIFT_JOBS) --record doc/drift_record.md

# the sign-off's die of each seed frozen into a netlist and compared with it on the model's block runs
FROZEN_SEEDS ?= 1 2 4
frozen: layout
	python3 -m tarmix.frozen record --tag $(RECORD_TAG) --seeds "$(FROZEN_SEEDS)" --record doc/frozen_record.md

# one frozen die's blocker step with each group of draws at nominal, on transistors and on the model
DECOMPOSE_SEED ?= 4
DECOMPOSE_ALONE ?= switch_size,switch_vt
DECOMPOSE_JOBS ?= 8
decompose: layout
	python3 -m tarmix.frozen decompose --tag $(RECORD_TAG) --seed $(DECOMPOSE_SEED) --alone "$(DECOMPOSE_ALONE)" \
		--jobs $(DECOMPOSE_JOBS) --record doc/decomposition_record.md

# the datasheet's plots, from the block runs and figures that the last signoff run of tarmix.toml left in build/
plots:
	python3 -m tarmix.datasheet_plots

test: pytest layout signoff

# short benches once at the crossed corners, outside ci, then the record of signoff's tables
# signoff sim exits 1 on a missed row, which its table keeps for the record
# the stamp is taken before the runs, so a record rewritten later still names the runs' revision and date
CROSSED_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/records/crossed_corners.toml | paste -sd, -)
CROSSED_BENCHES := dcop s11 tia_loop buffer_loop startup tia_restart
# gain where the gate peak was missed before the gate bias followed the reference current
CROSSED_GAIN := ss_cold_high,sf_cold_high_wcs
crossed: layout
	@rm -rf build/crossed && mkdir -p build/crossed
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/crossed_corners.md' || echo ' with local changes') $$(date -u +%F)" > build/crossed/stamp
	/usr/bin/time -f '%e %U %S' -o build/crossed/time sh -c '\
		signoff sim benches/records/crossed.toml $(CROSSED_BENCHES) -j 3 --corner $(CROSSED_CORNERS) \
			--out build/crossed/tarmix > build/crossed/tarmix.log 2>&1; \
		signoff sim benches/records/crossed_core.toml core_block -j 3 --corner $(CROSSED_CORNERS) \
			--out build/crossed/core > build/crossed/core.log 2>&1; \
		signoff sim benches/records/crossed.toml gain -j 3 --corner $(CROSSED_GAIN) \
			--out build/crossed/gain > build/crossed/gain.log 2>&1; true'
	$(MAKE) crossed_record

# the record alone, from the runs already in build/crossed
crossed_record:
	python3 -m tarmix.crossed --time build/crossed/time --stamp build/crossed/stamp \
		--runs build/crossed/tarmix build/crossed/core build/crossed/gain \
		$(foreach bench,$(CROSSED_BENCHES) core_block,--bench $(bench)) --bench gain=$(CROSSED_GAIN)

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

# trim search logic through the kit's openroad flow, into build/flow
flow:
	flow/run.sh

flow_plot:
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) doc/trim_logic_layout.png 540 540
