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

# Cells with a layout, arrays whose maps follow the sizing, composite cells
CELLS     = pair caps
BOOTS     = boot1n boot1p boot2n boot2p boot3n boot3p boot4n boot4p
ARRAYS    = pair tailstack pstack nstack nbias pbias swarray cmfbn cmfbp $(BOOTS)
FLOORS    = ota switches cmfb integrator

GENERATED = $(ARRAYS:%=design/%.tiles)
MAPS      = $(GENERATED) design/caps.tiles design/cmfbcap.tiles
LAYOUTS   = $(CELLS:%=design/%.tiles)
GDS       = $(CELLS:%=build/gds/%.gds)
SPICE     = $(CELLS:%=build/spice/%.spice) $(FLOORS:%=build/spice/%.spice)
LEAVES    = build/leaf/.stamp
TABLES    = build/gmid/.stamp
TOOL      = $(wildcard kahsettle/*.py)

.PHONY: all build boost leaves maps search study tables model signoff check clean

all: study model signoff

build: maps $(GDS) $(SPICE)

# ==============================================================================
# Leaves, layouts and netlists
# ==============================================================================

$(GENERATED) &: design/ota.toml kahsettle/maps.py kahsettle/tiles.py
	$(KAHSETTLE) maps --out design

maps: $(MAPS)
	$(KAHSETTLE) check-maps $(MAPS)

leaves: $(LEAVES)

$(LEAVES): $(LAYOUTS) design/ota.toml magic/leaf.tcl $(TOOL)
	$(KAHSETTLE) leaves $(LAYOUTS) --out build/leaf
	touch $@

build/gds/%.gds: design/%.tiles design/ota.toml $(LEAVES) $(TOOL)
	$(KAHSETTLE) gds $< --out $@

build/spice/%.spice: design/%.tiles design/ota.toml $(TOOL)
	$(KAHSETTLE) spice $< --out $@

# A composite netlist holds every subcircuit below it
build/spice/%.spice: design/%.floor $(MAPS) $(wildcard design/*.floor) design/ota.toml $(TOOL)
	$(KAHSETTLE) spice $< --out $@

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

$(TABLES): kahsettle/kit.py kahsettle/gmid.py kahsettle/switch_tables.py $(wildcard benches/gmid/*)
	$(KAHSETTLE) gmid --out build/gmid
	touch $@

# ==============================================================================
# Bootstrap drive for the held-phase benches
# ==============================================================================

boost: benches/boost.inc

benches/boost.inc: build/spice/switches.spice benches/bootstrap.sp kahsettle/bootstrap.py
	$(KAHSETTLE) bootstrap

# ==============================================================================
# OTA model at the table corners, sizing search
# ==============================================================================

POINTS = tt_27c:1.8 ss_125c:1.62 ss_m40c:1.62 ff_m40c:1.62 ff_125c:1.62

model: $(TABLES) design/ota.toml $(TOOL)
	mkdir -p build/ota
	for point in $(POINTS); do \
	    corner=$${point%:*}; vdd=$${point#*:}; \
	    $(KAHSETTLE) ota design/ota.toml --corner $$corner --vdd $$vdd > build/ota/$$corner.txt || exit 1; \
	    grep -E '^(gain_db|ugf_mhz|settle_pct|swing_vpp|idd_ma) ' build/ota/$$corner.txt | sed "s/^/$$corner  /"; \
	done

# The search rewrites design/ota.toml, and make then carries it to the maps
search: $(TABLES)
	$(KAHSETTLE) search --out design/ota.toml

# ==============================================================================
# Sign-off and tests
# ==============================================================================

signoff: build boost
	$(SIGNOFF) run $(CONFIG)

check: build tables boost
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
