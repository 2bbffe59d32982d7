<!-- ------------------------------------------------------------------------------
     README.md    TIARS overview, tools and commands
     ------------------------------------------------------------------------------ -->

# TIARS

TIARS (Tiled Interface Arrays for Resistive Sensors) is a library of matched layout primitives for SKY130 (sky130A) and the sensor-excitation current DAC that is built from it. The DAC forces a known current of 100 nA x 2^k (k = 0..8) into a chemiresistor of 10 kOhm to 9 MOhm, and the voltage across the sensor is digitised by the sensor node.

Leaf cells are drawn in Magic by Tcl generators, one cell per file, and each has a SPICE schematic written apart from its layout. The cells so far are the DAC's unit current source (tiars_unit_cs) and its dummy (tiars_unit_dummy), characterised in doc/unit.md, and the tap ring segments and corners, a res_xhigh_po segment, a cap_mim_m3_1 unit, a pnp_05v5 unit, an antenna tie-down and three logic gates (tiars_inv, tiars_nand2, tiars_nor2), characterised in doc/primitives.md. The DAC's unit array tiars_idac_array is tiled from a common-centroid segment map, bordered with dummies and wired by the strap tiler, and the core tiars_idac_core adds antenna tie-downs, an n-well tap ring, a p-tap ring and its pins. The DAC top cell tiars_idac joins the core to the thermometer decoder tiars_idac_decoder in a strip along its lower edge and carries the block's pins (doc/array.md). Its nine levels, the ratio rows and the ratio drift from -40 C to 125 C are characterised in doc/levels.md, its compliance, bias, off-state leakage and settling in doc/benches.md, and its runs at the corner crossings, with the operating points at sf -40 C and the cascode at 1.62 V, in doc/crossings.md. The hand-over views of the DAC, an xschem symbol, a LEF abstract and a behavioural Verilog-A model, are described with their checks in doc/views.md. The user's datasheet of the block, doc/tiars_idac.md with its plots, is generated from a named sign-off run and Monte Carlo run by `make datasheet`. The design review of the plan is in doc/design_review.rst.

The next release, the wake-up receiver baseband, starts with the matched-pair tiler tiler::matched_pair and its own finger cells (tiars_nfinger, tiars_pfinger and their dummies), signed off on two test pairs in signoff/wurx.toml and described in doc/pair.md. No block of the baseband is drawn yet.

## 1. Tools

The project needs the tools below on PATH and the sky130A kit under PDK_ROOT. `make` stops with a message that names a missing tool or kit.

| Tool | Version | Use |
|---|---|---|
| Magic | 8.3 | layout generators, extraction |
| netgen | 1.5 | LVS, through signoff |
| ngspice | 45 | benches and Monte Carlo |
| Python | 3.11 | the Monte Carlo histogram and the datasheet's plots, in a venv that `make venv` fills from PyPI |
| KLayout | 0.30 | DRC, through signoff |
| signoff | 1.6 | the project's sign-off |
| tclsh | 8.6 | scripts and tests |
| OpenVAF | OpenVAF-reloaded, which reports no version | the behavioural model, compiled for ngspice |
| xschem | 3.4.7 | the symbol's testbench, netlisted in batch mode |
| sky130A | under PDK_ROOT | models (libs.tech/combined/sky130.lib.spice) and Magic technology |

The sign-off is the machine's `signoff` command, configured in signoff/idac.toml, which includes the locked specification signoff/idac.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the open-items list signoff/pending, which is printed by CI. Where signoff itself cannot judge an item, its row there starts with 'tool:' and names the project's own check that stands in. The tap cells' LVS is such an item: the lvs check refuses a schematic without a device, and the match that `signoff extract` runs in `make extract` stands in. The top cell is signed off on its capacitance extraction; `make smoke` runs its extraction with wire resistance and compares the two (doc/levels.md, section 3). The baseband has its own configuration, signoff/wurx.toml with the locked signoff/wurx.limits.toml, which CI runs after the DAC's.

## 2. Commands

Two commands set up and run everything on a fresh machine with the tools above.

```
make          # build every layout and netlist from source, run the layout checks, then signoff run signoff/idac.toml and signoff/wurx.toml
make test     # the project's own tests, ending with 'N passed, N failed'
```

The other targets are listed below.

| Target | Result |
|---|---|
| `make layout` | cells/*.tcl generated into build/mag/*.mag, the unit array, the core, the decoder, the top cell and the test pairs |
| `make pairs` | the two test pairs of the matched-pair tiler in build/wurx/, each tiled from its pattern file (PAIR_N_PATTERN, PAIR_P_PATTERN) |
| `make pair-centroid`, `make pair-ends` | the pair centroid check on each test pair, after a Magic extraction in build/wurx/extract/, and the row ends check, building nothing |
| `make pair-pictures` | KLayout pictures of the three patterns in doc/pair_*.png, to be committed, from GDS that Magic writes in build/wurx/pictures/ |
| `make signoff-wurx` | the test pairs, then signoff run signoff/wurx.toml |
| `make array` | the strapped unit array in build/idac/: layout, schematics of the array and core, and the segment map written again from its generator |
| `make core` | the array, then the core in build/idac/: the array with its tie-downs inside its two tap rings |
| `make decoder` | the thermometer decoder in build/idac/ |
| `make top` | the core and the decoder, then the top cell tiars_idac in build/idac/ with its schematic |
| `make checks` | the core, the top cell and the test pairs, then the centroid and dummy ring checks on the array, the guard ring check on the core, the antenna check on the core and the top cell, and the pair centroid and row ends checks on the test pairs |
| `make centroid`, `make dummy-ring`, `make guard-ring`, `make antenna` | one check on the layout as it is built, building nothing; the centroid and antenna checks extract it with Magic in build/ first |
| `make views` | build/mag/*.mag copied to cells/, the test pairs to blocks/wurx/ and build/views/tiars_idac.lef to views/, to be committed; signoff compares them |
| `make lef` | the LEF abstract of tiars_idac, written by Magic into build/views/tiars_idac.lef |
| `make osdi` | views/tiars_idac.va compiled by OpenVAF into build/views/tiars_idac.osdi |
| `make model` | the levels and compliance benches at tt, ss -40 C and ff 125 C, run again with the compiled model for the block; every level held within 0.05 % and every compliance change within 0.02 points at tt, the extremes printed (doc/views.md, section 4.3) |
| `make extract` | extracted netlists in build/extracted/ |
| `make decoder-loads` | the gate line loads of the decoder bench from the extracted core, in build/idac/decoder_loads.inc; signoff compares them with benches/idac/decoder_loads.inc |
| `make original` | signoff's original check on the three gates, through the cell library configuration signoff/gates.toml |
| `make smoke` | the levels smoke run at tt on the capacitance and the RC extraction of tiars_idac, each checked (within 5 % on every level, under 2 nA off) and the two compared (0.01 % on every level, 1 pA off) |
| `make coupling` | the OUT-to-IREF coupling bench at tt on the extracted tiars_idac and on its schematic, and the difference held to the extracted wiring capacitance within 15 % (doc/benches.md, section 3.2) |
| `make direct` | the direct measurement at tt on the extracted tiars_idac, every level held within 0.2 % to the operating point that the same run reads at Vout 0.5 V (doc/levels.md, section 9); `signoff run` makes the same comparison after its own run of the bench, so `make test` leaves it out |
| `make gradient` | the levels at tt under linear and bowl threshold gradients on a hierarchical extraction of tiars_idac, every level's change and lever held to the segment map's prediction within 2 % (doc/array.md, section 2) |
| `make mc RUNS=200 WORKERS=2` | fixed-seed Monte Carlo of the levels on the extracted tiars_idac in build/mc/: each level's mean, sigma and |mean| + 3 sigma, and a histogram of the worst level (build/mc/worst_level.png) |
| `make venv` | a Python environment in build/venv with the pinned numpy and matplotlib of montecarlo/requirements.txt, for the histogram and the datasheet's plots |
| `make datasheet` | after `make signoff` and `make mc RUNS=200 WORKERS=2`, the case of tests/cases/datasheet written from their runs (build/signoff/idac and build/mc, each named in its run_name.txt), then doc/tiars_idac.md and its plots in doc/tiars_idac/ written from that case, and the layout picture drawn with KLayout from the run's GDS; it starts no simulation |
| `make mc-unit RUNS=200 WORKERS=2` | fixed-seed Monte Carlo of the extracted unit, in build/mc-unit/ |
| `make mc-segment RUNS=200 WORKERS=2` | fixed-seed Monte Carlo of the extracted res_xhigh_po segment, in build/mc-segment/ |
| `tclsh tests/run.tcl NAME ...` | only the tests in tests/test_NAME.tcl, after `make extract`; `-jobs N` first runs the files on N workers, as `make test` does with WORKERS |

## 3. Repository

The folders are laid out as below.

| Folder | Content |
|---|---|
| cells/ | leaf cell generators (.tcl), generated layouts (.mag) and schematics (.spice) |
| tcl/ | shared Magic procedures, tap ring, strap, gate row and pair finger geometry, tilers, the pair pattern reader, the decoder's channel router, layout checks and the antenna check, the segment map reader and the numbered-line reader it shares with the coupling script |
| blocks/idac/ | everything that builds the DAC: segment sizes, strap plan, segment map and its writer (write_segment_map.tcl), decoder row and schematic, the array schematic generator, the decoder's gate-line loads (gate_loads.tcl), build scripts of the array, core, decoder and top cell |
| blocks/wurx/ | the baseband's test pairs: their nets (pairs.tcl), pattern files, schematics and committed layouts, the build script and the picture generators |
| benches/idac/ | the DAC's ngspice decks, code.inc (the code source that every DAC bench includes) and decoder_loads.inc |
| benches/cells/ | the leaf cells' decks: unit, unit Monte Carlo and gm/Id, res_xhigh_po segment, cap_mim_m3_1 unit, pnp_05v5 unit |
| measure/ | readers of bench logs and netlists whose figures signoff or make judges: the spec script, the behavioural model's comparison and the symbol's check, direct measurement check, RC comparison, net-to-net coupling and its AC check, levels smoke check, gradient netlist and check, bench figure parsing |
| montecarlo/ | Monte Carlo run machinery, the unit's and the levels' figures, the histogram script and its pinned requirements |
| hand/ | hand figures of the primitives |
| views/ | the hand-over views of tiars_idac: symbol, testbench schematic, LEF abstract and behavioural Verilog-A model |
| signoff/ | idac.toml, wurx.toml, the locked idac.limits.toml and wurx.limits.toml, pending |
| datasheet/ | the datasheet generator (datasheet.tcl), its template, the plot script, the KLayout picture script and the run namer that `make signoff` and `make mc` call |
| doc/ | unit, primitive, array, levels, views and matched-pair datasheets, design review, and the generated user datasheet tiars_idac.md with its plots |
| studies/ | configurations of studies run outside CI, such as the corner crossings, the RC extraction at the row corners and the tap ring joints |
| tests/ | test runner, Magic driver of the tiler tests, cases/ (own inputs), faults/ (planted test bugs) |
