CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECEIVER_BENCHES := gain dcop s11 noise tia_loop buffer_loop startup tia_restart
DESIGN_BENCHES := lnta_block

.PHONY: all typical test pytest signoff trim_coupling $(RECEIVER_BENCHES) $(DESIGN_BENCHES)

all: typical

typical: $(RECEIVER_BENCHES)

$(RECEIVER_BENCHES) $(DESIGN_BENCHES):
	signoff sim signoff/tarmix.toml $@ --corner tt

# two-tone trim sensitivities on transistors at tt, appended to the record
COUPLING_TAG ?= $(shell git rev-parse --short HEAD)
trim_coupling:
	python3 -m tarmix.coupling --tag $(COUPLING_TAG) --record doc/trim_coupling.md

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config | tee $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status
