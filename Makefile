# ---------------------------------------------------------------------------
# Makefile  set-up, the CI sample and the unit tests
# ---------------------------------------------------------------------------
BIN := build/cmake/epoch-arcs

.PHONY: all setup sample check clean

all: sample

setup:
	scripts/setup.sh

# main job: discovery, characterisation and Liberty of the CI sample
sample: setup
	$(BIN) sample

# unit tests, some of which run ngspice
check: setup
	build/cmake/unit_tests

clean:
	rm -rf build
