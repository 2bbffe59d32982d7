# ------------------------------------------------------------------------------
# Makefile    TIARS build, sign-off, Monte Carlo and tests
# ------------------------------------------------------------------------------

PDK      ?= sky130A
CELLS    := tiars_unit_cs tiars_unit_dummy \
            tiars_ntap_seg tiars_ntap_corner tiars_ptap_seg tiars_ptap_corner \
            tiars_rxhp_seg tiars_mim_unit tiars_pnp_unit
RUNS     ?= 200
WORKERS  ?= 2
TOOLS    := magic netgen ngspice klayout signoff tclsh
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all tools layout views extract signoff mc-unit test clean

all: signoff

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

layout: $(CELLS:%=build/mag/%.mag)

# committed views, compared with the rebuilt ones by signoff
views: layout
	cp $(CELLS:%=build/mag/%.mag) cells/

# ==============================================================================
# Sign-off, extraction and Monte Carlo
# ==============================================================================

signoff: layout
	signoff run signoff/idac.toml

extract: layout
	signoff extract signoff/idac.toml $(CELLS)

mc-unit: extract
	tclsh scripts/mc_unit.tcl -runs $(RUNS) -workers $(WORKERS)

test: extract
	tclsh tests/run.tcl

clean:
	rm -rf build
