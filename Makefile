CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RES ?=
CAP ?=
JOBS ?= 4

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff layout pex model-check sweeps datasheet clean

# SCHEMATIC BENCHES AT ONE POINT
sim:
	JOBS=$(JOBS) tclsh tools/sim.tcl "$(CORNER)" "$(VDD)" "$(TEMP)" "$(RES)" "$(CAP)"

# OWN TESTS, THEN SIGN-OFF OF EVERY CONFIGURATION
test: unit signoff

unit:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# PARTS NOT BUILT YET
layout pex model-check sweeps datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
