<!-- ------------------------------------------------------------------------------
     views.md    DAC symbol, LEF and behavioural model datasheet
     ------------------------------------------------------------------------------ -->

# Hand-over views of the current DAC tiars_idac

## 1. Design

Three views put tiars_idac into a user's own flow: an xschem symbol with a testbench schematic, a LEF abstract written by Magic, and a behavioural Verilog-A model compiled by OpenVAF for ngspice. Each is held against the block itself. The symbol's netlist runs on the extracted block, the LEF is judged by signoff's lef check against the layout, and the model runs through the transistor-level levels and compliance decks. The pins are those of Current DAC tiars_idac, section 10.1.

The files are listed below.

| File | Content | Built by |
|---|---|---|
| views/tiars_idac.sym | xschem symbol | committed source |
| views/tiars_idac_tb.sch | testbench schematic of the symbol at level 5 | committed source |
| views/tiars_idac.lef | LEF abstract, committed copy of build/views/tiars_idac.lef | `make lef`, copied by `make views` |
| views/tiars_idac.va | behavioural model | committed source |
| build/views/tiars_idac.osdi | compiled model, never committed | `make osdi` |

`make` builds the LEF and compiles the model before `signoff run`. The figures below come from the tree of commit e693fb5 with the files of this datasheet added, run with `taskset -c 5,6` on two cores.

## 2. Symbol

The symbol follows the kit's conventions. Pins sit on a 10-unit grid, with the inputs on the left, OUT on the right, VDD on top and VSS at the bottom. It has `type=subcircuit`, and its `format` lists the pins in the port order of the subcircuit tiars_idac (VDD VSS IREF OUT EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0]). IDACNO[3:0] is one bus pin, which xschem expands from bit 3 down to bit 0. The symbol carries no netlist of its own, so the caller includes the extracted netlist.

The testbench schematic places the symbol with the sources of the levels bench: VDD at 1.8 V, an ideal 1 uA sink on IREF, OUT held at 0.5 V, EN high and IDACNO = 5. Its control block runs one operating point with the levels bench's options and prints i_5. measure/symbol.tcl netlists the schematic with xschem in batch mode (`xschem -n -s -q -x`), puts the netlist behind the corner header and the extracted cells of a levels run, runs it in ngspice and holds i_5 within 0.01 % of the levels bench's i_5 of that run. The run folder is build/model/tt/spec/levels/tt from `make model`, so the symbol runs on the same extracted netlist and models as the bench. The code.inc stack resistors of the levels bench are not in the schematic, and they move no figure by more than 0.00015 % (Compliance, bias, leakage and settling of the current DAC tiars_idac, section 1).

The runs of `tclsh tests/run.tcl views` are listed below.

| Case | i_5 (A) | Against the levels bench |
|---|---|---|
| views/tiars_idac_tb.sch as committed | 3.199841197e-06 | -0.000000 % |
| copy with OUT and IREF swapped in the format (tests/cases/symbol_pin_swap.patch) | 5.972195621e-07 | -81.34 %, fails |

Each run takes about 70 s on one core, nearly all of it the setup of the extracted netlist.

## 3. LEF abstract

blocks/idac/write_lef.tcl runs Magic's `lef write -hide` on build/idac/tiars_idac.mag. The nine pins keep their metal 4, and every other shape is an obstruction over the whole cell on nwell, li1 and metal 1 to 4. The script stops with a message when the layout file is missing, because Magic would otherwise load an empty cell and write a LEF of 0.005 um square without a word. It also stops when a port of the cell is no PIN, when a pin lies on any layer besides met4, or when the LEF holds more pins than the cell has ports.

The LEF is a CLASS BLOCK macro of 102.85 um x 242.66 um with ORIGIN 1.500 14.660, so a pin's x in the LEF plus 1.5 um is its x from the block's left edge in Current DAC tiars_idac, section 10.1. signoff/idac.toml names views/tiars_idac.lef in the [[cell]] of tiars_idac, so signoff's lef check judges it, and a [[rebuilt]] entry holds the committed copy equal to the one that `make` writes. The items of the `make signoff` run are listed below.

| Check | Item | Result |
|---|---|---|
| lef | tiars_idac/size | pass, 102.85 by 242.66 um |
| lef | tiars_idac/pins | pass, 9 pins |
| lef | tiars_idac/cover | pass, 0 pieces of metal under no PIN or OBS |
| rebuilt | views/tiars_idac.lef | pass, equals build/views/tiars_idac.lef |

That `make signoff` run ended in SIGNOFF OPEN after 19 min 18 s, with the four tap cells' LVS as the only failures, which stand on the open-items list with their 'tool:' reason. The spec group took 716 s and the planted faults 340 s, and all 27 spec items and 12 faults passed. The model source and the tests of this datasheet changed after the run started, and signoff reads neither.

## 4. Behavioural model

### 4.1 Equations

The model sources the output current from VDD into OUT as

I(OUT) = N x gain x I(IREF) x (1 - slope x (V(OUT) - 0.5 V)) + (1 - N / 255) x leakage

where N is the number of units on after a first-order lag of time constant tau, and is EN x (IDACNO >= 8 ? 255 : 2^IDACNO) in the steady state. EN and each bit of IDACNO are high above V(VDD, VSS) / 2. IREF is a diode-connected node: the current from VDD into IREF is ref_current x exp((V(VDD, IREF) - ref_drop) / ref_slope), so that the external sink sets I(IREF) and V(IREF) follows it as the bias bench prints. The ports are VDD, VSS, IREF, OUT, EN and IDACNO3 to IDACNO0, in the subcircuit's order, and the scalar names stand for IDACNO[3] to IDACNO[0].

### 4.2 Parameters

Every parameter comes from a run at tt on the tree of commit e693fb5, `signoff sim signoff/idac.toml levels compliance settling leakage --corner tt --samples 0 --out build/va_src` and `signoff sim signoff/idac.toml bias --corner tt --samples 0 --out build/va_bias`. They are listed below.

| Parameter | Value | Source |
|---|---|---|
| gain | 9.9996888310e-02 | levels bench, iref_gain, I(0) over the 1 uA sink at Vout 0.5 V |
| slope | 4.6423898925e-04 /V | compliance bench, compliance_k8 = 0.037139 % over 0.8 V |
| vout_gain | 0.5 V | levels bench, Vout where gain is read |
| leakage | 1.1755024037e-12 A | leakage bench, off_leakage at Vout 0.9 V and EN low |
| ref_current | 1 uA | bias bench, the sink |
| ref_drop | 1.4141107362 V | bias bench, 1.8 V less vref_base = 0.38588926382 V |
| ref_slope | 0.2533242907 V | bias bench, (vref_base - vref_step) / ln(1.05), vref_step = 0.37352953009 V |
| tau | 3.889442 us | settling bench, settle_3to0 = 37.2437 us into 1 MOhm and 2 pF |

Each parameter has a range in the source, positive or not negative, and ngspice refuses a value outside it. The tau comes from the error of a first-order source into the load's own 2 us, (tau e^(-t/tau) - 2 us e^(-t/2 us)) / (tau - 2 us) x 0.6998 V = 0.1 % of 0.10005 V at t = 37.2437 us, which a bisection by hand gives as 3.8898 us. As a second simulation, the model run through the settling deck of the same run (`tclsh measure/va_model.tcl bench build/views/tiars_idac.osdi build/va_src/spec/settling/tt build/va_src/model/settling`) settles from 3 to 0 in 37.2009 us, 0.11 % under the bench. The other steps of the model take 26.9 us to 33.9 us against 22.4 us to 31.5 us of the transistors, because one time constant cannot follow the kick into VBP that sets the transistor steps (Compliance, bias, leakage and settling of the current DAC tiars_idac, section 5).

At tt the leakage is mostly gmin current, as the leakage bench's gmin check found (Compliance, bias, leakage and settling of the current DAC tiars_idac, section 4). The gain holds the off units' leakage at level 0 already, so the model counts it twice there, +0.0012 % at tt.

### 4.3 Against the transistor benches

`make model` runs the levels and compliance benches at tt, ss -40 C and ff 125 C with `signoff sim`, and then runs each deck again with the block's extracted subcircuit swapped for the compiled model (`tclsh measure/va_model.tcl bench`). The deck, corner header and lone units of the compliance hand figure stay as signoff wrote them. measure/va_model.tcl then holds every level of the model within 0.05 % of the transistor level and every compliance change within 0.02 percentage points at tt, and prints both at the extreme corners without a limit. The model has no corner of its own, so its figures are the same at every corner.

The worst figures of `make model`, which took 5 min 6 s, are listed below.

| Corner | Worst level error | Worst compliance difference | Limit |
|---|---|---|---|
| tt | +0.0019 % (level 8) | -0.0009 points (level 0) | 0.05 % and 0.02 points, met |
| ss, -40 C | +0.0155 % (level 0) | -0.0542 points (level 0) | printed |
| ff, 125 C | -5.65 % (level 0) | +0.0138 points (level 8) | printed |

At ff 125 C the 254 off units' junction leakage lifts the transistor level 0 to 105.98 nA, and the model's tt leakage cannot follow it. The error falls with the level, to -0.0031 % at level 8 where no unit is off. At ss -40 C the transistor compliance change is 0.091 % against the model's 0.037 %. The levels and compliance at each level at tt are listed below.

| Level | Transistor (nA) | Model (nA) | Error | Transistor compliance | Model compliance |
|---|---|---|---|---|---|
| 0 | 99.99689 | 99.99806 | +0.0012 % | 0.03804 % | 0.03711 % |
| 1 | 199.9919 | 199.9949 | +0.0015 % | 0.03755 % | 0.03715 % |
| 2 | 399.9818 | 399.9887 | +0.0017 % | 0.03738 % | 0.03715 % |
| 3 | 799.9617 | 799.9762 | +0.0018 % | 0.03724 % | 0.03714 % |
| 4 | 1,599.922 | 1,599.951 | +0.0019 % | 0.03719 % | 0.03713 % |
| 5 | 3,199.841 | 3,199.901 | +0.0019 % | 0.03716 % | 0.03716 % |
| 6 | 6,399.680 | 6,399.802 | +0.0019 % | 0.03714 % | 0.03714 % |
| 7 | 12,799.36 | 12,799.60 | +0.0019 % | 0.03711 % | 0.03711 % |
| 8 | 25,498.72 | 25,499.21 | +0.0019 % | 0.03714 % | 0.03714 % |

The model's levels are exact multiples of I(0), so its error at levels 1 to 8 is the transistor ratio error of Levels of the current DAC tiars_idac, section 2, with the sign turned.

### 4.4 Limits of the model

The model does not clip. Above compliance it drives OUT as far as the load asks, where the block runs out of headroom (level 4 into 1 MOhm asks for 1.6 V). With no sink on IREF its reference node has no operating point of its own beyond what gmin gives. Temperature, supply and process do not enter, and the figures of section 4.3 show the error at the extreme corners.

## 5. Tests

tests/test_views.tcl holds the tests below. The model runs are own decks and take under a second each, and the two symbol runs take about 70 s each.

| Test | Case | Expected |
|---|---|---|
| views_compare_alike | the same levels and compliance logs on both sides | pass, worst 0 |
| views_compare_level_limits | level 3 at +0.0501 % and +0.0499 %, level 6 at -0.0501 % and -0.0499 % | fail, pass, fail, pass |
| views_compare_compliance_limits | level 2 at +0.0201 and +0.0199 points, level 7 at -0.0201 and -0.0199 | fail, pass, fail, pass |
| views_compare_worst_both_orders | levels 1 and 5 at -0.04 % and +0.03 % in both orders, and the compliance alike | the larger magnitude each time |
| views_compare_print | a case past the limits in print mode | exit 0, printed, not judged |
| views_compare_bad_logs | a level or compliance change missing, a garbled number, a log without ngspice's end line, no file, an unknown mode | fail |
| views_model_pins | codes 0 to 15 and EN low at codes 15 and 0 (tests/cases/model_pins.sp) | binary levels, 255 units at codes 8 to 15, the leakage alone with EN low |
| views_model_polarity | 1 MOhm on OUT, the sink on IREF | V(OUT) = +0.1 V, V(IREF) = 1.8 V - ref_drop, VDD gives both sinks and both outputs |
| views_model_out_of_range | leakage negative, gain sqrt(-1) (tests/cases/model_negative_leakage.patch, model_gain_nan.patch) | compiles, then fails with "model parameter NAME is out of its range" |
| views_model_not_compiled | a model that OpenVAF refuses (tests/cases/model_syntax.patch) | fails with OpenVAF's first error, no .osdi left, and a run of it fails |
| views_model_no_openvaf | PATH without openvaf | fails with "missing tool: openvaf" |
| views_model_missing_source | no Verilog-A file | fails |
| views_model_swap_cell | a netlist with the model's ports, with OUT and IREF swapped, without the block, without .ends | swapped, then three failures |
| views_symbol_level | views/tiars_idac_tb.sch | i_5 within 0.01 % of the levels bench |
| views_symbol_pin_swap | the symbol with OUT and IREF swapped (tests/cases/symbol_pin_swap.patch) | fails |
| views_symbol_no_xschem | PATH without xschem | fails with "missing tool: xschem" |
| views_symbol_missing_inputs | no schematic, no levels run | fail |
| views_lef_no_layout | write_lef.tcl in a folder with no tiars_idac.mag | fails, no LEF written |
| views_lef_built | write_lef.tcl on the built top cell | 9 pins on met4 |

`tclsh tests/run.tcl views` passed all 19 tests in 1 min 57 s on the tree of section 1.

`make test` on commit a27c4ee, run with `taskset -c 5,6` and two workers, passed all 523 tests in 11 min 25 s, with `make model` among the inputs of the tests. A clean-clone run of `.ci/run` was not made, so the CI times of Compliance, bias, leakage and settling of the current DAC tiars_idac, section 8.1, do not yet hold `make model` and the symbol runs.
