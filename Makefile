# ---------------------------------------------------------------------------
# Makefile  set-up, the CI sample, the release and the unit tests
# ---------------------------------------------------------------------------
BIN := build/cmake/epoch-arcs
REF := ref_tt_0p70v_25c
# the second kit, sky130_fd_sc_hd, fresh at tt and 1.80 V
SKY130 := config/sky130.toml
SKY130_CORNERS := ref_tt_1p80v_25c fresh_tt_1p80v_100c
# the run that the release reports name, taken before any of them is written
STAMP := commit $(shell git describe --always --dirty), $(shell date -u +%Y-%m-%d)
RUN := $(STAMP), make release

.PHONY: all setup sample release check clean

all: sample

setup:
	scripts/setup.sh

# main job: discovery, characterisation and Liberty of the CI sample
sample: setup
	$(BIN) sample
	$(BIN) --config $(SKY130) sample

# every cell, flavour and corner built so far, its own checks, signed off,
# with its reports; the flavours are those of [release] in config/asap7.toml
FLAVOURS := R L SL
FRESH_CORNERS := $(REF) fresh_tt_0p70v_100c fresh_tt_0p50v_100c
AGED_CORNERS := aged_tt_0p70v_100c aged_tt_0p50v_100c
# the kit's fast and slow corners, fresh, compared with its FF and SS tables
PROCESS_CORNERS := ref_ff_0p77v_0c ref_ss_0p63v_100c
# the same corners aged under the homogeneous and inhomogeneous models
AGED_PROCESS_CORNERS := hdm_ff_0p77v_0c idm_ff_0p77v_0c hdm_ss_0p63v_100c idm_ss_0p63v_100c
# FAx1_R's candidate is also built at the sensor chips' operating point
OPERATING := aged_tt_0p50v_100c
GATE_LOW := tests/cases/gate_low.toml
UNEQUAL := tests/cases/unequal_probabilities.toml
# each line of the release prints its time (scripts/timed-recipe.sh)
release: SHELL := scripts/timed-recipe.sh
release: setup
	$(BIN) release-configs
	$(BIN) release
	$(BIN) slew-range build/lib/*/*.lib build/candidates/*/*/*.lib
	$(BIN) age --report --release --probabilities $(UNEQUAL) --run "$(RUN)" --output reports/ageing.md
	for corner in $(AGED_CORNERS) $(AGED_PROCESS_CORNERS); do \
	    $(BIN) pairing --release --corner $$corner --table $(GATE_LOW) --probabilities $(UNEQUAL) || exit 1; \
	    $(BIN) second-route --release --corner $$corner --table $(GATE_LOW) --probabilities $(UNEQUAL) \
	        --run "$(RUN)" --output reports/second-route.$$corner.md || exit 1; done
	$(BIN) derate-check --release --as-written --pending signoff/pending --before reports/derates.doubled-grid.md \
	    --run "$(RUN)" --output reports/derates.md
	$(BIN) settled-points --cases tests/cases/settled_points.toml
	$(BIN) chain --release --reports reports --run "$(RUN)"
	$(BIN) map --release --pending signoff/pending --run "$(RUN)" --output reports/mapping.md
	$(BIN) fanout --release --output reports/fanout.md --run "$(RUN)"
	$(BIN) rings --release --output reports/rings.md --run "$(RUN)"
	$(BIN) fanout-paths --cases tests/cases/fanout_paths.toml --chains tests/cases/loaded_chains.toml --kit \
	    --output reports/fanout-paths.md --run "$(RUN)"
	for flavour in $(FLAVOURS); do \
	    signoff run signoff/release-fresh.toml -D flavour=$$flavour || exit 1; \
	    signoff run signoff/release-aged.toml -D flavour=$$flavour || exit 1; \
	    for corner in $(FRESH_CORNERS); do \
	        $(BIN) signoff-report build/signoff/release-fresh-$$flavour --corner $$corner \
	            --run "$(RUN)" --output reports/release-fresh-$$flavour.$$corner.md || exit 1; done; \
	    for corner in $(AGED_CORNERS); do \
	        $(BIN) signoff-report build/signoff/release-aged-$$flavour --corner $$corner \
	            --run "$(RUN)" --output reports/release-aged-$$flavour.$$corner.md || exit 1; done; \
	    signoff run signoff/release-corners-fresh.toml -D flavour=$$flavour || exit 1; \
	    for corner in $(PROCESS_CORNERS); do \
	        $(BIN) signoff-report build/signoff/release-corners-fresh-$$flavour --corner $$corner \
	            --run "$(RUN)" --output reports/release-corners-fresh-$$flavour.$$corner.md || exit 1; done; \
	    signoff run signoff/release-corners-aged.toml -D flavour=$$flavour || exit 1; \
	    for corner in $(AGED_PROCESS_CORNERS); do \
	        $(BIN) signoff-report build/signoff/release-corners-aged-$$flavour --corner $$corner \
	            --run "$(RUN)" --output reports/release-corners-aged-$$flavour.$$corner.md || exit 1; done; \
	    signoff run signoff/fax1-candidate.toml -D flavour=$$flavour || exit 1; done
	$(BIN) unequal-loads $(FLAVOURS:%=--flavour %) --corner $(REF) --pending signoff/pending \
	    --run "$(RUN)" --output reports/unequal-loads.$(REF).md
	$(BIN) unequal-loads --flavour R --corner $(OPERATING) --pending signoff/pending \
	    --run "$(RUN)" --output reports/unequal-loads.$(OPERATING).md
	signoff run signoff/fax1-candidate-aged.toml
	$(BIN) --config $(SKY130) release
	$(BIN) --config $(SKY130) map --release --pending signoff/pending --run "$(RUN)" --output reports/mapping.sky130.md
	signoff run signoff/sky130-release.toml
	for corner in $(SKY130_CORNERS); do \
	    $(BIN) --config $(SKY130) signoff-report build/signoff/sky130-release --corner $$corner \
	        --run "$(RUN)" --output reports/sky130-release.$$corner.md || exit 1; \
	    $(BIN) --config $(SKY130) unequal-loads --corner $$corner --pending signoff/pending \
	        --run "$(RUN)" --output reports/unequal-loads.sky130.$$corner.md || exit 1; done

# unit tests, some of which run ngspice
check: setup
	build/cmake/unit_tests

clean:
	rm -rf build
