# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of lawn-synapse
# ----------------------------------------------------------------------------

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV        := .venv
BASE_PYTHON ?= python3
PYTHON      ?= $(VENV)/bin/python
SIGNOFF     ?= signoff

# the project venv is made and kept only when PYTHON is its interpreter
INSTALLED := $(if $(filter $(abspath $(VENV)/bin/python),$(abspath $(PYTHON))),$(VENV)/installed)

CELLS    := pt_nmos_row pt_pmos_row pt_ptap_ring pt_ntap_ring pt_tgate pt_cmim \
            pt_nmirror pt_pmirror pt_pair pt_stack holdcore memcell
GDS      := $(CELLS:%=build/gds/%.gds)
SOURCES  := $(shell find lawn_synapse -name '*.py') design/sizes.json
CONFIGS  := primitives memcell
VERDICTS := $(CONFIGS:%=build/verdict/%.txt)

.PHONY: all test layout check-layout check-geometry netlists sizes devices nodeset results signoff pytest pending characterise

# ----------------------------------------------------------------------------
# main targets
# ----------------------------------------------------------------------------

all: signoff

# Every step runs in its own make. A failed step then leaves the later ones to
# run, and make -n prints them all without running pytest.
test: | $(INSTALLED)
	@status=0; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory $(VERDICTS) || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: check-layout $(VERDICTS)

pytest: | $(INSTALLED)
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# python environment
# ----------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# ----------------------------------------------------------------------------
# generated sources, committed
# ----------------------------------------------------------------------------

sizes: | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.sizing
	@$(MAKE) --no-print-directory netlists

devices: | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.characterise

nodeset: | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.operating

results: build/verdict/memcell.txt | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.results

netlists: | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.netlist

# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS) &: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m lawn_synapse.layout --out build/gds

check-layout: layout
	$(PYTHON) -m lawn_synapse.check_layout $(GDS)

check-geometry: layout
	LAWN_GDS=build/gds $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_matching.py

# ----------------------------------------------------------------------------
# sign-off, once for each configuration; the verdict is kept only when it is
# PASS or OPEN, so a failed run is repeated next time
# ----------------------------------------------------------------------------

build/verdict/%.txt: signoff/%.toml signoff/%.limits.toml signoff/pending $(GDS) \
		design/bench_params.spice design/nodeset.spice design/hand_states.json \
		$(wildcard netlists/*.spice) $(wildcard benches/*)
	@mkdir -p $(dir $@)
	$(SIGNOFF) run signoff/$*.toml | tee $@.part
	@mv $@.part $@

build/verdict/memcell.txt: signoff/memcell_common.toml

# the Monte Carlo pulse-train rows, outside CI
characterise: check-layout
	$(SIGNOFF) run signoff/memcell_characterise.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(none)"
