# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of lawn-synapse
# ----------------------------------------------------------------------------

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff

CELLS    := pt_nmos_row pt_pmos_row pt_ptap_ring pt_ntap_ring pt_tgate pt_cmim holdcore
GDS      := $(CELLS:%=build/gds/%.gds)
SOURCES  := $(shell find lawn_synapse -name '*.py') design/sizes.json
CONFIGS  := primitives memcell
VERDICTS := $(CONFIGS:%=build/verdict/%.txt)

.PHONY: all test layout netlists sizes devices results signoff pytest pending

# ----------------------------------------------------------------------------
# main targets
# ----------------------------------------------------------------------------

all: signoff

test:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: $(VERDICTS)

# ----------------------------------------------------------------------------
# generated sources, committed
# ----------------------------------------------------------------------------

sizes:
	$(PYTHON) -m lawn_synapse.sizing

devices:
	$(PYTHON) -m lawn_synapse.characterise

results: build/verdict/memcell.txt
	$(PYTHON) -m lawn_synapse.results

netlists:
	$(PYTHON) -m lawn_synapse.netlist

# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m lawn_synapse.layout --out build/gds

# ----------------------------------------------------------------------------
# sign-off, once for each configuration; the verdict is kept only when it is
# PASS or OPEN, so a failed run is repeated next time
# ----------------------------------------------------------------------------

build/verdict/%.txt: signoff/%.toml signoff/%.limits.toml signoff/pending $(GDS) \
		design/bench_params.spice $(wildcard netlists/*.spice) $(wildcard benches/*)
	@mkdir -p $(dir $@)
	$(SIGNOFF) run signoff/$*.toml | tee $@.part
	@mv $@.part $@

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(none)"
