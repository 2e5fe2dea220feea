# ---------------------------------------------------------------------------
# Makefile  set-up, the CI sample, the release and the unit tests
# ---------------------------------------------------------------------------
BIN := build/cmake/epoch-arcs
REF := ref_tt_0p70v_25c
# the run that the release reports name, taken before any of them is written
STAMP := commit $(shell git describe --always --dirty), $(shell date -u +%Y-%m-%d)
RUN := $(STAMP), make release

.PHONY: all setup sample release sample-reports check clean

all: sample

setup:
	scripts/setup.sh

# main job: discovery, characterisation and Liberty of the CI sample
sample: setup
	$(BIN) sample

# every cell, flavour and corner built so far, signed off, with its report
release: setup
	$(BIN) release
	$(BIN) slew-range build/lib/*/*.lib build/candidates/*/*/*.lib
	signoff run signoff/release-fresh.toml
	$(BIN) signoff-report build/signoff/release-fresh --corner $(REF) \
	    --run "$(RUN)" --output reports/release-fresh.$(REF).md
	for flavour in R L SL; do signoff run signoff/fax1-candidate.toml -D flavour=$$flavour || exit 1; done
	$(BIN) unequal-loads --flavour R --flavour L --flavour SL --corner $(REF) --pending signoff/pending \
	    --run "$(RUN)" --output reports/unequal-loads.$(REF).md

# the CI sample's committed reports: the ageing model's figures, the
# second route, the derates, and both sample configurations signed off at
# the 100 C corners; run after make sample
FRESH := fresh_tt_0p70v_100c
AGED := aged_tt_0p70v_100c
UNEQUAL := tests/cases/unequal_probabilities.toml
sample-reports: setup
	$(BIN) age --report --probabilities $(UNEQUAL) --run "$(STAMP), make sample-reports" --output reports/ageing.md
	$(BIN) second-route --table tests/cases/gate_low.toml --probabilities $(UNEQUAL) \
	    --run "$(STAMP), make sample-reports" --output reports/second-route.$(AGED).md
	$(BIN) derate-check --pending signoff/pending --run "$(STAMP), make sample-reports" --output reports/derates.md
	signoff run signoff/sample-fresh.toml
	signoff run signoff/sample-aged.toml
	for corner in $(FRESH) fresh_tt_0p50v_100c; do \
	    $(BIN) signoff-report build/signoff/sample-fresh --corner $$corner \
	        --run "$(STAMP), make sample-reports" --output reports/sample-fresh.$$corner.md || exit 1; done
	for corner in $(AGED) aged_tt_0p50v_100c; do \
	    $(BIN) signoff-report build/signoff/sample-aged --corner $$corner \
	        --run "$(STAMP), make sample-reports" --output reports/sample-aged.$$corner.md || exit 1; done

# unit tests, some of which run ngspice
check: setup
	build/cmake/unit_tests

clean:
	rm -rf build
