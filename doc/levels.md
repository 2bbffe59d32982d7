<!-- ------------------------------------------------------------------------------
     levels.md    DAC levels and ratio error datasheet
     ------------------------------------------------------------------------------ -->

# Levels of the current DAC tiars_idac

## 1. Design

The code IDACNO = k selects I(k) = 100 nA x 2^k for k = 0 to 8, and codes 9 to 15 select level 8. The DAC is thermometer coded: level k turns on the segments S0 to Sk, so every level holds the units of all levels below it. Level k therefore carries 2^k units, except level 8, which carries 255 units and not 256. Its ratio is 1/256 = 0.39 % low by design. Ten reference units share the 1 uA that the external sink draws from IREF, so one unit, and level 0, carries IREF / 10 = 100 nA.

Each ratio row holds the ratio error of one level against level 0,

    ratio_error_k = I(k) / (2^k I(0)) - 1,

to within 3 % as the magnitude of the mean plus 3 sigma of 40 fixed-seed mismatch samples at tt, 27 C and Vout 0.5 V. Because level k contains the unit of level 0, its ratio error has a sigma of sigma_u x sqrt(1 - 2^-k) for k up to 7, and sigma_u x sqrt(254/255) at level 8, where sigma_u is the relative mismatch of one unit.

## 2. Levels bench

benches/idac/levels.sp runs the extracted tiars_idac under the conditions below.

| Setting | Value |
|---|---|
| IREF | ideal sink of 1 uA |
| OUT | held at 0.5 V |
| EN | at VDD |
| Codes | IDACNO = 0 to 8, one operating point each |
| Options | klu, gmin 1e-15 S, reltol 1e-5, abstol 1e-15 A |

The netlist is set up once, and the code steps by `alter vcode dc = K` on the code source of the shared include benches/idac/code.inc, which four behavioural sources turn into the IDACNO bits, never by `reset` or `alterparam`, which would set every model instance up again. Moving the bench from four bit sources to the include left every figure of the ratio rows and of `make smoke` unchanged in the runs of commit 1dc849c. gmin stays at 1e-15 S because at the default 1e-12 S the 254 off units add 0.33 nA to level 0 at ff 85 C (TIARS design review, finding R7). The bench prints the raw current of each level as i_0 to i_8 in A, and the gain from IREF to I(0) as iref_gain.

measure/spec.tcl runs as the bench's post script (`tclsh measure/spec.tcl levels $SIGNOFF_DIR/run.log`), so signoff judges the figures it prints. It reads the raw currents from the run's log and prints the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| ratio_error_k1 to ratio_error_k8 | % | I(k) / (2^k I(0)) - 1 |
| ratio_error_worst | % | the error of largest magnitude among levels 1 to 8, with its sign |
| worst_level | | the level of that error; a tie goes to the lower level |
| level0_na | nA | I(0) |

The script prints no figure and exits 1 when the log did not finish (section 2.1), when a level is missing or printed twice, when a value is not a number or names no level of the DAC, when any level's current is zero or negative, and when ngspice took a level's operating point from its transient fallback (section 3). Its 25 tests in tests/test_spec.tcl run in `make test`. One computes the level-8 error from ideal unit currents by hand, 255/256 - 1 = -0.390625 %, and holds the script to it within 0.001 %. Another recomputes every ratio of a real sample's log. The worst-level tests put the larger error at level 2 and then at level 6, with either sign, and the limit tests put level 4 at 3.001 % and 2.999 %.

### 2.1 Log checks

Every script that reads a bench's log refuses one that lacks the line below, which ngspice prints once a batch run has finished its control block. These are the spec script in each of its four commands (levels, worst, drift and converged), measure/direct.tcl, measure/levels_smoke.tcl, measure/rc_compare.tcl, measure/coupling_ac.tcl and measure/gradient.tcl.

    Note: Simulation executed from .control section

The line ends every bench log of the runs that these scripts read, and it is missing from a log that was cut short. A cut inside the last digit of a figure otherwise leaves a number that still parses, such as 2.5498721208e-0 for a level of 25.5 uA, and a cut between two analyses leaves the figures printed so far. In a deck run once outside CI whose operating point failed, ngspice-45 went on through the control block, left the line out and exited with code 1. The levels smoke check also reads signoff's summary of a run, which holds no line of ngspice's, and there requires signoff's closing line, which starts with "Not a sign-off.". The gate study (Primitive cells, section 6.3) reads the logs of its own decks, which end with `quit` and so without the line, and requires every figure it reads instead.

A figure that cannot be negative is refused with a message that names it. Every other figure that these scripts read carries a sign, among them the ratio errors, the drift, ideal_error, parts_error, the hand errors, gmin_change, V(IREF), the EN-low current of the smoke check and, in measure/rc_compare.tcl, the off leakage. The figures that cannot be negative are listed below.

| Figure | Read by | Sign |
|---|---|---|
| i_0 to i_8, level currents into OUT | spec.tcl levels, direct.tcl, rc_compare.tcl | positive |
| i_K_tN and i_on_tN, level and on unit currents into OUT | spec.tcl drift | positive |
| i_off_tN, the off unit's leakage into OUT | spec.tcl drift | not negative |
| i_level0 to i_level8 | levels_smoke.tcl | positive |
| direct_i_0 to direct_i_8 | direct.tcl | positive |
| compliance_k0 to compliance_k8, the compliance change | spec.tcl worst, rc_compare.tcl | not negative |
| overhead_k0 to overhead_k8 and overhead_off | spec.tcl worst, rc_compare.tcl | not negative |
| settle_FROMtoTO, settling times | spec.tcl worst, rc_compare.tcl | not negative |

The leakage bench's figures are read by signoff straight from its log, so its post script, spec.tcl converged, is given the seven figures that the bench prints on every run (off_leakage_k0, off_leakage_k8, off_leakage, off_unit_pa, leakage_hand, leakage_hand_error and floor_pa) and refuses a log in which one is missing, repeated or not a number. gmin_change is not among them, because the bench prints it only above the floor (Compliance, bias, leakage and settling of the current DAC tiars_idac, section 4).

The tests of these checks feed each script logs of its benches, real ones where the project holds them, whole and cut inside the last digit of a figure, before the last analysis where a log has more than one, and without the end line, and logs with one figure that cannot be negative turned negative. Every whole log passes and every other fails. tests/cases/cut_cases.tcl writes the cut and turned copies, and tests/cases/rc_compare_cases.tcl those of the RC comparison. The new whole logs of the compliance, bias, settling, leakage and levels smoke benches come from `signoff sim` at tt on the working tree of the commit that brought these checks. The hand-written cases, and the hand-cut excerpts of real logs, were given the end line, which is the last line of every bench log, so that each still tests its own fault.

## 3. Extraction and simulation cost

The ratio rows are judged on the capacitance extraction of tiars_idac (`extraction = "c"` in signoff/idac.toml). The extraction with wire resistance costs about ten times as much per run and gives the same levels, and the two runs are compared in every `make test`. The figures below were measured on this machine with one ngspice thread per run, and the nodes are the distinct net names on the devices, resistors and capacitors of each netlist.

| Extraction | Nodes | Resistors | Capacitors | One run, nine levels |
|---|---|---|---|---|
| capacitance | 850 | 0 | 2,760 | 10.4 s |
| capacitance and wire resistance | 6,242 | 36,764 | 10,677 | 1 min 55 s (nine levels and EN low) |

The capacitance figure is the ngspice run of sample 1 of the ratio rows from `make signoff` on commit c8b9dc1, run again alone with `taskset -c 4`. The RC figure is the levels smoke deck of `make smoke` at tt (build/smoke/rc/spec/levels_smoke/tt/run.sp), run alone the same way. About 11 s of the RC run is setup and the rest is some 700 Newton iterations, each dominated by the KLU factorisation. Levels 3 and 7 also fall into gmin stepping. With wire resistance the 40 samples of the ratio rows would take some 75 core-minutes, and signoff runs the 40 samples of the planted fault k7_widened again on one core, so CI could not end within 60 minutes. With the capacitance extraction, `.ci/run` on a clean clone of commit c8b9dc1, which brought the levels bench, took 16 min 45 s on two cores, 230 s of it in the spec group and 421 s in the faults group.

`make smoke` runs the levels smoke bench at tt on both extractions, each in its own folder, and measure/levels_smoke.tcl holds every level of the RC run within 0.01 % of the capacitance run and the EN-low current within 1 pA. In the run of `make test` on this commit the largest difference was 0.00037 % (level 1), and the EN-low currents differed by 0.0014 pA. The review of the change (TIARS design review, section 4) found the VDD drop across the array to be 211 uV to 223 uV and every DC row and the settling steps to agree between the extractions where the RC runs converged. It also found that with wire resistance at ss -40 C and Vout 0.1 V ngspice falls back to a transient operating point and prints a level 3 of 5.0 uA with only a note. The spec script and the smoke check therefore refuse any level that comes from that fallback.

### 3.1 RC extraction at the row corners

studies/rc_corners.toml runs the levels, compliance, leakage and bias benches at the four row corners (tt, ss -40 C, ff 125 C and ff 85 C) on both extractions, one sample each, outside CI. Without a shunt the RC extraction finds no operating point at ss -40 C and Vout 0.1 V (section 3), so both extractions run with `.option rshunt=1e14`, which puts 1e14 Ohm from every node to ground. At 1e15 Ohm the levels still fell back, and at 1e13 Ohm the shunts biased OUT by about 90 pA (TIARS design review, finding X5). The study's long copies of the compliance and settling benches allow a run more time than the sign-off benches do, and the compliance runs use the long copy at every corner. Two further studies run what the shunts of 1e14 Ohm would mask. studies/rc_shunt.toml runs the leakage bench at 1e15 Ohm, which converges at Vout 0.9 V, and studies/rc_settling.toml runs the settling bench at tt and ss -40 C without a shunt, where both extractions converge. At ss -40 C the RC run finds its first operating point by dynamic gmin stepping.

The commands below were run on the working tree of commit d838f17 with the changes of this section, on this machine with one ngspice thread a run. The compliance run at ss -40 C on the RC extraction takes the iteration limits of the study's newton variable, as described below.

```
signoff sim studies/rc_corners.toml levels bias --corner tt,ss_cold,ff_hot,ff_85 \
    --samples 0 -j 1 -D extraction=c --out build/rc_corners/c         (and -D extraction=rc, --out build/rc_corners/rc)
signoff sim studies/rc_corners.toml leakage --corner tt,ss_cold --samples 0 -j 1 \
    -D extraction=c --out build/rc_corners/c_leak     (and -D extraction=rc, --out build/rc_corners/rc_leak)
signoff sim studies/rc_shunt.toml leakage --corner ff_hot,ff_85 --samples 0 -j 1 \
    -D extraction=c --out build/rc_shunt/c            (and -D extraction=rc, --out build/rc_shunt/rc)
signoff sim studies/rc_corners.toml compliance_long --corner tt,ff_hot,ff_85 --samples 0 -j 1 \
    -D extraction=c --out build/rc_corners/c_long
signoff sim studies/rc_corners.toml compliance_long --corner ss_cold --samples 0 \
    -D extraction=c --out build/rc_corners/c_split
signoff sim studies/rc_corners.toml compliance_long --corner tt --samples 0 \
    -D extraction=rc --out build/rc_corners/rc_long_tt   (and ff_hot, ff_85 in rc_long_ff_hot, rc_long_ff_85)
signoff sim studies/rc_corners.toml compliance_long --corner ss_cold --samples 0 \
    -D extraction=rc -D newton="itl1=1000 itl2=1000" --out build/rc_corners/rc_itl
signoff sim studies/rc_settling.toml settling_long --corner tt --samples 0 \
    -D extraction=c --out build/rc_settling/c          (and -D extraction=rc, --out build/rc_settling/rc)
cd build && tclsh ../measure/rc_compare.tcl \
    rc_corners/c:rc_corners/c_leak:rc_shunt/c:rc_corners/c_long:rc_settling/c \
    rc_corners/rc:rc_corners/rc_leak:rc_shunt/rc:rc_corners/rc_long_tt:rc_corners/rc_long_ff_hot:rc_corners/rc_long_ff_85:rc_settling/rc \
    levels tt levels ss_cold levels ff_hot levels ff_85 \
    compliance_long tt compliance_long ff_hot compliance_long ff_85 \
    leakage tt leakage ss_cold leakage ff_hot leakage ff_85 \
    bias tt bias ss_cold bias ff_hot bias ff_85 settling_long tt
```

The comparison at ss -40 C of the compliance bench takes the capacitance run build/rc_corners/c_split and the RC run build/rc_corners/rc_itl. The settling bench at ss -40 C was run and compared on the working tree of commit a2ed1bd, whose benches and cells are those of d838f17 apart from the comparison script's rules:

```
signoff sim studies/rc_settling.toml settling_long --corner ss_cold --samples 0 \
    -D extraction=c --out build/rc_settling/c_ss       (and -D extraction=rc, --out build/rc_settling/rc_ss)
tclsh measure/rc_compare.tcl build/rc_settling/c_ss build/rc_settling/rc_ss settling_long ss_cold
```

measure/rc_compare.tcl holds each figure of the RC run to the capacitance run by the rules below. A relative rule is in percent of the capacitance run's figure, and the compliance rule in points of %, the unit of both figures.

| Figure | Corners | Rule |
|---|---|---|
| i_0 to i_8 | every | within 0.01 % |
| compliance_k0 to compliance_k8 | every | within 0.01 |
| off_leakage, off_leakage_k0, off_leakage_k8 | tt, ss -40 C | within 7.425 pA (section 3.2) |
| off_leakage, off_leakage_k0, off_leakage_k8 | ff 125 C, ff 85 C | within 2 % |
| overhead_k0 to overhead_k8, overhead_off | every | within 2 % |
| vref | every | within 1 mV |
| settle_FROMtoTO, tight_FROMtoTO | every | within 1 us |

A bench corner whose log is missing or did not finish, lacks a figure, repeats one, holds a figure that is not a number or is negative where it cannot be (section 2.1), or took any operating point from the transient fallback fails and is not compared. At tt and ss -40 C the comparison prints a note under the leakage lines that the off leakage there is the shunts' current at the simulator's floor. Its 42 tests are in tests/test_rc_compare.tcl, and the case logs are written by tests/cases/rc_compare_cases.tcl.

The largest difference of each bench at each corner is listed below, from the comparison of the 16 bench corners that every run completed. The differences are the RC run less the capacitance run, relative for the currents and the overhead, in points of % for the compliance, and in pA or us where the rule is absolute.

| Figure | tt | ss, -40 C | ff, 125 C | ff, 85 C |
|---|---|---|---|---|
| Level current | -0.0012 % (i_0) | -0.0012 % (i_0) | -0.0025 % (i_0) | -0.0025 % (i_0) |
| Compliance | +0.0048 (level 0) | +0.0048 (level 0), levels 0 to 2 only | +0.0030 (level 0) | +0.0034 (level 0) |
| Off leakage | +5.128 pA (k0) | +5.119 pA (k8) | -0.0091 % (k8) | -0.230 % (k8) |
| Overhead | +0.0070 % (EN low) | +0.0070 % (EN low) | +0.0069 % (EN low) | +0.0071 % (EN low) |
| V(IREF) | -0.15 mV | -0.15 mV | -0.15 mV | -0.15 mV |
| Settling, 0.1 % | -0.025 us (2 to 3) | +0.102 us (0 to 3) | | |
| Settling, 0.08 % | -0.034 us (2 to 3) | +0.030 us (0 to 3) | | |

The script compared 145 figures in the first comparison and 26 settling figures at ss -40 C in the second, and every one met its rule. The worst, at 0.69 of its bound, is the off leakage at tt. The off leakage at ff 125 C and ff 85 C comes from the runs at 1e15 Ohm, and the settling from the runs without a shunt. The compliance bench at ss -40 C on the RC extraction is the one case that does not converge. It is not in the comparison, and its figures were read from the logs by hand.

The compliance bench at ss -40 C was tried five times on the RC extraction with shunts of 1e14 Ohm. The first attempt ran on the working tree just before commit d838f17, with a single sweep from 0.9 V down to 0.1 V at each level. The other four ran the bench of d838f17, which finds each level at 0.5 V and sweeps from there up to 0.9 V and then down to 0.1 V. The attempts are listed below.

| Attempt | Options beyond the shunt | Result |
|---|---|---|
| 1, downward sweep | none | levels 0 to 2 converged; at levels 3 and 4 gmin and source stepping failed at 0.9 V and the transient fallback read 99.99 %; stopped after about 75 min |
| 2, split sweep (build/rc_corners/rc_long) | none | levels 0 and 1 converged; at level 2 the second point of the upward sweep, 0.55 V, fell back to a transient operating point; stopped after 12 min |
| 3, split sweep (build/rc_corners/rc_itl) | itl1=1000 itl2=1000 | levels 0 to 2 converged, each sweep point by Newton alone; at level 3 the operating point at 0.5 V failed dynamic and true gmin stepping, and 100 min after its start the run was in source stepping |
| 4, split sweep (build/rc_corners/rc_steps) | itl1=1000 itl2=1000 gminsteps=100 srcsteps=100 | levels 0 to 2 converged; at level 3 the point at 0.5 V converged by gmin stepping and the point at 0.55 V fell back to a transient operating point, so level 3 is void |
| 5, split sweep (build/rc_corners/rc_13, on the tree of commit 6254964) | itl1=1000 itl2=1000, and rshunt=1e13, which did not take | the first operating point, level 0 at 0.5 V, failed dynamic gmin stepping and was still in true gmin stepping 70 min after its start; stopped |

Where they converged, the attempts agree with one another to every printed digit. The figures of the converged levels are listed below against the capacitance run (build/rc_corners/c_split), which converged at every level without the further options.

| Level | Capacitance | RC | RC - C |
|---|---|---|---|
| 0 | 0.099679 | 0.104471 | +0.0048 |
| 1 | 0.095318 | 0.097719 | +0.0024 |
| 2 | 0.093167 | 0.094368 | +0.0012 |

The void level 3 of attempt 4 read 0.092667 against 0.092054, +0.0006. Levels 3 to 8 at ss -40 C on the RC extraction therefore stay open, and they stand in the row tiars:signoff:rc_corners of signoff/pending. The newton variable of studies/rc_corners.toml sets only iteration limits, and the attempts with and without it read levels 0 to 2 alike. Attempt 5 was meant to run with shunts of 1e13 Ohm, given as a second rshunt on the study's option line. A deck of one current source into one capacitor showed afterwards that ngspice keeps the first rshunt of a line, so attempt 5 ran with the options of attempt 3. It failed at level 0, where attempt 3 had converged, so the operating point at ss -40 C on the RC extraction does not converge reliably even where it once did. A run with shunts of 1e13 Ohm has not been made.

The RC runs took about 1 min (leakage, bias) to 37 min (settling at tt) on one core each, up to four at a time on this machine. The compliance runs took about 13 min at tt and 27 min and 30 min at ff 125 C and ff 85 C. The settling run at ss -40 C took 45 min on the RC extraction and 2 min on the capacitance extraction, one core each.

### 3.2 Off leakage at the simulator's floor on the RC study

At tt and ss -40 C one off unit leaks 0.040 pA and 0.042 pA, and the whole DAC reads 8.0 pA and 8.5 pA on the capacitance extraction and 13.1 pA and 13.6 pA on the RC extraction with the shunts of 1e14 Ohm. These readings are the shunts' own current, not junction leakage, so a relative rule cannot judge them. Each shunt on a node at OUT's 0.9 V draws 0.9 V / 1e14 Ohm = 9 fA from OUT. With EN low the source node of each unit's cascode also sits at OUT's potential (0.899997 V at tt and code 0 in the capacitance run, read from a copy of its deck), so its shunt draws from OUT as well. The nodes counted in the extracted netlists of the leakage runs are listed below.

| Netlist | OUT nodes | Cascode source nodes | At OUT's potential | Shunt current at 0.9 V |
|---|---|---|---|---|
| capacitance | 1 | 255 | 256 | 2.304 pA |
| capacitance and wire resistance | 315 | 510 | 825 | 7.425 pA |

The RC netlist splits OUT into 315 nodes and each cascode source into two, so it holds 569 more of these nodes, which draw 5.121 pA. The two extractions differ by 5.128 pA at tt and 5.119 pA at ss -40 C. The rule at these two corners holds the difference within the current of all 825 shunts of the RC netlist, 825 x 9 fA = 7.425 pA, and the tests put the difference at 7.42 pA and 7.43 pA on either side. At ff 125 C and ff 85 C the junction leakage is far above the floor, and the runs of studies/rc_shunt.toml at 1e15 Ohm hold it to the 2 % rule.

### 3.3 Settling on the RC study, and the 0.08 % band

On the capacitance extraction at tt the step from 2 to 3 settles in 27.20 us without a shunt and in 32.38 us with shunts of 1e14 Ohm. The shunts alone move it by 5 us, because they set the starting voltages of floating inner nodes: 27 us after the step the error is 1.0e-3 without and 3.1e-3 with them. The error passes the band at about 0.3e-3 per us, so a difference of 0.3e-3 in the tail moves the last crossing by 1 us. The settling comparison therefore runs at tt without a shunt on both extractions.

Beside settle_FROMtoTO the settling bench prints tight_FROMtoTO, the last exit from a band of 0.08 % measured the same way, so that a tail that runs close to the 0.1 % band shows as a large step from one figure to the other. The band is the deck parameter tight_band. The settling row still judges settle_FROMtoTO, and the comparison holds both figures to 1 us. With `--at tight_band=1e-3` the capacitance run at tt printed every tight_FROMtoTO equal to its settle_FROMtoTO at all 13 steps, and the run with the default band printed every figure of the deck before the change unchanged, names and values.

Without a shunt the two extractions agree at every step, within 0.025 us at the 0.1 % band and 0.034 us at the 0.08 % band. The step from 2 to 3 differs most in both figures: 27.198 us on the capacitance run against 27.173 us on the RC run at 0.1 %, and 27.890 us against 27.856 us at 0.08 %. With the shunts of 1e14 Ohm the same step read 32.39 us and 33.45 us in the study's earlier run, so the 1.061 us it missed by came from the shunts' starting voltages and not from the wire resistance.

At ss -40 C without a shunt the two extractions agree within 0.102 us at the 0.1 % band and 0.030 us at the 0.08 % band, both at the step from 0 to 3. That step has the tail closest to the band in the bench. It settles to 0.1 % in 30.35 us and to 0.08 % in 34.93 us on the capacitance run, 4.6 us apart, and is still 65 us inside the 100 us limit.

## 4. Levels at each corner

The nominal levels, without mismatch, are listed below. They come from the levels bench at each corner in `make signoff` on this commit, which runs them for the stretch row levels_gain.

| Level | tt, 27 C (nA) | ss, -40 C (nA) | ff, 125 C (nA) | ff, 85 C (nA) |
|---|---|---|---|---|
| 0 | 99.997 | 99.983 | 105.982 | 100.227 |
| 1 | 199.992 | 199.964 | 205.959 | 200.225 |
| 2 | 399.982 | 399.928 | 405.911 | 400.221 |
| 3 | 799.962 | 799.854 | 805.817 | 800.213 |
| 4 | 1,599.922 | 1,599.707 | 1,605.628 | 1,600.196 |
| 5 | 3,199.841 | 3,199.414 | 3,205.251 | 3,200.163 |
| 6 | 6,399.680 | 6,398.827 | 6,404.496 | 6,400.097 |
| 7 | 12,799.359 | 12,797.653 | 12,802.987 | 12,799.964 |
| 8 | 25,498.721 | 25,495.323 | 25,499.992 | 25,499.701 |
| Worst ratio error | -0.393 % (level 8) | -0.392 % (level 8) | -6.013 % (level 8) | -0.617 % (level 8) |
| IREF to I(0) gain | 0.099997 | 0.099983 | 0.105982 | 0.100227 |

At tt and at ss -40 C, levels 1 to 7 lie within 0.002 % of 2^k I(0), and level 8 lies at its designed -0.39 %. The hot corners are covered in section 7.

## 5. Ratio rows

The eight ratio rows run in `signoff run` on 40 fixed-seed mismatch samples at tt. The figures below come from `make signoff` on this commit. signoff prints the mean minus and the mean plus 3 sigma of each row in spec/values.csv, and the mean and sigma below are their midpoint and a sixth of their span.

| Row | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Limit | Result |
|---|---|---|---|---|---|---|
| ratio_error_k1 | -0.064 | 0.439 | -1.381 | 1.252 | 3 % | met |
| ratio_error_k2 | -0.069 | 0.474 | -1.490 | 1.351 | 3 % | met |
| ratio_error_k3 | -0.001 | 0.521 | -1.562 | 1.561 | 3 % | met |
| ratio_error_k4 | -0.021 | 0.546 | -1.660 | 1.617 | 3 % | met |
| ratio_error_k5 | -0.021 | 0.553 | -1.680 | 1.639 | 3 % | met |
| ratio_error_k6 | -0.040 | 0.577 | -1.771 | 1.691 | 3 % | met |
| ratio_error_k7 | -0.033 | 0.580 | -1.772 | 1.706 | 3 % | met |
| ratio_error_k8 | -0.431 | 0.580 | -2.170 | 1.309 | 3 % | met |

The worst row is level 8 at -2.17 %, which leaves 0.83 % to the limit. Its mean of -0.43 % lies near the designed -0.39 %.

## 6. Mismatch against the unit

The unit's Monte Carlo (Unit current source tiars_unit_cs, section 5) gives sigma_u = 0.549 % over 200 seeds (`make mc-unit RUNS=200`). `make mc RUNS=200 WORKERS=6` runs the levels on the extracted tiars_idac over seeds 1 to 200 (montecarlo/mc_levels.tcl with benches/idac/levels_mc.sp), one ngspice a worker with one thread, each worker taking a slice of the seeds with one `reset` for each seed and the levels stepped by `alter` on the code source. The 200 seeds took 6 min 16 s on six cores of this machine on the working tree just before the commit that brought the target. The figures of each level are listed below beside the 40 samples of section 5 and the prediction from sigma_u.

| Level | Mean, 200 seeds (%) | Sigma, 200 seeds (%) | Mean + 3 sigma magnitude, 200 seeds (%) | Sigma, 40 samples (%) | Predicted, sigma_u x sqrt(1 - 2^-k) (%) |
|---|---|---|---|---|---|
| 1 | -0.018 | 0.398 | 1.212 | 0.439 | 0.388 |
| 2 | -0.021 | 0.483 | 1.470 | 0.474 | 0.475 |
| 3 | 0.005 | 0.532 | 1.602 | 0.521 | 0.514 |
| 4 | 0.003 | 0.544 | 1.634 | 0.546 | 0.532 |
| 5 | 0.010 | 0.555 | 1.674 | 0.553 | 0.540 |
| 6 | 0.007 | 0.559 | 1.684 | 0.577 | 0.545 |
| 7 | 0.014 | 0.566 | 1.712 | 0.580 | 0.547 |
| 8 | -0.379 | 0.575 | 2.105 | 0.580 | 0.548 (sqrt(254/255)) |

The worst level over 200 seeds is level 8 at 2.105 %, against 2.170 % from the 40 samples of the ratio row, and 0.9 % inside the 3 % limit. Its sigma of 0.575 % lies 5.0 % above sigma_u x sqrt(254/255) = 0.548 %, within the 15 % that a sigma from 200 seeds and the unit's estimate allow between them (each about 5 % standard error). The mean of -0.38 % lies at the designed -0.39 % of 255/256 - 1. The same 40 seeds of the ratio rows gave sigma_u = 0.536 % for the unit's own stretch row, which predicts 0.535 % at level 8.

The target writes build/mc/samples.csv, build/mc/summary.txt with the table above, and a histogram of the worst level's errors drawn with matplotlib into build/mc/worst_level.png. It refuses RUNS that is zero or not a whole number and WORKERS beyond the cores of the machine before it extracts or runs anything.

## 7. Level 0 at 125 C

An off unit keeps its cascode on, so the junction leakage of its OUT drain still reaches OUT. The stretch rows hot_level0 and hot_ratio_worst run the levels bench at ff 125 C with all 254 off units of level 0 present. In `make signoff` on this commit they read 105.98 nA for level 0 and -6.01 % at level 8. By hand, 254 off units at the 23.6 pA per unit of the design review's probe (finding R11) add 5.99 nA to level 0. The leakage raises I(0), the denominator of every ratio, and shrinks as more units turn on, so the ratio error grows from -2.83 % at level 1 to -6.01 % at level 8. At ff 85 C the off units add 0.23 nA, and the worst ratio error is -0.62 %. The binding ratio rows are judged at tt, where the smoke run reads 1.9 pA from all units with EN low, about 7 fA per unit.

## 8. Planted fault

The planted fault k7_widened widens the 64 units of S7 by 10 %, in the layout and in the schematic alike, so DRC and LVS still pass. tests/faults/k7_widened.patch gives the S7 sites a variant unit cell whose two mirror devices are 0.55 um wide in place of 0.5 um. At tt the kit's model gives each S7 unit 105.9 nA, 6 % more and not 10 %, so the levels smoke run of a patched copy moves level 7 by +2.93 % and level 8 by +1.47 % (run once outside CI, with wire resistance). In `make signoff` on this commit the fault's 40 samples give ratio_error_k7 a mean of 3.04 % and a sigma of 0.55 %, so the row reads 4.69 % against its 3 % limit and the fault is caught. Its DRC and LVS were run once on the patched copy outside CI, and both pass.

## 9. Direct measurement

benches/idac/levels_direct.sp measures each level without an operating point of the DAC. The level charges a capacitor of 40 pF x 2^k from 0.15 V, where .ic holds OUT when the transient starts, and the bench times the ramp from 0.25 V to 0.75 V, about 200 us at every level. The current is (C + C_OUT) x 0.5 V / dt. C_OUT comes from an AC run at 1 MHz at the same level, with OUT tied to 0.5 V through a 1 mOhm link that is set to 1e18 Ohm for the transient, and the ramp capacitor taken out. An ideal source of 100 nA x 2^k is timed the same way on its own capacitor in the same transient, and the row direct_method holds it within 0.02 % of its set current at tt. Before the AC run the bench also reads each level at an operating point with OUT held at 0.5 V through the link, as the levels bench reads it, and measure/direct.tcl holds every direct level within 0.2 % of that operating point, after checking the ideal source. signoff run makes this comparison in the post script of its levels_direct run at tt, so a miss fails the bench and the row, and the bench runs once in CI. `make direct` runs the same at tt alone. The bench's operating points lie within 0.0092 % of the levels bench's at every level (level 0 reads 99.988 nA against 99.997 nA) in the sign-off of the CI run of commit d838f17. Until that commit `make direct` ran the levels bench beside the direct bench and compared the two logs.

The figures are listed below, from the sign-off of the CI run of commit d838f17.

| Level | C_OUT at 1 MHz (pF) | Direct (nA) | Operating point (nA) | Direct against the operating point | Ideal source |
|---|---|---|---|---|---|
| 0 | 2.134 | 99.936 | 99.988 | -0.052 % | 0.000 % |
| 1 | 2.134 | 199.911 | 199.983 | -0.036 % | 0.000 % |
| 2 | 2.134 | 399.863 | 399.973 | -0.028 % | 0.000 % |
| 3 | 2.135 | 799.765 | 799.954 | -0.024 % | 0.000 % |
| 4 | 2.135 | 1,599.569 | 1,599.915 | -0.022 % | 0.000 % |
| 5 | 2.137 | 3,199.172 | 3,199.836 | -0.021 % | 0.000 % |
| 6 | 2.139 | 6,398.368 | 6,399.680 | -0.021 % | 0.000 % |
| 7 | 2.143 | 12,796.705 | 12,799.367 | -0.021 % | 0.000 % |
| 8 | 2.146 | 25,493.211 | 25,498.742 | -0.022 % | 0.000 % |

Every level agrees within 0.052 %, a quarter of the 0.2 % that the specification allows. The direct reading lies about 0.02 % low at the upper levels. An AC sweep of OUT at level 8, run once outside CI, reads 4.34 pF at 100 Hz against 2.15 pF at 1 MHz, because current coupled from OUT into IREF moves the bias of every unit that is on (TIARS design review, finding R10). The ramp is slow enough to see the low-frequency value, and the 2.2 pF left out is 0.021 % of the 10.24 nF ramp capacitor of level 8. The rest of the gap at the lower levels, 0.03 % at level 0 or 13 fF of its 42 pF, is not traced. The junction capacitance of the OUT drains, which falls as the ramp raises OUT, would give that sign. Runs of the bench with reltol 1e-6 in place of 1e-5 read C_OUT anywhere from 2.19 pF to 2.74 pF at level 0 from one variant of the deck to the next, because the operating point of the off units' floating inner nodes then settled elsewhere, so the bench keeps reltol at 1e-5, where C_OUT reads 2.134 pF in the AC run, in a sweep from 100 Hz to 10 MHz and in the ramp alike.

tests/test_direct.tcl feeds the comparison a direct log 0.1 % above ideal currents at every level and holds each gap to 0.1000 %. It passes a level 0.199 % off and fails 0.201 % on either side, fails the ideal source at 0.021 % and passes it at -0.019 %, and fails a missing, garbled, repeated or negative current, an absent log, the two logs given in the wrong order, either log cut or without its end line, and a negative level in the levels log (section 2.1). The case logs are written by tests/cases/direct_cases.tcl.

## 10. Ratio drift over temperature

benches/idac/drift.sp runs the extracted tiars_idac at tt, VDD 1.8 V and Vout 0.5 V, with the ideal 1 uA sink on IREF at every temperature, so that the figures are the DAC's own and not its reference's. It sets the temperature by option to -40, -20, 0, 27, 50, 75, 100 and 125 C in turn, and at each one steps the code through levels 0 to 8 by `alter` on the shared code source, one operating point a level, 72 in all, in one run. A dc sweep of temp was tried first: ngspice set the junctions up again at each point and fell back to a transient operating point at -40 C. The bench runs at gmin 1e-14 S and not at the 1e-15 S of the levels bench, because at 1e-15 S no operating point converges at tt and -40 C, and the transient fallback read level 0 there at 817 nA. At 1e-14 S the 254 off units' gmin adds 0.008 nA to level 0 at every temperature alike: level 0 reads 100.005 nA at 27 C against 99.997 nA in the levels bench (section 4). A run at 1e-15 S of the two points 27 C and 125 C, outside CI on the working tree of the commit that brought the bench, read level 8's drift as -5.590831 % against -5.590553 % here, a difference of 0.0003 %. The deck set itl1 to 1000 until the commit that cut the CI time. Run again without it, on the deck and netlist of the CI run of commit 41fc9ec at tt, it read all 96 currents alike to the ten printed digits, and took 60 s on one core against 207 s, because the points where Newton fails now go to gmin stepping after 100 iterations instead of 1000.

measure/spec.tcl drift reads the bench's log as its post script. For each level k from 1 to 8 it takes the ratio I(k) / I(0) at every temperature, and its change against the ratio at 27 C,

    drift_k = (I(k, T) / I(0, T)) / (I(k, 27 C) / I(0, 27 C)) - 1,

and prints as drift_k the change of largest magnitude over the eight temperatures, with its sign. drift_worst is the drift_k of largest magnitude, and the locked stretch row ratio_drift prints it. The script fails, and prints no figure, when the log did not finish (section 2.1), when a temperature point is missing, garbled, out of order or printed twice, when a level is missing, garbled or printed twice, when a level or the on unit reads zero or negative, when the off unit reads negative, and when a point came from the transient fallback. The tests in tests/test_spec.tcl put the larger drift at level 2 and then at level 6, and at -20 C and then at 100 C, hold the ratios against 27 C and not the first point, feed each of those failures, and recompute level 8's drift at 125 C by hand from the lines of a real run of the bench (tests/cases/drift_run.txt).

The drift of each level against 27 C is listed below. The figures come from `make signoff` on the working tree of the commit that brought the bench, whose log is tests/cases/drift_run.txt; the drift_k column is the printed figure and the other columns are the same log's ratios.

| Level | -40 C (%) | 0 C (%) | 50 C (%) | 75 C (%) | 100 C (%) | 125 C (%) | drift_k (%) |
|---|---|---|---|---|---|---|---|
| 1 | +0.0007 | +0.0005 | -0.0034 | -0.0443 | -0.4091 | -2.8061 | -2.806141 |
| 2 | +0.0011 | +0.0007 | -0.0051 | -0.0664 | -0.6137 | -4.2093 | -4.209318 |
| 3 | +0.0013 | +0.0008 | -0.0060 | -0.0775 | -0.7160 | -4.9109 | -4.910933 |
| 4 | +0.0014 | +0.0008 | -0.0064 | -0.0831 | -0.7671 | -5.2617 | -5.261747 |
| 5 | +0.0014 | +0.0009 | -0.0066 | -0.0858 | -0.7927 | -5.4372 | -5.437156 |
| 6 | +0.0014 | +0.0009 | -0.0068 | -0.0872 | -0.8055 | -5.5249 | -5.524860 |
| 7 | +0.0014 | +0.0009 | -0.0068 | -0.0879 | -0.8119 | -5.5687 | -5.568713 |
| 8 | +0.0015 | +0.0009 | -0.0068 | -0.0883 | -0.8151 | -5.5906 | -5.590553 |

drift_worst is -5.590553 %, at level 8 and 125 C. From -40 C to 75 C no ratio moves by more than 0.09 %. Above 75 C the junction leakage of the off units' OUT drains lifts level 0 and the ratios all fall, the more the more units a level holds, as in section 7. Level 8 itself moves only from 25,497.303 nA at -40 C to 25,499.695 nA at 125 C, 0.009 %.

Level 0 reads 99.998 nA at -40 C, 100.005 nA at 27 C and 105.931 nA at 125 C. The bench also runs one extracted unit on and one off, biased from IREF with their outputs following OUT, and the hand figure of level 0's change from 27 C to 125 C is the on unit's change plus 254 times the off unit's change. The row drift_hand holds the bench within 20 % of it.

| Part | 27 C | 125 C | Change (nA) |
|---|---|---|---|
| Level 0, bench (nA) | 100.005038 | 105.930986 | 5.925948 |
| One on unit (nA) | 99.994984 | 99.998809 | 0.003825 |
| One off unit (pA) | 0.0396 | 23.355 | 5.922121 for 254 units |
| Hand figure, on unit plus 254 off units (nA) | | | 5.925946 |
| Bench against the hand figure | | | +0.000027 % |

The off units give all but 0.004 nA of the change, and the sum agrees with the bench to 0.000027 %. The 23.4 pA of one off unit at tt 125 C lies beside the 23.5 pA at ff 125 C of the leakage bench (Compliance, bias, leakage and settling of the current DAC, section 4), since the leakage is junction leakage, which the process corner moves little. In that `make signoff`, run on eight cores, the drift bench took 4 min 12 s of ngspice on one thread, all 72 operating points converged, and the post script found no transient fallback.
