<!-- ------------------------------------------------------------------------------
     benches.md    DAC compliance, bias, leakage and settling datasheet
     ------------------------------------------------------------------------------ -->

# Compliance, bias, leakage and settling of the current DAC tiars_idac

## 1. Design

The benches in this datasheet run the capacitance extraction of tiars_idac, as the levels bench does (Levels of the current DAC tiars_idac, section 3). Each loads the netlist once and steps the code by `alter` on the four IDACNO sources, never by `reset`, and each sets `.option klu`, gmin 1e-15 S, reltol 1e-5 and abstol 1e-15 A. IREF is an ideal sink of 1 uA and VDD is 1.8 V at every corner. Where a bench prints one figure for each case, `tclsh scripts/spec.tcl worst FIGURE LOG` runs as its post script and prints the case of largest magnitude as FIGURE_worst, which the row judges.

The rows are listed below. The first four are the specification's and the other three are the project's own, all binding.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| compliance | compliance.compliance_worst | at most 1 % | tt, ss_cold, ff_hot |
| bias_overhead | bias.overhead_worst | at most 3 uA | tt |
| off_leakage | leakage.off_leakage | at most 2 nA | ff_85 |
| settling | settling.settle_worst | at most 100 us | all four |
| dac_mirror_margin | bias.mirror_margin | at least 0.05 V | all four |
| dac_cascode_margin | bias.cascode_margin | at least 0 V | all four |
| leakage_gmin | leakage.gmin_change | within 1 % | ff_85 |

The corners are those of the locked specification: tt at 27 C, ss at -40 C with res and cap high, ff at 125 C with res and cap low, and ff at 85 C.

## 2. Compliance

benches/compliance.sp sweeps OUT from 0.1 V to 0.9 V in steps of 50 mV at each of the nine levels and prints compliance_k0 to compliance_k8, the change (I max - I min) / I(0.5 V) in percent. The current falls steadily as Vout rises at every level and corner, so the extremes lie at the ends of the sweep, and `make signoff` on the working tree just before commit f29f693, with the sweep in 20 mV steps, gave the same figures to the digits shown.

The table below lists the change at each level.

| Level | tt (%) | ss, -40 C (%) | ff, 125 C (%) |
|---|---|---|---|
| 0 | 0.0380 | 0.0913 | 0.0309 |
| 1 | 0.0376 | 0.0912 | 0.0271 |
| 2 | 0.0374 | 0.0911 | 0.0252 |
| 4 | 0.0372 | 0.0910 | 0.0238 |
| 8 | 0.0371 | 0.0910 | 0.0233 |
| Worst | 0.0380 (level 0) | 0.0913 (level 0) | 0.0309 (level 0) |

The worst is 0.091 % at ss -40 C, a tenth of the limit. In the run of section 8 the unit bench reads 0.037 %, 0.091 % and 0.023 % for one unit at the three corners (Unit current source tiars_unit_cs). At ff 125 C level 0 reads 0.031 % against 0.023 % at level 8. The junction leakage of the 254 off OUT drains, which grows with the reverse voltage across them, would give that trend, but no run has separated it.

## 3. Bias

benches/bias.sp prints the overhead I(VDD) - I(OUT) in uA at each level (overhead_k0 to overhead_k8) and with EN low (overhead_off), all at Vout 0.5 V. The overhead holds the 1 uA of the reference, which flows from VDD through the ten reference units into the IREF sink, and every leakage from VDD to VSS. With the code at level 8 and Vout at 0.9 V, where the stack has least headroom, the bench also prints the margin of the S0 unit's drain-side mirror device and of its cascode, each its Vsd less its vdsat. Two replica devices copy the unit's node voltages through ideal buffers so that the model reports vdsat at the unit's bias, because the extracted devices are renumbered and cannot be probed by name. It prints V(IREF) at level 0 and the change of I(0) over a 5 % step of the sink.

The figures at each corner are listed below.

| Figure | tt | ss, -40 C | ff, 125 C | ff, 85 C |
|---|---|---|---|---|
| Overhead, worst (uA) | 1.006 (level 7) | 1.000 (level 7) | 3.763 (level 7) | 1.690 (level 7) |
| Overhead, EN low (uA) | 1.001 | 1.000 | 1.411 | 1.101 |
| Drain-side mirror margin (V) | 0.162 | 0.086 | 0.233 | 0.218 |
| Cascode margin (V) | 0.244 | 0.365 | 0.097 | 0.150 |
| V(IREF) (V) | 0.386 | 0.326 | 0.499 | 0.463 |
| dI(0) / dIREF | 0.09998 | 0.09995 | 0.10000 | 0.09999 |

The bias row is met at tt with 1.006 uA, and the margins hold at every corner with the least, 0.086 V, at the mirror at ss -40 C. They agree with the unit bench's margins of the run of section 8 to the digits shown. The external sink must work with its pin at 0.326 V, the lowest V(IREF) of the binding corners. At 1.62 V supply the plan's probe put it at 0.146 V at ss -40 C, and the crossing study of the DAC, which would state the floor there, is still open in signoff/pending.

At ff 125 C the overhead rises from 2.72 uA at level 0 to 3.76 uA at level 7, falls to 3.23 uA at level 8, and is 1.41 uA with EN low. This is over the 3 uA that the specification sets at tt only. Its source has not been traced. The stretch row bias_overhead_hot prints it, and signoff reports it as a missed stretch row.

The bench `wiring` reads the extracted wiring capacitance between OUT and IREF from the netlist that signoff simulates (`tclsh scripts/coupling.tcl $SIGNOFF_NETLIST OUT IREF out_iref_ff`), 56.14 fF. The device capacitance of the 255 cascodes adds to it (design review, finding R10).

## 4. Off-state leakage

benches/leakage.sp holds EN low with the code at level 8 and OUT at 0.9 V and prints the magnitude of the OUT current in nA as off_leakage. It then lowers gmin tenfold to 1e-16 S and prints the change of the reading as gmin_change, which the row leakage_gmin holds within 1 %, so that the figure is junction leakage and not simulator conductance (design review, finding R7).

At ff 85 C the leakage is 0.228 nA, against the 2 nA limit, and it moves by -0.27 % when gmin is lowered. The design review read about 1.2 pA per switch with its drain junction on the schematic, 0.31 nA for all 255.

## 5. Settling

benches/settling.sp loads OUT with 1 MOhm parallel with 2 pF and steps the code through levels 0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0, which holds every ordered pair of levels 0 to 3 once. Only IDACNO[1] and IDACNO[0] move, with 1 ns edges, and each level is held for a window of 120 us. The final value of each level comes from its operating point, taken before the transient. In each window the bench finds the last time that |V(OUT) / V_final - 1| crosses 0.1 % and prints it from the step as settle_FROMtoTO in us. A window that still ends outside the band has no last crossing and reads as the whole 120 us, above the limit. The levels above 3 would drive 1 MOhm past the 0.9 V compliance limit.

The settling times at each corner are listed below.

| Step | tt (us) | ss, -40 C (us) | ff, 125 C (us) | ff, 85 C (us) |
|---|---|---|---|---|
| 0 to 1 | 23.1 | 23.3 | 22.8 | 23.0 |
| 1 to 2 | 22.4 | 22.6 | 22.0 | 22.2 |
| 2 to 3 | 27.2 | 21.6 | 22.0 | 22.5 |
| 3 to 0 | 40.9 | 33.6 | 32.4 | 37.2 |
| 0 to 2 | 22.6 | 23.0 | 22.2 | 22.5 |
| 2 to 1 | 26.4 | 26.4 | 25.7 | 26.1 |
| 1 to 3 | 25.0 | 21.8 | 22.0 | 22.5 |
| 3 to 2 | 26.9 | 25.5 | 25.0 | 26.7 |
| 2 to 0 | 31.2 | 30.7 | 29.7 | 30.5 |
| 0 to 3 | 24.0 | 29.9 | 37.0 | 34.0 |
| 3 to 1 | 32.3 | 29.8 | 28.9 | 31.4 |
| 1 to 0 | 27.7 | 26.9 | 26.3 | 26.8 |
| Worst | 40.9 (3 to 0) | 33.6 (3 to 0) | 37.0 (0 to 3) | 37.2 (3 to 0) |

The worst step settles in 40.9 us, 59 us inside the limit. The load alone has a time constant of 2 us, so an ideal source settles from 3 to 0 in 2 us x ln(0.7 / 0.0001) = 17.7 us. The design review traced the time beyond the load's own to the kick that a step couples into VBP (TIARS design review, finding R10), and these runs did not separate it.

## 6. Tests

tests/test_benches.tcl runs the four decks on a behavioural DAC in place of the extracted one (tests/cases/ideal_idac.spice), with its inner nodes renamed as signoff renames them, and holds each figure to a hand calculation. The behavioural DAC carries 100 nA x 2^k, falls by 1 % per volt of OUT above 0.5 V, draws 0.5 uA plus 10 nA for each code step from the supply and leaks 1 nS from OUT with EN low. The cases are listed below.

| Test | Hand figure |
|---|---|
| bench_compliance_by_hand | 0.8 % at every level |
| bench_bias_by_hand | 1.5 uA + 10 nA x k at level k, 1.5805 uA with EN low, V(IREF) 0.4 V, dI(0) / dIREF 0.1 |
| bench_leakage_by_hand | 0.9 nA, and no change with gmin |
| bench_settling_by_hand | tau ln(dV / (0.001 V_final)) on each level's own Norton pole, within 2 % at every step |
| bench_settling_unsettled | 120 us at every step of a DAC with a 200 us lag |
| bench_settling_ringing | the last of several band crossings of a ringing output, read again from its waveform, within 0.1 us |

The ringing case catches a bench that takes the first crossing in place of the last. With `cross=1` in the deck, tried once outside CI, it read 7.6 us against 32.0 us for the step from 0 to 1. With a slope of 2 % per volt in the behavioural DAC, also tried once, the compliance case failed at 1.6 %.

The tests of the worst case in tests/test_spec.tcl put the larger compliance at level 2 and then at level 6, the slower settling step first and then last in the step order, a tie, and an overhead of 3.001 uA and 2.999 uA with EN low. They also feed a missing, repeated, garbled and unknown case, a case after ngspice's transient fallback, an empty and an absent log, and a figure of no bench, each of which must fail.

## 7. Planted faults

The two planted faults below change the layout and the schematic alike, so that DRC and LVS pass and only a bench of this datasheet can catch them. Both are caught in the CI run named in section 8.

| Fault | Change | Caught by |
|---|---|---|
| short_switch | the unit's switch drawn 0.15 um long in place of 0.5 um, in the unit and the dummy | off_leakage, 313 nA at ff 85 C |
| tiedown_on | every antenna tie-down with its gate on its drain in place of VDD | bias_overhead, 1,298 uA at tt |

The figures in the table come from the faults group of the CI run named in section 8. Outside CI, on patched copies, short_switch passed DRC of every cell that `make top` builds and the match of `signoff extract` on the unit and the dummy, and tiedown_on passed DRC and LVS of every cell that `make top` builds. The compliance and settling rows have no planted fault yet. A cascode removed from the unit or a switch exchanged with its cascode in both views was simulated on the unit schematic outside CI, and neither moves compliance past 0.03 %, because the 40 um mirror alone holds the current.

## 8. Runs

The figures in sections 2 to 5 and 7 come from `.ci/run` on a clean clone of commit f29f693, which brought these benches, run with an empty HOME on two cores (`taskset -c 0,1`). The hand figures of section 6 come from `make test` in the same run. The whole `.ci/run` took 19 min 17 s, and each bench run took the times below.

| Bench | One run |
|---|---|
| compliance | 26 s at tt, 80 s at ss -40 C, 32 s at ff 125 C |
| bias | 7 s to 11 s |
| leakage | 5 s |
| settling | 60 s to 83 s |
