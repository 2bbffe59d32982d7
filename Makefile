# ------------------------------------------------------------------------------
# Makefile    TIARS build, sign-off, Monte Carlo and tests
# ------------------------------------------------------------------------------

PDK      ?= sky130A
GATE_CELLS := tiars_inv tiars_nand2 tiars_nor2
RINGS    := tiars_ntap_seg tiars_ntap_corner tiars_ptap_seg tiars_ptap_corner
CELLS    := tiars_unit_cs tiars_unit_dummy \
            $(RINGS) \
            tiars_rxhp_seg tiars_mim_unit tiars_pnp_unit tiars_tiedown \
            $(GATE_CELLS)
FINGERS  := tiars_nfinger tiars_nfinger_dummy tiars_pfinger tiars_pfinger_dummy
PAIRS    := tiars_pair_n tiars_pair_p
PAIR_N_PATTERN ?= blocks/wurx/tiars_pair_n.pattern
PAIR_P_PATTERN ?= blocks/wurx/tiars_pair_p.pattern
ARRAY    := tiars_idac_array
CORE     := tiars_idac_core
DECODER  := tiars_idac_decoder
TOP      := tiars_idac
ARRAY_MAP ?= blocks/idac/segments.map
GATES    := S0=G0 S1=G1 S2=G2 S3=G3 S4=G4 S5=G5 S6=G6 S7=G7 S8=G8 R=VSS
RUNS     ?= 200
WORKERS  ?= 2
TOOLS    := magic netgen ngspice klayout signoff tclsh openvaf xschem
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
EXTRACTED  = build/idac/extract/$(ARRAY).spice
CENTROID   = rm -rf build/idac/extract && mkdir -p build/idac/extract && \
             (cd build/idac/extract && TIARS_LAYOUT=$(CURDIR)/build/idac/$(ARRAY) TIARS_PATH="$(CURDIR)/build/idac $(CURDIR)/build/mag" \
              TIARS_NETLIST=$(ARRAY).spice $(MAGIC) $(CURDIR)/tcl/extract.tcl > $(ARRAY).log 2>&1 || { cat $(ARRAY).log; exit 1; }) && \
             tclsh tcl/array_checks.tcl centroid build/idac/$(ARRAY).mag $(EXTRACTED) tiars_unit_cs $(GATES)
DUMMY_RING = tclsh tcl/array_checks.tcl dummy_ring build/idac/$(ARRAY).mag tiars_unit_dummy
GUARD_RING = tclsh tcl/array_checks.tcl guard_ring build/idac/$(CORE).mag n p
ANTENNA    = tclsh tcl/antenna_check.tcl build/idac/$(CORE).mag && tclsh tcl/antenna_check.tcl build/idac/$(TOP).mag

# A pair's Magic extraction afresh, then its centroid check; the pair, then its finger
PAIR_CENTROID = rm -rf build/wurx/extract/$(1) && mkdir -p build/wurx/extract/$(1) && \
             (cd build/wurx/extract/$(1) && TIARS_LAYOUT=$(CURDIR)/build/wurx/$(1) TIARS_PATH="$(CURDIR)/build/wurx $(CURDIR)/build/mag" \
              TIARS_NETLIST=$(1).spice $(MAGIC) $(CURDIR)/tcl/extract.tcl > $(1).log 2>&1 || { cat $(1).log; exit 1; }) && \
             tclsh tcl/array_checks.tcl pair_centroid build/wurx/$(1).mag build/wurx/extract/$(1)/$(1).spice $(2) A=GA B=GB
PAIR_ENDS = tclsh tcl/array_checks.tcl row_ends build/wurx/$(1).mag $(2)

.PHONY: all tools layout array core decoder top pairs pair-pictures views lef osdi model extract signoff signoff-wurx checks centroid dummy-ring guard-ring antenna pair-centroid pair-ends mc-unit mc-segment mc venv datasheet decoder-loads smoke coupling direct gradient original test clean

all: checks signoff signoff-wurx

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

layout: $(CELLS:%=build/mag/%.mag) $(FINGERS:%=build/mag/%.mag) array core decoder top pairs

# committed views, compared with the rebuilt ones by signoff
views: layout lef
	cp $(CELLS:%=build/mag/%.mag) $(FINGERS:%=build/mag/%.mag) cells/
	cp $(PAIRS:%=build/wurx/%.mag) blocks/wurx/
	cp build/views/$(TOP).lef views/

# ==============================================================================
# Unit array, core and their checks
# ==============================================================================

build/idac/segments.map: blocks/idac/write_segment_map.tcl blocks/idac/segments.tcl tcl/unit_site.tcl tcl/paint.tcl
	@mkdir -p build/idac
	tclsh blocks/idac/write_segment_map.tcl $@

SCHEMATICS := build/idac/$(ARRAY).spice build/idac/$(CORE).spice build/idac/$(TOP).spice

$(SCHEMATICS) &: blocks/idac/array_schematic.tcl $(ARRAY_MAP) blocks/idac/segments.tcl tcl/segment_map.tcl tcl/straps.tcl
	@mkdir -p build/idac
	tclsh blocks/idac/array_schematic.tcl $(ARRAY_MAP) $(SCHEMATICS) || { rm -f $(SCHEMATICS); exit 1; }

# The array and the core are built in build/idac and read their leaf cells
# from build/mag, which their use lines name as ../mag.
build/idac/$(ARRAY).mag: blocks/idac/$(ARRAY).tcl $(ARRAY_MAP) blocks/idac/segments.tcl $(wildcard tcl/*.tcl) \
                         build/mag/tiars_unit_cs.mag build/mag/tiars_unit_dummy.mag | tools
	@mkdir -p build/idac
	rm -f $@
	cd build/idac && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(ARRAY) TIARS_SCRIPT=blocks/idac/$(ARRAY).tcl \
	    TIARS_MAP=$(ARRAY_MAP) $(MAGIC) $(CURDIR)/tcl/generate.tcl > $(ARRAY).log 2>&1 \
	    || { cat $(ARRAY).log; rm -f $(ARRAY).mag; exit 1; }

array: build/idac/$(ARRAY).mag build/idac/$(ARRAY).spice build/idac/segments.map

build/idac/$(CORE).mag: blocks/idac/$(CORE).tcl blocks/idac/segments.tcl build/idac/$(ARRAY).mag $(RINGS:%=build/mag/%.mag) \
                        build/mag/tiars_tiedown.mag $(wildcard tcl/*.tcl) | tools
	rm -f $@
	cd build/idac && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(CORE) TIARS_SCRIPT=blocks/idac/$(CORE).tcl \
	    $(MAGIC) $(CURDIR)/tcl/generate.tcl > $(CORE).log 2>&1 \
	    || { cat $(CORE).log; rm -f $(CORE).mag; exit 1; }

core: array build/idac/$(CORE).mag build/idac/$(CORE).spice

build/idac/$(DECODER).mag: blocks/idac/$(DECODER).tcl blocks/idac/decoder.tcl blocks/idac/segments.tcl \
                           $(GATE_CELLS:%=build/mag/%.mag) $(wildcard tcl/*.tcl) | tools
	@mkdir -p build/idac
	rm -f $@
	cd build/idac && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(DECODER) TIARS_SCRIPT=blocks/idac/$(DECODER).tcl \
	    $(MAGIC) $(CURDIR)/tcl/generate.tcl > $(DECODER).log 2>&1 \
	    || { cat $(DECODER).log; rm -f $(DECODER).mag; exit 1; }

decoder: build/idac/$(DECODER).mag

build/idac/$(TOP).mag: blocks/idac/$(TOP).tcl blocks/idac/decoder.tcl blocks/idac/segments.tcl \
                       build/idac/$(CORE).mag build/idac/$(DECODER).mag $(wildcard tcl/*.tcl) | tools
	rm -f $@
	cd build/idac && TIARS_ROOT=$(CURDIR) TIARS_CELL=$(TOP) TIARS_SCRIPT=blocks/idac/$(TOP).tcl \
	    $(MAGIC) $(CURDIR)/tcl/generate.tcl > $(TOP).log 2>&1 \
	    || { cat $(TOP).log; rm -f $(TOP).mag; exit 1; }

top: core decoder build/idac/$(TOP).mag build/idac/$(TOP).spice

# The checks judge the layouts as they are built and build nothing, so that a
# planted fault's copy is judged as its own build left it. The centroid check
# reads the array's wiring from a Magic extraction made afresh each time.
centroid:
	$(CENTROID)

dummy-ring:
	$(DUMMY_RING)

guard-ring:
	$(GUARD_RING)

antenna:
	$(ANTENNA)

pair-centroid:
	$(call PAIR_CENTROID,tiars_pair_n,tiars_nfinger)
	$(call PAIR_CENTROID,tiars_pair_p,tiars_pfinger)

pair-ends:
	$(call PAIR_ENDS,tiars_pair_n,tiars_nfinger_dummy)
	$(call PAIR_ENDS,tiars_pair_p,tiars_pfinger_dummy)

checks: core top pairs
	$(CENTROID)
	$(DUMMY_RING)
	$(GUARD_RING)
	$(ANTENNA)
	$(call PAIR_CENTROID,tiars_pair_n,tiars_nfinger)
	$(call PAIR_CENTROID,tiars_pair_p,tiars_pfinger)
	$(call PAIR_ENDS,tiars_pair_n,tiars_nfinger_dummy)
	$(call PAIR_ENDS,tiars_pair_p,tiars_pfinger_dummy)

# ==============================================================================
# Matched pairs
# ==============================================================================

# The test pairs are built in build/wurx and read their fingers from
# build/mag, which their use lines name as ../mag.
build/wurx/tiars_pair_n.mag: PATTERN = $(PAIR_N_PATTERN)
build/wurx/tiars_pair_p.mag: PATTERN = $(PAIR_P_PATTERN)
build/wurx/tiars_pair_n.mag: $(PAIR_N_PATTERN) build/mag/tiars_nfinger.mag build/mag/tiars_nfinger_dummy.mag
build/wurx/tiars_pair_p.mag: $(PAIR_P_PATTERN) build/mag/tiars_pfinger.mag build/mag/tiars_pfinger_dummy.mag

build/wurx/%.mag: blocks/wurx/tiars_pair.tcl blocks/wurx/pairs.tcl $(wildcard tcl/*.tcl) | tools
	@mkdir -p build/wurx
	rm -f $@
	cd build/wurx && TIARS_ROOT=$(CURDIR) TIARS_CELL=$* TIARS_SCRIPT=blocks/wurx/tiars_pair.tcl \
	    TIARS_PATTERN=$(PATTERN) $(MAGIC) $(CURDIR)/tcl/generate.tcl > $*.log 2>&1 \
	    || { cat $*.log; rm -f $*.mag; exit 1; }

pairs: $(PAIRS:%=build/wurx/%.mag)

# KLayout pictures of the three patterns for the pair datasheet, from GDS
# that Magic writes of the built pairs; the PNG files are committed
PYTHON_EXE ?= python3
PICTURES   := pair_abba:doc/pair_abba.png tiars_pair_n:doc/pair_abbaabba.png tiars_pair_p:doc/pair_two_rows.png

pair-pictures: pairs
	rm -rf build/wurx/pictures && mkdir -p build/wurx/pictures
	cd build/wurx/pictures && TIARS_ROOT=$(CURDIR) $(MAGIC) $(CURDIR)/blocks/wurx/pair_pictures.tcl > pictures.log 2>&1 \
	    || { cat pictures.log; exit 1; }
	@for entry in $(PICTURES); do \
	    cell=$${entry%%:*}; png=$${entry#*:}; \
	    echo "$$cell -> $$png"; \
	    $(PYTHON_EXE) blocks/wurx/pair_pictures.py build/wurx/pictures/$$cell.gds $$cell \
	        $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp $$png || exit 1; \
	done

# ==============================================================================
# Hand-over views
# ==============================================================================

# LEF abstract of the top cell, compared by signoff with views/tiars_idac.lef
build/views/$(TOP).lef: blocks/idac/write_lef.tcl build/idac/$(TOP).mag | tools
	@mkdir -p build/views
	cd build/idac && TIARS_LEF=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/blocks/idac/write_lef.tcl > ../views/$(TOP)_lef.log 2>&1 \
	    || { cat ../views/$(TOP)_lef.log; rm -f $(CURDIR)/$@; exit 1; }

lef: top build/views/$(TOP).lef

# behavioural model, compiled by OpenVAF for ngspice
build/views/$(TOP).osdi: views/$(TOP).va measure/va_model.tcl
	@mkdir -p build/views
	tclsh measure/va_model.tcl compile views/$(TOP).va $@

osdi: build/views/$(TOP).osdi

# The model through the levels and compliance decks of the transistor runs
# at each corner, held to them at tt and printed at the extremes
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUN = build/model/$(1)/spec/$(2)/$(1)

model: top osdi
	rm -rf build/model && mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/idac.toml levels compliance --corner $$corner --samples 0 --out build/model/$$corner \
	        > build/model/$$corner.txt || { cat build/model/$$corner.txt; exit 1; }; \
	    for bench in levels compliance; do \
	        tclsh measure/va_model.tcl bench build/views/$(TOP).osdi build/model/$$corner/spec/$$bench/$$corner \
	            build/model/va/$$corner/$$bench || exit 1; \
	    done; \
	done
	for corner in $(MODEL_CORNERS); do \
	    mode=print; [ $$corner = tt ] && mode=gate; \
	    tclsh measure/va_model.tcl compare $$mode \
	        $(call MODEL_RUN,$$corner,levels)/run.log build/model/va/$$corner/levels/run.log \
	        $(call MODEL_RUN,$$corner,compliance)/run.log build/model/va/$$corner/compliance/run.log \
	        > build/model/$$corner.compare.txt; code=$$?; \
	    echo "== $$corner"; cat build/model/$$corner.compare.txt; [ $$code = 0 ] || exit 1; \
	done

# ==============================================================================
# Sign-off, extraction and Monte Carlo
# ==============================================================================

# The run is named in build/signoff/idac/run_name.txt for the datasheet.
signoff: layout decoder-loads lef osdi
	tclsh datasheet/named_run.tcl build/signoff/idac "signoff run signoff/idac.toml" signoff run signoff/idac.toml

signoff-wurx: $(FINGERS:%=build/mag/%.mag) pairs
	signoff run signoff/wurx.toml

extract: layout
	signoff extract signoff/idac.toml $(CELLS)

mc-unit: extract
	tclsh montecarlo/mc_unit.tcl -runs $(RUNS) -workers $(WORKERS)

mc-segment: extract
	tclsh montecarlo/mc_segment.tcl -runs $(RUNS) -workers $(WORKERS)

# The arguments are checked before the extraction and any run.
mc: venv
	tclsh montecarlo/mc_levels.tcl -runs "$(RUNS)" -workers "$(WORKERS)" -check yes
	$(MAKE) build/extracted/$(TOP).spice
	tclsh datasheet/named_run.tcl build/mc "make mc RUNS=$(RUNS) WORKERS=$(WORKERS)" \
	    tclsh montecarlo/mc_levels.tcl -runs "$(RUNS)" -workers "$(WORKERS)"

build/extracted/$(TOP).spice: top
	signoff extract signoff/idac.toml $(TOP)

# numpy and matplotlib, pinned, for the Monte Carlo histogram
venv: build/venv/bin/python

build/venv/bin/python: montecarlo/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r montecarlo/requirements.txt
	touch $@

# decoder bench loads, compared by signoff with benches/idac/decoder_loads.inc
build/extracted/$(CORE).spice: build/idac/$(CORE).mag build/idac/$(CORE).spice
	signoff extract signoff/idac.toml $(CORE)

build/idac/decoder_loads.inc: blocks/idac/gate_loads.tcl measure/coupling.tcl tcl/kit.tcl build/extracted/$(CORE).spice
	tclsh blocks/idac/gate_loads.tcl build/extracted/$(CORE).spice $@

decoder-loads: build/idac/decoder_loads.inc

# The levels smoke run on the capacitance extraction, which signs off, and
# on the RC extraction, each in its own folder, then the two compared.
SMOKE_RUN = build/smoke/$(1)/spec/levels_smoke/tt

smoke: top
	rm -rf build/smoke && mkdir -p build/smoke
	signoff sim signoff/idac.toml levels_smoke --corner tt --out build/smoke/c > build/smoke/c.txt \
	    || { cat build/smoke/c.txt; exit 1; }
	signoff sim signoff/idac.toml levels_smoke --corner tt -D extraction=rc --out build/smoke/rc > build/smoke/rc.txt \
	    || { cat build/smoke/rc.txt; exit 1; }
	tclsh measure/levels_smoke.tcl $(call SMOKE_RUN,c)/run.log
	tclsh measure/levels_smoke.tcl $(call SMOKE_RUN,rc)/run.log
	tclsh measure/levels_smoke.tcl compare $(call SMOKE_RUN,rc)/run.log $(call SMOKE_RUN,rc)/cells.spice \
	    $(call SMOKE_RUN,c)/run.log $(call SMOKE_RUN,c)/cells.spice

# The direct measurement at tt on the extracted DAC, each level held to the
# operating point of the same run; signoff run makes the same comparison
DIRECT_RUN = build/direct/spec/levels_direct/tt/run.log

direct: top
	rm -rf build/direct && mkdir -p build/direct
	signoff sim signoff/idac.toml levels_direct --corner tt --samples 0 --out build/direct > build/direct.txt \
	    || { cat build/direct.txt; exit 1; }
	tclsh measure/direct.tcl $(DIRECT_RUN) $(DIRECT_RUN)

# The OUT-to-IREF coupling bench at tt on the extracted DAC and on its
# schematic; the difference is the wiring, held to the netlist's capacitors.
COUPLING_RUN = build/coupling/$(1)/spec/coupling/tt/run.log

coupling: top
	rm -rf build/coupling && mkdir -p build/coupling
	signoff sim signoff/idac.toml coupling --corner tt --out build/coupling/c > build/coupling/c.txt \
	    || { cat build/coupling/c.txt; exit 1; }
	signoff sim signoff/idac.toml coupling --corner tt --schematic --out build/coupling/schematic > build/coupling/schematic.txt \
	    || { cat build/coupling/schematic.txt; exit 1; }
	tclsh measure/coupling_ac.tcl $(call COUPLING_RUN,c) $(call COUPLING_RUN,schematic) build/coupling/c/netlists/tiars_idac.spice

# The levels at tt under threshold gradients, on a hierarchical extraction
# of the DAC whose units keep their places, each level's change held to what
# the segment map predicts
GRADIENT_RUN = build/gradient/run/run.log

gradient: top
	rm -rf build/gradient && mkdir -p build/gradient/extract
	cd build/gradient/extract && TIARS_LAYOUT=$(CURDIR)/build/idac/$(TOP) TIARS_PATH="$(CURDIR)/build/idac $(CURDIR)/build/mag" \
	    TIARS_NETLIST=$(TOP).spice $(MAGIC) $(CURDIR)/tcl/extract.tcl > $(TOP).log 2>&1 || { cat $(TOP).log; exit 1; }
	tclsh measure/gradient.tcl netlist build/gradient/extract/$(TOP).spice build/idac/$(ARRAY).mag build/gradient/$(TOP).spice
	tclsh measure/gradient.tcl run build/gradient/$(TOP).spice build/gradient/run
	tclsh measure/gradient.tcl compare $(ARRAY_MAP) $(GRADIENT_RUN) > build/gradient/summary.txt \
	    || { cat build/gradient/summary.txt; exit 1; }
	cat build/gradient/summary.txt

# signoff judges originality only in a cell library, so the gates are listed
# again as one in signoff/gates.toml
original: $(GATE_CELLS:%=build/mag/%.mag)
	signoff run signoff/gates.toml --only original

# ==============================================================================
# Datasheet
# ==============================================================================

# The datasheet from the runs of make signoff and make mc, which it does not
# start. The case that the document needs is written into the project, so
# that make test can write the document again without the runs.
SIGNOFF_RUN    := build/signoff/idac
DATASHEET_CASE := tests/cases/datasheet
LAYOUT_GDS     := $(SIGNOFF_RUN)/cells/$(TOP)/layout.gds

datasheet: venv
	@test -f $(LAYOUT_GDS) || { echo "no $(LAYOUT_GDS): run make signoff first" >&2; exit 1; }
	tclsh datasheet/datasheet.tcl case $(SIGNOFF_RUN) build/mc $(DATASHEET_CASE)
	tclsh datasheet/datasheet.tcl render $(DATASHEET_CASE) doc build/datasheet
	klayout -b -r datasheet/layout.py -rd gds=$(LAYOUT_GDS) \
	    -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp -rd png=build/datasheet/layout_raw.png
	build/venv/bin/python datasheet/plots.py build/datasheet doc/tiars_idac build/datasheet/layout_raw.png
	tclsh datasheet/datasheet.tcl figures doc

# ==============================================================================
# Tests
# ==============================================================================

# The extractions first, one at a time, then the inputs of the tests, the
# longest first, and the test files on WORKERS processes
test:
	$(MAKE) extract build/extracted/$(CORE).spice build/extracted/$(TOP).spice
	$(MAKE) -j$(WORKERS) gradient model decoder-loads smoke coupling checks original venv
	tclsh tests/run.tcl -jobs $(WORKERS)

clean:
	rm -rf build
