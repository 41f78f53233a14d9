# ------------------------------------------------------------------------------
# Makefile   cells, tables, studies, model, tests and sign-off
# ------------------------------------------------------------------------------

# One thread per process, so runs side by side spin no idle BLAS threads
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS      = 1

PYTHON    ?= python3
SIGNOFF   ?= signoff
KAHSETTLE  = $(PYTHON) -m kahsettle
CONFIG     = signoff/integrator.toml

CELLS  = pair caps
MAPS   = $(CELLS:%=design/%.tiles)
GDS    = $(CELLS:%=build/gds/%.gds)
SPICE  = $(CELLS:%=build/spice/%.spice)
LEAVES = build/leaf/.stamp
TABLES = build/gmid/.stamp
TOOL   = $(wildcard kahsettle/*.py)

.PHONY: all build leaves maps study tables model signoff check clean

all: study model signoff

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
# gm/ID and switch tables
# ==============================================================================

tables: $(TABLES)

$(TABLES): kahsettle/gmid.py kahsettle/switch_tables.py $(wildcard benches/gmid/*)
	$(KAHSETTLE) gmid --out build/gmid
	touch $@

# ==============================================================================
# OTA model at the table corners
# ==============================================================================

POINTS = tt_27c:1.8 ss_125c:1.62 ss_m40c:1.62 ff_m40c:1.62 ff_125c:1.62

model: $(TABLES) design/ota.toml $(TOOL)
	mkdir -p build/ota
	for point in $(POINTS); do \
	    corner=$${point%:*}; vdd=$${point#*:}; \
	    $(KAHSETTLE) ota design/ota.toml --corner $$corner --vdd $$vdd > build/ota/$$corner.txt || exit 1; \
	    grep -E '^(gain_db|ugf_mhz|settle_pct|swing_vpp|idd_ma) ' build/ota/$$corner.txt | sed "s/^/$$corner  /"; \
	done

# ==============================================================================
# Sign-off and tests
# ==============================================================================

signoff: build
	$(SIGNOFF) run $(CONFIG)

check: build tables
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
