# ============================================================================
# Makefile  Builds the LNA's views and signs it off
# ============================================================================
VENV    := .venv
PYTHON  ?= $(CURDIR)/$(VENV)/bin/python
BIARX   := $(PYTHON) -m biarx.cli
SIGNOFF ?= signoff
DESIGN  := design/lna.toml
PACKAGES := biarx numpy scipy sympy optuna jinja2 spicelib pytest klayout

# a planted fault's copy of the project runs make again with this Python
export PYTHON

NETLISTS := build/netlist/lna_core.spice build/netlist/lna.spice
MODELS   := build/models/spiral.lib
LAYOUTS  := build/gds/lna_core.gds build/gds/lna.gds
PEX      := build/pex/lna.spice
REPORT   := build/report/paths.rst

.PHONY: all python views netlist models layout pex report paths test supply clean

# a build writes under build/ only; the committed reports in doc/ are
# refreshed by their own targets
all: views pex report

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# The virtual environment is made from $(PYTHON_EXE), the Python 3.11 that
# holds the klayout module. The package is installed editable, so the
# commands always run this tree's sources; an install that imports biarx
# from anywhere else is replaced.
python:
	@if ! $(PYTHON) -c "import importlib.metadata as m, sys, biarx; [m.version(p) for p in '$(PACKAGES)'.split()]; \
	    sys.exit(str(biarx.ROOT) != '$(CURDIR)')" 2>/dev/null; then \
	  if [ "$(PYTHON)" != "$(CURDIR)/$(VENV)/bin/python" ]; then \
	    echo "make: $(PYTHON) lacks some of $(PACKAGES), or imports biarx from another tree"; exit 1; fi; \
	  if [ -z "$(PYTHON_EXE)" ] || ! "$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null; then \
	    echo "make: PYTHON_EXE must name a Python 3.11 with the klayout module"; exit 1; fi; \
	  echo "making $(VENV) from $(PYTHON_EXE)"; \
	  "$(PYTHON_EXE)" -m venv --system-site-packages $(VENV) && \
	  $(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --editable . || exit 1; \
	fi

# generators only, as a fault's build runs them
views: netlist models layout

netlist: $(NETLISTS)
models: $(MODELS)
layout: $(LAYOUTS)
pex: $(PEX)
report: $(REPORT)

$(NETLISTS) &: $(DESIGN) $(wildcard templates/*.j2) biarx/netlist.py biarx/design.py | python
	$(BIARX) netlist --design $(DESIGN)

$(MODELS): $(DESIGN) models/spiral.lib.j2 biarx/spiral.py $(wildcard biarx/layout/*.py) | python
	$(BIARX) spiral --design $(DESIGN)

$(LAYOUTS) &: $(DESIGN) $(wildcard biarx/layout/*.py) biarx/spiral.py biarx/kit.py | python
	$(BIARX) layout --design $(DESIGN)

build/extracted/lna_core.spice: build/gds/lna_core.gds build/netlist/lna_core.spice signoff/lna.toml
	$(SIGNOFF) extract signoff/lna.toml lna_core

$(PEX): build/extracted/lna_core.spice $(MODELS) biarx/pex.py biarx/spice.py | python
	$(BIARX) pex --design $(DESIGN)

$(REPORT): build/extracted/lna_core.spice build/netlist/lna_core.spice biarx/paths.py biarx/pex.py \
           biarx/spice.py | python
	$(BIARX) paths --extracted $< --schematic build/netlist/lna_core.spice --out $@

# the committed path report, with the supply study kept below it
paths: build/extracted/lna_core.spice build/netlist/lna_core.spice | python
	$(BIARX) paths --extracted $< --schematic build/netlist/lna_core.spice --out doc/paths.rst

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
test: all
	$(BIARX) paths --check $(DESIGN) > /dev/null
	$(BIARX) pins $(LAYOUTS)
	$(BIARX) ties $(LAYOUTS)
	@start=$$(date +%s); $(BIARX) tables --check --run build/tables; status=$$?; \
	echo "stage tables: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(SIGNOFF) run signoff/lna.toml; status=$$?; \
	echo "stage signoff run: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(SIGNOFF) sim signoff/lna.toml rf --corner tt,ss_hot,ff_cold --schematic --samples 0; \
	echo "signoff sim ended with $$?; it ends with 1 where a row misses, so biarx model --check judges its figures"; \
	echo "stage signoff sim: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(BIARX) model --check; status=$$?; \
	echo "stage model check: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# the supply study reads signoff's rf run at tt, so it comes after make test
supply: | python
	$(BIARX) supply --design $(DESIGN)

clean:
	rm -rf build
