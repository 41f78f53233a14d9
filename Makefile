# ------------------------------------------------------------------------------
# Makefile   leaves, layouts, netlists, studies, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON    ?= python3
SIGNOFF   ?= signoff
KAHSETTLE  = $(PYTHON) -m kahsettle
CONFIG     = signoff/integrator.toml

CELLS  = pair caps
MAPS   = $(CELLS:%=design/%.tiles)
GDS    = $(CELLS:%=build/gds/%.gds)
SPICE  = $(CELLS:%=build/spice/%.spice)
LEAVES = build/leaf/.stamp
TOOL   = $(wildcard kahsettle/*.py)

.PHONY: all build leaves maps study signoff check clean

all: study signoff

build: maps $(GDS) $(SPICE)

# ==============================================================================
# Leaves, layouts and netlists
# ==============================================================================

leaves: $(LEAVES)

$(LEAVES): $(MAPS) design/ota.toml magic/leaf.tcl $(TOOL)
	$(KAHSETTLE) leaves $(MAPS) --out build/leaf
	touch $@

build/gds/%.gds: design/%.tiles design/ota.toml $(LEAVES) $(TOOL)
	$(KAHSETTLE) gds $< --out $@

build/spice/%.spice: design/%.tiles design/ota.toml $(TOOL)
	$(KAHSETTLE) spice $< --out $@

maps:
	$(KAHSETTLE) check-maps $(MAPS)

# ==============================================================================
# Settling and modulator studies
# ==============================================================================

study: build/settling/gbnorm.csv build/modulator/summary.txt

build/settling/gbnorm.csv: $(TOOL)
	$(KAHSETTLE) settling --out build/settling

build/modulator/summary.txt: $(TOOL)
	$(KAHSETTLE) modulator --out build/modulator

# ==============================================================================
# Sign-off and tests
# ==============================================================================

signoff: build
	$(SIGNOFF) run $(CONFIG)

check: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
