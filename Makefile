# ============================================================================
# Makefile  Builds the LNA's views and signs it off
# ============================================================================
PYTHON  ?= python3
BIARX   := $(PYTHON) -m biarx.cli
SIGNOFF ?= signoff
DESIGN  := design/lna.toml

NETLISTS := build/netlist/lna_core.spice build/netlist/lna.spice
MODELS   := build/models/spiral.lib
LAYOUTS  := build/gds/lna_core.gds build/gds/lna.gds
PEX      := build/pex/lna.spice

.PHONY: all views netlist models layout pex test clean

all: views pex

# generators only, as a fault's build runs them
views: netlist models layout

netlist: $(NETLISTS)
models: $(MODELS)
layout: $(LAYOUTS)
pex: $(PEX)

$(NETLISTS) &: $(DESIGN) $(wildcard templates/*.j2) biarx/netlist.py biarx/design.py
	$(BIARX) netlist --design $(DESIGN)

$(MODELS): $(DESIGN) models/spiral.lib.j2 biarx/spiral.py
	$(BIARX) spiral --design $(DESIGN)

$(LAYOUTS) &: $(DESIGN) $(wildcard biarx/layout/*.py) biarx/kit.py
	$(BIARX) layout --design $(DESIGN)

build/extracted/lna_core.spice: build/gds/lna_core.gds build/netlist/lna_core.spice signoff/lna.toml
	$(SIGNOFF) extract signoff/lna.toml lna_core

$(PEX): build/extracted/lna_core.spice $(MODELS) biarx/pex.py
	$(BIARX) pex --design $(DESIGN)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
test: all
	@start=$$(date +%s); $(SIGNOFF) run signoff/lna.toml; status=$$?; \
	echo "stage signoff run: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
