<!-- ------------------------------------------------------------------------------
     benches.md    DAC compliance, bias, leakage and settling datasheet
     ------------------------------------------------------------------------------ -->

# Compliance, bias, leakage and settling of the current DAC tiars_idac

## 1. Design

The benches in this datasheet run the capacitance extraction of tiars_idac, as the levels bench does (Levels of the current DAC tiars_idac, section 3). Each loads the netlist once, sets `.option klu`, gmin 1e-15 S, reltol 1e-5 and abstol 1e-15 A, and steps the code by `alter` and never by `reset`. The code comes from the shared include benches/idac/code.inc, which every DAC bench uses: one source `vcode` carries the level (0 to 15), four behavioural sources turn it into IDACNO[3] to IDACNO[0] at 0 V or VDD, and each bit passes a 1 kOhm, 1 pF low pass, so that a code step in a transient reaches the decoder with all bits moving together on 1 ns edges. A bench sets a level with `alter vcode dc = K`. The same include ties each of the 20 stack nodes of the decoder's NAND2 and NOR2 gates to ground through 10 TOhm, because without them Newton does not converge at sf -40 C (Corner crossings of the current DAC tiars_idac, section 3). Their current stays inside the decoder and moves no figure above the simulator's floor by more than 0.00015 %. IREF is an ideal sink of 1 uA and VDD is 1.8 V at every corner. Where a bench prints one figure for each case, `tclsh measure/spec.tcl worst FIGURE LOG` runs as its post script and prints the case of largest magnitude as FIGURE_worst, which the row judges.

The rows are listed below. The first four are the specification's and the others are the project's own. The off-state leakage at ff 125 C is a stretch row that is printed with no limit.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| compliance | compliance.compliance_worst | at most 1 % | tt, ss_cold, ff_hot |
| bias_overhead | bias.overhead_worst | at most 3 uA | tt |
| off_leakage | leakage.off_leakage | at most 2 nA | ff_85 |
| settling | settling.settle_worst | at most 100 us | all four |
| compliance_hand | compliance.level0_hand_error | within 20 % | tt, ss_cold, ff_hot |
| dac_mirror_margin, dac_mirror_margin_s8 | bias.mirror_margin, bias.mirror_margin_s8 | at least 0.05 V | all four |
| dac_cascode_margin, dac_cascode_margin_s8 | bias.cascode_margin, bias.cascode_margin_s8 | at least 0 V | all four |
| overhead_parts | bias.parts_error_worst | within 5 % | all four |
| leakage_hand | leakage.leakage_hand_error | within 20 % | ff_85, ff_hot |
| leakage_gmin | leakage.gmin_change | within 1 % | ff_85 |
| settling_method | settling.ideal_error | within 2 % | all four |
| off_leakage_hot (stretch) | leakage.off_leakage | printed | ff_hot |
| bias_overhead_hot (stretch) | bias.overhead_worst | at most 3 uA | ff_hot |

The corners are those of the locked specification: tt at 27 C, ss at -40 C with res and cap high, ff at 125 C with res and cap low, and ff at 85 C.

## 2. Compliance

benches/idac/compliance.sp sweeps OUT from 0.1 V to 0.9 V in steps of 50 mV at each of the nine levels and prints compliance_k0 to compliance_k8, the change (I max - I min) / I(0.5 V) in percent. The current falls steadily as Vout rises at every level and corner, so the extremes lie at the ends of the sweep, and a run of the sweep in 20 mV steps before commit f29f693 gave the same figures to the digits shown. Each level is found at Vout 0.5 V and swept from there to 0.9 V and then, in a second dc analysis, from 0.5 V down to 0.1 V, so each point is an operating point that starts from the one before. With wire resistance at ss -40 C no operating point was found from scratch at 0.1 V (Levels of the current DAC tiars_idac, section 3.1) nor, at levels 3 and 4, at 0.9 V, so the sweeps start where the levels bench converges. Against the single sweep from 0.1 V that the bench ran before, the nine figures at tt, ss -40 C and ff 125 C came out alike to the ten printed digits in the CI runs of commits 41fc9ec and d838f17. Only the lone units of the hand figure below moved, by at most 0.00003 percentage points, because their points at 0.9 V now follow from 0.5 V.

The bench also writes each sweep into its run folder with `wrdata`, as compliance_kK_up.txt and compliance_kK_down.txt, for the plots of the user datasheet (Datasheet of the current DAC tiars_idac, section 5.2). The compliance and settling benches were run with `signoff sim` at all four corners on commit 0be873e, before the files were written, and the same benches in `make signoff` on commit 0290be6, which writes them, printed every figure alike to the ten printed digits at every corner that both ran (tt, ss -40 C and ff 125 C for the compliance bench, all four for the settling bench).

The table below lists the change at each level, from the `make signoff` run of section 3.

| Level | tt (%) | ss, -40 C (%) | ff, 125 C (%) |
|---|---|---|---|
| 0 | 0.0380 | 0.0913 | 0.0308 |
| 1 | 0.0376 | 0.0912 | 0.0272 |
| 2 | 0.0374 | 0.0911 | 0.0253 |
| 3 | 0.0372 | 0.0910 | 0.0243 |
| 4 | 0.0372 | 0.0910 | 0.0238 |
| 5 | 0.0372 | 0.0910 | 0.0236 |
| 6 | 0.0371 | 0.0910 | 0.0234 |
| 7 | 0.0371 | 0.0910 | 0.0234 |
| 8 | 0.0371 | 0.0910 | 0.0233 |
| Worst | 0.0380 (level 0) | 0.0913 (level 0) | 0.0308 (level 0) |

The worst is 0.091 % at ss -40 C, a tenth of the limit. Against the first landing's gates four figures at ff 125 C moved by 0.0001 percentage points, a change of 1e-6 of the current and under the solver's reltol of 1e-5.

At level 0 the one unit that is on sees the junction leakage of the 254 off units' OUT drains beside it, and that leakage falls as Vout rises, since the reverse voltage VDD - Vout across each junction falls. The bench therefore also runs one extracted unit on and one off, biased from IREF with their outputs following OUT through a voltage-controlled source, and predicts the level-0 change as the on unit's change plus 254 times the off unit's change, both over I(0.5 V). The comparison is listed below.

| Corner | Off unit at 0.1 V (pA) | On unit (%) | 254 off units (%) | Predicted (%) | Bench (%) | Difference |
|---|---|---|---|---|---|---|
| tt | 0.0082 | 0.0371 | 0.0009 | 0.0381 | 0.0380 | -0.04 % |
| ss, -40 C | 0.0040 | 0.0910 | 0.0003 | 0.0913 | 0.0913 | -0.02 % |
| ff, 125 C | 23.55 | 0.0220 | 0.0088 | 0.0308 | 0.0308 | -0.08 % |

At ff 125 C the leakage adds 0.0088 % to the on unit's 0.0220 %, and the sum is within 0.08 % of the bench (0.32 % with the first landing's gates, the same 1e-6 of the current). The row compliance_hand holds the difference within 20 % at the three corners.

## 3. Bias

benches/idac/bias.sp prints the overhead I(VDD) - I(OUT) in uA at each level (overhead_k0 to overhead_k8) and with EN low (overhead_off), all at Vout 0.9 V. The overhead holds the 1 uA of the reference, which flows from VDD through the ten reference units into the IREF sink, and every current from VDD to VSS. With the code at level 8 and Vout at 0.9 V, where the stack has least headroom, the bench also prints the margin of the drain-side mirror device and of the cascode of the S0 unit and of the S8 unit at row 3, column 28, each its Vsd less its vdsat. Replica devices copy each unit's node voltages through ideal buffers so that the model reports vdsat at the unit's bias, because the extracted devices are renumbered and cannot be probed by name. The S8 unit's inner nets carry Magic's position names (net_75_99_90_78, net_75_99_111_105 and net_75_99_112_105), which change if the unit moves, and ngspice then stops on an unknown node. The bench prints V(IREF) at level 0 and the change of I(0) over a 5 % step of the sink at Vout 0.5 V. It sets itl1 to 1000, because at ss -40 C and level 7 Newton needs more than the default 100 iterations and the transient fallback that followed read a negative decoder current.

The figures at each corner from `make signoff` on the working tree of the commit that brought the high-Vt decoder gates (Primitive cells, section 6.3) are listed below.

| Figure | tt | ss, -40 C | ff, 125 C | ff, 85 C |
|---|---|---|---|---|
| Overhead, worst (uA) | 1.0001 (level 7) | 1.0001 (level 7) | 1.0192 (level 7) | 1.0015 (level 7) |
| Overhead, EN low (uA) | 1.0000 | 1.0000 | 1.0049 | 1.0006 |
| Drain-side mirror margin, S0 and S8 (V) | 0.162 | 0.086 | 0.233 | 0.218 |
| Cascode margin, S0 and S8 (V) | 0.244 | 0.365 | 0.097 | 0.150 |
| V(IREF) (V) | 0.386 | 0.326 | 0.499 | 0.463 |
| dI(0) / dIREF | 0.09998 | 0.09995 | 0.10000 | 0.09999 |

The bias row is met at tt with 1.0001 uA, and the row overhead_every_corner holds the worst of every level and EN low under 1.5 uA at all four corners, with 1.0192 uA at ff 125 C. The stretch row bias_overhead_hot, which the first landing's gates missed with 3.763 uA, is met. The margins hold at every corner with the least, 0.086 V, at the mirror at ss -40 C. The S0 and S8 units read the same margins to 0.01 mV, because the capacitance extraction has no wire resistance and every unit that is on sees the same node voltages. The external sink must work with its pin at 0.326 V, the lowest V(IREF) of the binding corners. At 1.62 V supply the plan's probe put it at 0.146 V at ss -40 C, and the crossing study of the DAC reads 0.206 V at tt and 1.62 V (Corner crossings of the current DAC tiars_idac, section 2).

### 3.1 Where the overhead goes

The same deck runs the extracted decoder tiars_idac_decoder alone on its own supply, driven by the same code and EN, and one antenna tie-down alone with its drain at 0 V, as on a gate line that is on. The core holds ten tie-downs on each gate line and ten on VSS, so at level k the parts add up to 1 uA, the decoder's current, and 10 (k + 2) tie-downs (ten with EN low). The bench prints the sum as parts_k0 to parts_off and the overhead against it as parts_error_k0 to parts_error_off, whose worst the row overhead_parts holds within 5 %. The decoder's share is listed below, from the same run.

| Corner | Decoder, level 0 (nA) | Decoder, level 7 (nA) | Decoder, EN low (nA) | Tie-down, drain low (pA) | Overhead against the parts |
|---|---|---|---|---|---|
| tt | 0.026 | 0.039 | 0.007 | 0.41 | -0.0009 % |
| ss, -40 C | 0.020 | 0.033 | 0.004 | 0.54 | -0.0009 % |
| ff, 125 C | 13.05 | 18.42 | 4.79 | 8.44 | -0.0006 % |
| ff, 85 C | 1.147 | 1.448 | 0.599 | 0.63 | -0.0005 % |

EN low holds the code at level 8. At ff 125 C the overhead rises from 1.0132 uA at level 0 to 1.0192 uA at level 7, falls to 1.0167 uA at level 8, and is 1.0049 uA with EN low. At level 7 it is 1 uA, 18.42 nA of decoder and 90 x 8.44 pA = 0.76 nA of tie-downs, 1.01918 uA against the bench's 1.01918 uA. The dummies draw nothing in the model, because every terminal of a dummy sits on VDD and the extraction holds no well diode.

The decoder's current follows its off pfets. Its gates now use pfet_01v8_hvt, of which one of W 0.84 um and L 0.15 um leaks 0.72 nA at ff 125 C with 1.8 V across it and its gate at its source, against 108 nA for the pfet_01v8 of the same size in the first landing's gates and 0.054 nA for an off nfet_01v8 of W 0.52 um (the gate study of Primitive cells, section 6.3, ngspice on the kit's models outside signoff). At level 7 two inverters and eleven NAND2 gates have a low output, so twenty-four pfets are off, 17.3 nA, and the off nfets and two NOR2 gates with a low output add the rest. The study's leakage of each gate in the state that level 7 puts it in adds up to 18.73 nA for the decoder's schematic, against 18.42 nA for the extracted decoder here.

The first landing's gates of pfet_01v8 drew 2.762 uA at level 7 and 0.411 uA with EN low at ff 125 C, and lifted the overhead to 3.763 uA, over the 3 uA that the specification sets at tt only. A node that sleeps with the DAC idle would have spent 0.41 uA beyond its reference there. The high-Vt gates cut the decoder's current at ff 125 C 150 times at level 7 and 86 times with EN low, at the cost of a slower rising edge on the gate lines: 15.99 ns at ss -40 C on the extracted decoder, against 11.19 ns before (Thermometer array of the current DAC tiars_idac, section 9.3), which the settling of section 5 does not see.

### 3.2 OUT-to-IREF coupling

The bench `wiring` reads the extracted wiring capacitance between OUT and IREF from the netlist that signoff simulates (`tclsh measure/coupling.tcl $SIGNOFF_NETLIST OUT IREF out_iref_ff`), 56.14 fF. The device capacitance of the 255 cascodes, whose gates sit on IREF, adds to it (design review, finding R10). `make coupling` holds that figure to a second simulation: benches/idac/coupling.sp drives OUT with 1 V at 1 MHz at level 8, holds IREF at its DC value through a 1 F capacitor, and reads the capacitance from the imaginary part of the current into IREF. It runs at tt on the extraction and on the schematic (`signoff sim --schematic`), and measure/coupling_ac.tcl holds the difference, which is the wiring's share, within 15 % of the netlist's capacitors. In the run of `make test` on commit 1dc849c the extraction read 85.14 fF and the schematic 28.76 fF, and the share of 56.38 fF is 0.43 % above the netlist's 56.14 fF.

## 4. Off-state leakage

benches/idac/leakage.sp holds EN low with OUT at 0.9 V and prints the magnitude of the OUT current in nA at code 0 and code 8 (off_leakage_k0, off_leakage_k8), and the larger as off_leakage. It then lowers gmin tenfold to 1e-16 S and prints the change of the larger reading as gmin_change, which the row leakage_gmin holds within 1 %, so that the figure is junction leakage and not simulator conductance (design review, finding R7). The check is taken only where the lone off unit below reads more than ten times the current that gmin carries from VDD, 10 x 1e-15 S x VDD (floor_pa, 0.018 pA at 1.8 V). At 27 C and below one off unit reads 2.7 fA to 5.5 fA, all of it gmin current, and at -40 C ngspice does not converge at 1e-16 S, so there the bench prints a plain line that the check was not taken, in place of gmin_change. No row reads gmin_change at those corners. One extracted off unit, biased from IREF with its output following OUT, gives the hand figure: 255 times its OUT current, which the row leakage_hand holds within 20 % of the bench. signoff reads these figures straight from the log, so the bench's post script, `tclsh measure/spec.tcl converged`, checks that no operating point of the run came from ngspice's transient fallback, that the run finished and that the seven figures printed on every run are there once each (Levels of the current DAC tiars_idac, section 2.1), and fails the bench at that corner otherwise. It was added after the crossing study found two such points in this bench (Corner crossings of the current DAC tiars_idac, section 3); its tests in tests/test_spec.tcl feed it a run with no fallback, a fallback before a figure and after the last one, and a log with no analysis or no file, and only the first passes. They also feed it the leakage log at tt, whole, cut and without leakage_hand_error, and only the whole log passes.

The figures of the `make signoff` run of section 3 are listed below. They equal those of the first landing's gates to every digit shown, since with EN low every gate line sits at VDD through an on pfet.

| Figure | ff, 85 C | ff, 125 C |
|---|---|---|
| off_leakage, code 0 and code 8 (nA) | 0.2279 | 5.997 |
| One off unit (pA) | 0.894 | 23.52 |
| 255 off units (nA) | 0.2279 | 5.997 |
| Bench against 255 units | +0.0006 % | +0.0001 % |
| gmin_change | -0.27 % | -0.01 % |

At ff 85 C the leakage is 0.228 nA against the 2 nA limit. The code makes no difference with EN low, since every gate line is then high. At ff 125 C it is 6.0 nA, three times the limit that the specification sets at 85 C, and the stretch row off_leakage_hot prints it. At tt the reading of 1.2 pA moved by -53 % when gmin was lowered in the run of section 8, so it is simulator conductance there. One off unit reads 4.6 fA, under the floor, so the bench now leaves the check out at tt, and no row reads it.

## 5. Settling

benches/idac/settling.sp loads OUT with 1 MOhm parallel with 2 pF and steps the code through levels 0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0, 4, 3 in one transient, one step every 120 us from 10 us. This holds every ordered pair of levels 0 to 3 once and then the step from 4 to 3, which starts from an output clipped above compliance, because level 4 asks for 1.6 V from 1 MOhm. The step into level 4 has no figure. The code source moves in 1 ps and the bits follow through the include's 1 ns low pass.

After the transient the bench writes V(OUT) into settling_out.txt in its run folder, from which the user datasheet plots the slowest of the bench's steps (Datasheet of the current DAC tiars_idac, section 5.3). Writing it moved no figure (section 2).

In each window the final value is the mean of the output over the last 10 us. If the output still moves by more than a tenth of the 0.1 % band over those 10 us, the step prints a line that says so and no figure, and the worst case then fails on the missing step. Otherwise the bench finds the last time that |V(OUT) / V_final - 1| crosses 0.1 % and prints it from the step as settle_FROMtoTO in us.

An ideal source steps from 0 to 700 nA into its own copy of the load at 10 us in the same transient and is measured the same way. By hand it settles in R C ln(dV / band) = 2 us x ln(1000) = 13.82 us, and the bench prints the difference as ideal_error, which the row settling_method holds within 2 %.

The settling times at each corner, from the `make signoff` run of section 3, are listed below. Against the first landing's gates no step moved by more than 0.1 us, and the worst step at each corner is the same.

| Step | tt (us) | ss, -40 C (us) | ff, 125 C (us) | ff, 85 C (us) |
|---|---|---|---|---|
| 0 to 1 | 23.1 | 23.3 | 22.8 | 23.0 |
| 1 to 2 | 22.4 | 22.6 | 22.0 | 22.2 |
| 2 to 3 | 27.2 | 21.6 | 22.0 | 22.5 |
| 3 to 0 | 37.2 | 33.5 | 32.4 | 36.7 |
| 0 to 2 | 22.6 | 23.0 | 22.2 | 22.5 |
| 2 to 1 | 26.2 | 26.4 | 25.7 | 26.0 |
| 1 to 3 | 25.0 | 21.8 | 22.0 | 22.5 |
| 3 to 2 | 26.5 | 25.5 | 25.0 | 26.6 |
| 2 to 0 | 30.6 | 30.6 | 29.7 | 30.4 |
| 0 to 3 | 24.0 | 30.3 | 37.0 | 34.0 |
| 3 to 1 | 31.5 | 29.8 | 28.9 | 31.3 |
| 1 to 0 | 27.1 | 26.9 | 26.3 | 26.8 |
| 4 to 3 | 30.1 | 29.4 | 30.7 | 30.7 |
| Worst | 37.2 (3 to 0) | 33.5 (3 to 0) | 37.0 (0 to 3) | 36.7 (3 to 0) |
| Ideal step | 13.77 (-0.34 %) | 13.77 (-0.34 %) | 13.76 (-0.39 %) | 13.77 (-0.34 %) |

The worst of the bench's steps settles in 37.2 us, 63 us inside the limit. The step from level 4, whose output is clipped, takes 29.4 us to 30.7 us, no longer than the steps among levels 0 to 3. Steps from levels 5 to 8 are not in the bench and settle more slowly. The load alone has a time constant of 2 us, so an ideal source settles from 3 to 0 in 2 us x ln(0.7 / 0.0001) = 17.7 us. The design review traced the time beyond the load's own to the kick that a step couples into VBP (TIARS design review, finding R10), and these runs did not separate it.

## 6. Tests

tests/test_benches.tcl runs the decks on a behavioural DAC in place of the extracted one (tests/cases/ideal_idac.spice), with its inner nodes renamed as signoff renames them, and holds each figure to a hand calculation. The behavioural DAC carries 100 nA x 2^k, falls by 1 % per volt of OUT above 0.5 V, and each off unit leaks 1/255 nS from VDD into OUT (the parameter unit_leak, which the two floor cases set to 19 fS and 21 fS). Its supply carries a decoder of 0.5 uA plus 10 nA for each code step, and 1 pA for each of the ten tie-downs on VSS and on each line that is on. The same file gives a behavioural unit, decoder and tie-down with the same currents. The cases are listed below.

| Test | Hand figure |
|---|---|
| bench_compliance_by_hand | (I(0.1 V) - I(0.9 V)) / I(0.5 V) of the behavioural current at every level |
| bench_compliance_parts_by_hand | the on unit's 0.8 nA and 254 off units' 0.8 nA / 255 over I(0.5 V), and level 0 equal to their sum |
| bench_bias_by_hand | 1.5 uA + 10 nA x k + 10 (k + 2) pA at level k, 1.58001 uA with EN low, the decoder alone, the parts equal to the overhead, V(IREF) 0.4 V, dI(0) / dIREF 0.1, and margins of the S0 and S8 nodes, which are held 0.1 V apart |
| bench_leakage_by_hand | 0.9 nA at both codes, 255 times 3.53 pA, and no change with gmin |
| bench_leakage_floor_under | one off unit at 0.0171 pA, under the 0.018 pA floor: no gmin_change, and the plain line |
| bench_leakage_floor_over | one off unit at 0.0189 pA, over the floor: gmin_change printed, and no plain line |
| bench_settling_by_hand | tau ln(dV / (0.001 V_final)) on each level's own Norton pole, within 2 % at every step, and no figure for the step into level 4 |
| bench_settling_ideal_step | 2 us x ln(1000) within 2 % |
| bench_settling_unsettled | no figure and a message at every step of a DAC with a 200 us lag, and the worst case fails |
| bench_settling_ringing | the last of several band crossings of a ringing output, read again from its waveform, within 0.1 us |
| bench_settling_late_exit | the late exit of an output that has stayed in the band and is kicked at 60 us, read again from its waveform, within 0.1 us |

The ringing case catches a bench that takes the first crossing in place of the last. With `cross=1` in the deck, tried once outside CI on commit f29f693, it read 7.6 us against 32.0 us for the step from 0 to 1. With a slope of 2 % per volt in the behavioural DAC, also tried once then, the compliance case failed.

The tests of the worst case in tests/test_spec.tcl put the larger compliance at level 2 and then at level 6, the slower settling step early and then last in the step order, a tie, the step from 4 to 3 at 100.001 us and 99.999 us, an overhead of 3.001 uA and 2.999 uA with EN low, and the larger parts difference at level 0 and then with EN low. They also feed a missing, repeated, garbled and unknown case, a step that still moves and so has no figure, a compliance log in which ngspice refused to divide by a zero current at 0.5 V, a case after ngspice's transient fallback, an empty and an absent log, a figure of no bench, and real compliance, bias and settling logs cut, without their end line or with a compliance, overhead or settling time turned negative (Levels of the current DAC tiars_idac, section 2.1), each of which must fail. A compliance change, overhead or settling time of zero passes, and one of -1e-9 fails. tests/test_coupling.tcl holds measure/coupling_ac.tcl to 80 fF less 30 fF against 50 fF, passes a share 14.98 % off on either side and fails 15.02 %, and fails runs given in the wrong order, a garbled, missing, repeated or negative figure, a run cut or without its end line, an absent log and a netlist with no subcircuit.

## 7. Planted faults

The two planted faults below change the layout and the schematic alike, so that DRC and LVS pass and only a bench of this datasheet can catch them. Both are caught in the CI run named in section 8.

| Fault | Change | Caught by |
|---|---|---|
| short_switch | the unit's switch drawn 0.15 um long in place of 0.5 um, in the unit and the dummy | off_leakage |
| tiedown_on | every antenna tie-down with its gate on its drain in place of VDD | bias_overhead |

Outside CI, on patched copies of commit f29f693, short_switch passed DRC of every cell that `make top` builds and the match of `signoff extract` on the unit and the dummy, and tiedown_on passed DRC and LVS of every cell that `make top` builds. In the CI run of that commit short_switch read 313 nA at ff 85 C and tiedown_on 1,298 uA at tt. The compliance and settling rows have no planted fault yet. A cascode removed from the unit or a switch exchanged with its cascode in both views was simulated on the unit schematic outside CI, and neither moves compliance past 0.03 %, because the 40 um mirror alone holds the current.

## 8. Runs

The figures in sections 2 to 5 come from `make signoff` on the working tree of the commit that brought the high-Vt decoder gates, run on six cores (`taskset -c 2-7`), except where a section names a later run.

### 8.1 CI time

The whole `.ci/run` of a clean clone of commit d838f17, with an empty HOME on two cores (`taskset -c 0,1`), passed in 24 min 27 s. Its time is listed below, from the time stamps of its log and the times of its run folders.

| Step | Wall time | Work |
|---|---|---|
| apt packages, `make tools` | 2 s | |
| layout and the three extractions, one at a time | 19 s | |
| inputs of the tests on two workers | 4 min 24 s | gradient 186 s with its extraction, decoder loads 67 s, smoke 65 s, coupling 21 s, checks 11 s, venv 11 s, original 2 s |
| test files on two workers | 2 min 9 s | 457 tests, about 270 s on one core (mc_unit 50 s, decoder 48 s, benches 41 s, array 25 s, gate_study 19 s) |
| sign-off: lock, rebuilt, DRC, LVS, extraction | 29 s | DRC 29 s, LVS 23 s and extraction 22 s side by side |
| sign-off: spec group | 11 min 16 s | 1,302 s of runs on two workers, listed below |
| sign-off: planted faults | 6 min 17 s | k7_widened 297 s, its 40 samples one after another, the other eleven 1 s to 36 s each |

The runs of the spec group are listed below in seconds of one core, each bench at its corners and samples.

| Bench | tt | ss, -40 C | ff, 125 C | ff, 85 C | 40 samples at tt | Sum |
|---|---|---|---|---|---|---|
| settling | 145 | 145 | 125 | 124 | | 539 |
| levels | 7 | 9 | 6 | 8 | 285 | 315 |
| compliance | 57 | 109 | 68 | | | 234 |
| drift | 66 | | | | | 66 |
| levels_direct | 55 | | | | | 55 |
| bias | 10 | 18 | 10 | 11 | | 49 |
| unit (and at 1.62 V) | 0 | 1 (1) | 1 (2) | 0 | 18 | 23 |
| decoder | 3 | 2 | 3 | 2 | | 10 |
| leakage | | | 5 | 5 | | 10 |
| rxhp, mim, pnp | 0 to 1 | 0 to 1 | 0 to 1 | | | 1 |

The run of commit 41fc9ec, the same clone and cores with the earlier `make test`, took 17 min 9 s for the sign-off (spec group 687 s, faults 342 s), and its `make test` stopped after 13 min 7 s at the gradient bench, which the high-Vt gates had broken (Current DAC tiars_idac, section 2). Its inputs of the tests ran one at a time, the gradient bench alone for 8 min 16 s, and its test files took 4 min 30 s on one core when run one at a time afterwards. The changes below brought `.ci/run` from about 35 minutes to 24 min 27 s. No row, corner, sample or fault was dropped.

| Change | Effect |
|---|---|
| the inputs of `make test` and its test files on WORKERS processes (`make -j`, `tclsh tests/run.tcl -jobs`) | about 17 min 40 s of `make test` to 6 min 52 s |
| one polynomial source for the gradient shift of each unit, so that source stepping finds each operating point | the gradient run from 8 min 16 s to 2 min 58 s, and every figure as before |
| the drift bench without itl1=1000 | 207 s to 66 s, all 96 currents alike to ten digits (Levels of the current DAC tiars_idac, section 10) |
| the direct comparison in the post of signoff's levels_direct run, and `make direct` left out of `make test` | the bench runs once, 66 s of `make test` saved |
| the compliance sweeps started at 0.5 V (section 2) | 169 s to 234 s of runs, for the convergence on the RC extraction |

The next commits started the longest work first, k7_widened at the head of the fault list and the gradient bench at the head of the test inputs. The clean-clone run of commit 71b8289 then passed in 19 min 17 s: `make test` 4 min 49 s (494 tests), the spec group 592 s and the planted faults 276 s, with k7_widened beside the other eleven. The run of the same tree after the folder move passed in 19 min 49 s, with a spec group of 607 s.

The spec group took 687 s, 676 s and 592 s in the three runs above. The last two ran the same decks, and their runs added up to 1,302 s and 1,150 s of one core, the settling runs alone to 539 s and 467 s, so the speed of the machine itself moved by about 13 % from one run to the next. Its time is the sum of its runs over two workers, and each run's wall time equals its CPU time on idle cores. The steal time of the two cores, read from /proc/stat around the sign-off of d838f17, was 0.8 %. The order of the runs sets the tail: in the run of 41fc9ec the 207 s drift run started last, at 06:49:36, and ended the group alone on one core. The logs of the runs that took 1,474 s and 752 s were not kept, so which cause applied there was not found. A change of that size needs a second load on the same two cores or another run order, and the runs measured here show neither.
