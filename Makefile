# Ucrux: `make` builds every cell into build/<cell>/ and writes its committed views
# (cells/<cell>/<cell>.lef, reports/<cell>/qcrit.csv); `make test` rebuilds into
# build/ only and runs every gate with its must-fail cases (tests/run.tcl), ending
# with the line `N passed, N failed`. The committed views are compared with the
# rebuilt ones by the tests, so `make test` never writes them.
SHELL := /bin/bash
CELLS := $(shell tclsh tools/spec.tcl get cells.names)
JOBS ?= $(shell nproc)

.PHONY: all build views test clean $(CELLS:%=build-%)
all: views

build: $(CELLS:%=build-%)

# Layout, netlists, LEF (Magic), then the critical-charge benches on the
# extracted netlist at every corner.
$(CELLS:%=build-%): build-%:
	flow/build_cell $* cells/$* build/$*
	flow/qcrit_report $* build/$*

views: build
	@for c in $(CELLS); do \
	    cp build/$$c/$$c.lef cells/$$c/$$c.lef; \
	    mkdir -p reports/$$c && cp build/$$c/qcrit.csv reports/$$c/qcrit.csv; \
	    echo "views: cells/$$c/$$c.lef reports/$$c/qcrit.csv"; \
	done

test: build
	@echo "== unmet (UNMET.md) =="; cat UNMET.md
	tclsh tests/run.tcl -j $(JOBS)

clean:
	rm -rf build
