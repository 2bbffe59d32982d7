# ------------------------------------------------------------------------------
# Makefile    TIARS build, sign-off, Monte Carlo and tests
# ------------------------------------------------------------------------------

PDK      ?= sky130A
CELLS    := tiars_unit_cs tiars_unit_dummy \
            $(RINGS) \
            tiars_rxhp_seg tiars_mim_unit tiars_pnp_unit
ARRAY    := tiars_idac_array
CORE     := tiars_idac_core
RINGS    := tiars_ntap_seg tiars_ntap_corner tiars_ptap_seg tiars_ptap_corner
ARRAY_MAP ?= blocks/idac/segments.map
SEGMENTS := S0 S1 S2 S3 S4 S5 S6 S7 S8 R
RUNS     ?= 200
WORKERS  ?= 2
TOOLS    := magic netgen ngspice klayout signoff tclsh
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
CENTROID   = tclsh tcl/array_checks.tcl centroid build/idac/$(ARRAY).mag $(SEGMENTS)
DUMMY_RING = tclsh tcl/array_checks.tcl dummy_ring build/idac/$(ARRAY).mag tiars_unit_dummy
GUARD_RING = tclsh tcl/array_checks.tcl guard_ring build/idac/$(CORE).mag n p

.PHONY: all tools layout array core views extract signoff checks centroid dummy-ring guard-ring mc-unit test clean

all: checks signoff

# ==============================================================================
# Tools and kit
# ==============================================================================

tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "missing kit: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "missing kit: no $(PDK) under PDK_ROOT ($(MAGICRC))" >&2; exit 1; }

# ==============================================================================
# Layout
# ==============================================================================

build/mag/%.mag: cells/%.tcl $(wildcard tcl/*.tcl) | tools
	@mkdir -p build/mag
	cd build/mag && TIARS_ROOT=$(CURDIR) TIARS_CELL=$* $(MAGIC) $(CURDIR)/tcl/generate.tcl > $*.log 2>&1 \
	    || { cat $*.log; rm -f $*.mag; exit 1; }

layout: $(CELLS:%=build/mag/%.mag) array core

# committed views, compared with the rebuilt ones by signoff
views: layout
	cp $(CELLS:%=build/mag/%.mag) cells/

# ==============================================================================
# Unit array, core and their checks
# ==============================================================================

build/idac/segments.map: scripts/segment_map.tcl blocks/idac/segments.tcl tcl/unit_site.tcl tcl/paint.tcl
	@mkdir -p build/idac
	tclsh scripts/segment_map.tcl $@

build/idac/$(ARRAY).spice: scripts/array_schematic.tcl $(ARRAY_MAP) blocks/idac/segments.tcl tcl/segment_map.tcl
	@mkdir -p build/idac
	tclsh scripts/array_schematic.tcl $(ARRAY_MAP) $@ || { rm -f $@; exit 1; }

# Magic builds the array beside its leaf cells, and the array then moves to
# build/idac, so that build/mag holds only the leaf cells that cells/ commits.
build/idac/$(ARRAY).mag: blocks/idac/$(ARRAY).tcl $(ARRAY_MAP) blocks/idac/segments.tcl $(wildcard tcl/*.tcl) \
                         build/mag/tiars_unit_cs.mag build/mag/tiars_unit_dummy.mag | tools
	@mkdir -p build/idac
	rm -f $@
	cd build/mag && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(ARRAY) TIARS_SCRIPT=blocks/idac/$(ARRAY).tcl \
	    TIARS_MAP=$(ARRAY_MAP) $(MAGIC) $(CURDIR)/tcl/generate.tcl > ../idac/$(ARRAY).log 2>&1 \
	    || { cat ../idac/$(ARRAY).log; rm -f $(ARRAY).mag; exit 1; }
	mv build/mag/$(ARRAY).mag $@

array: build/idac/$(ARRAY).mag build/idac/$(ARRAY).spice build/idac/segments.map

# The core is built beside the array, and reads the tap cells from build/mag.
build/idac/$(CORE).mag: blocks/idac/$(CORE).tcl blocks/idac/segments.tcl build/idac/$(ARRAY).mag $(RINGS:%=build/mag/%.mag) \
                        $(wildcard tcl/*.tcl) | tools
	rm -f $@
	cd build/idac && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(CORE) TIARS_SCRIPT=blocks/idac/$(CORE).tcl \
	    $(MAGIC) $(CURDIR)/tcl/generate.tcl > $(CORE).log 2>&1 \
	    || { cat $(CORE).log; rm -f $(CORE).mag; exit 1; }

core: array build/idac/$(CORE).mag

# The checks judge the layouts as they are built and build nothing, so that a
# planted fault's copy is judged as its own build left it.
centroid:
	$(CENTROID)

dummy-ring:
	$(DUMMY_RING)

guard-ring:
	$(GUARD_RING)

checks: core
	$(CENTROID)
	$(DUMMY_RING)
	$(GUARD_RING)

# ==============================================================================
# Sign-off, extraction and Monte Carlo
# ==============================================================================

signoff: layout
	signoff run signoff/idac.toml

extract: layout
	signoff extract signoff/idac.toml $(CELLS)

mc-unit: extract
	tclsh scripts/mc_unit.tcl -runs $(RUNS) -workers $(WORKERS)

test: extract checks
	tclsh tests/run.tcl

clean:
	rm -rf build
