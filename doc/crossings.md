<!-- ------------------------------------------------------------------------------
     crossings.md    DAC benches at the corner crossings
     ------------------------------------------------------------------------------ -->

# Corner crossings of the current DAC tiars_idac

## 1. Study

studies/dac_crossings.toml includes the sign-off configuration and adds eight crossings of process, supply, temperature and the resistor and capacitor corners. The levels, compliance, leakage and bias benches run on the capacitance extraction of tiars_idac, one sample each, with the command below, outside CI. The figures of this datasheet come from the run on the working tree of commit 6fa79a8, which took 18 min 58 s on eight cores.

```
signoff sim studies/dac_crossings.toml levels compliance leakage bias \
    --corner ss_cold_rclow,ff_hot_1v62,fs_cold,fs_hot,sf_cold,sf_hot,tt_1v62,tt_1v98 \
    --samples 0 -j 8 --out build/crossings
```

The decoder's gates then took high-Vt pfets (Primitive cells, section 6.3), and the bias bench was run again at all eight crossings on the working tree of the commit that brought them, in about 6 min on two cores:

```
signoff sim studies/dac_crossings.toml bias \
    --corner ss_cold_rclow,ff_hot_1v62,fs_cold,fs_hot,sf_cold,sf_hot,tt_1v62,tt_1v98 \
    --samples 0 -j 2 --out build/crossings_bias
```

The overhead column of section 2 comes from that run. Its V(IREF) and margins equal those of the run at commit 6fa79a8 to every digit shown, and the other columns come from the run at 6fa79a8. The levels, compliance and leakage benches were not run again at the crossings; at the four binding corners they moved by no more than 1e-6 of the current with the new gates (Compliance, bias, leakage and settling of the current DAC tiars_idac, sections 2 and 4).

The crossings are listed below.

| Crossing | Process | VDD (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.8 | -40 | low |
| ff_hot_1v62 | ff | 1.62 | 125 | low |
| fs_cold | fs | 1.8 | -40 | typical |
| fs_hot | fs | 1.8 | 125 | typical |
| sf_cold | sf | 1.8 | -40 | typical |
| sf_hot | sf | 1.8 | 125 | typical |
| tt_1v62 | tt | 1.62 | 27 | typical |
| tt_1v98 | tt | 1.98 | 27 | typical |

The sf_cold crossing is the case that keeps the fix of section 3 honest. Its three benches fail there whenever an operating point comes from ngspice's transient fallback, because the post scripts of the compliance and bias benches refuse such a figure and the leakage bench's post script refuses such a run.

## 2. Results

The figures of each crossing are listed below. The ratio error carries no mismatch, the overhead is the worst of every level and EN low at Vout 0.9 V with the high-Vt gates, and the margins are those of the S0 unit at level 8 and Vout 0.9 V.

| Crossing | Worst ratio error (%) | Worst compliance (%) | Off leakage (nA) | V(IREF) (V) | Overhead (uA) | Mirror margin (V) | Cascode margin (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_rclow | -0.392 (level 8) | 0.091 | 0.0007 (floor) | 0.326 | 1.0001 | 0.086 | 0.365 |
| ff_hot_1v62 | -6.011 (level 8) | 0.066 | 5.99 | 0.319 | 1.0156 | 0.181 | -0.046 |
| fs_cold | -0.392 (level 8) | 0.039 | 0.0007 (floor) | 0.394 | 1.0001 | 0.161 | 0.316 |
| fs_hot | -6.619 (level 8) | 0.053 | 6.66 | 0.509 | 1.0125 | 0.247 | 0.068 |
| sf_cold | -0.392 (level 8) | 0.097 | 0.0007 (floor) | 0.294 | 1.0001 | 0.089 | 0.386 |
| sf_hot | -5.845 (level 8) | 0.031 | 5.81 | 0.407 | 1.0027 | 0.178 | 0.132 |
| tt_1v62 | -0.392 (level 8) | 0.040 | 0.0010 (floor) | 0.206 | 1.0000 | 0.136 | 0.070 |
| tt_1v98 | -0.393 (level 8) | 0.034 | 0.0014 (floor) | 0.566 | 1.0002 | 0.173 | 0.418 |

Every operating point of every bench converged, sf_cold included. The hot crossings carry the ratio error of the off units' junction leakage that the hot stretch rows print at ff 125 C (Levels of the current DAC tiars_idac, section 7), from -5.8 % to -6.6 %. The lowest V(IREF) is 0.206 V at tt and 1.62 V. The overhead is at most 1.0156 uA, at ff_hot_1v62, and holds under the 1.5 uA of the row overhead_every_corner at every crossing; with the first landing's gates of standard pfets it reached 3.047 uA there, 2.894 uA at fs_hot and 1.150 uA at sf_hot, all of it the decoder's leakage. A reading marked floor is the current that gmin carries, not junction leakage (section 4). At the three crossings at 125 C the off leakage of 5.8 nA to 6.7 nA lies above the 2 nA that the specification sets at ff 85 C only, as at ff 125 C, where the stretch row off_leakage_hot prints it.

## 3. Operating points at sf -40 C

### 3.1 Where Newton fails

In the first run of this study, at sf -40 C, the compliance and bias benches found no operating point at level 7, and the leakage bench none at code 0 with EN low, while the levels bench converged at every level. The same cases were run again alone, from the decks that signoff wrote, with single ngspice runs outside CI. At code 0 with EN low the sequence is the same each time. Newton fails within its 100 iterations (1000 in the bias bench), dynamic gmin stepping stalls with the diagonal gmin near 1e-11 S (its last try was 9.97e-12 S), true gmin stepping fails, and source stepping stalls at 1.01 % of the supplies. The 10 us transient that ngspice then runs leaves IREF at -1.166 V and OUT at 908.6 nA, which is no operating point of the circuit.

The circuit itself has one operating point there, and every node has a DC path. The same point converges with gmin at 1e-11 S, 1e-13 S and 1e-14 S. Between these runs only two groups of nodes move by more than 0.1 mV, and both are held by the leakage of devices that are off.

| Node group | Count | 1e-11 S | 1e-13 S | 1e-14 S |
|---|---|---|---|---|
| switch drain and cascode source of each off unit | 256 | 0.9827 V | 0.9037 V | 0.9004 V |
| node between the two nfets of a decoder NAND2 with both inputs low | 12 | 0.0002 V | 0.0131 V | 0.0376 V |

A 10 TOhm resistor to ground on each of the 12 NAND2 nodes alone makes the point converge, through dynamic gmin stepping. The same resistor on each of the 256 unit nodes does not. The decoder's stack nodes are therefore the ones that Newton cannot settle. Their own conductance at -40 C lies close to gmin, because both nfets are off and the upper one also sees its source above its gate. Resistors of 10 TOhm or 100 TOhm on all 20 stack nodes of the decoder carry the level-7 operating points of the compliance and bias benches as well.

The attempts below failed at code 0 with EN low, and are kept so that they are not repeated. Each ran alone on the deck of that case.

| Attempt | Result |
|---|---|
| itl1 of 5000 with gminsteps and srcsteps of 100, gminsteps of 0, gminsteps of 20 | transient fallback |
| abstol 1e-12 A | transient fallback |
| KLU with pivrel 0.1 or 0.9, or with pivtol 1e-30 and pivrel 0.5, and the sparse solver alone or with pivrel 0.1 or 0.9 | transient fallback |
| .nodeset of IREF at 0.3 V or 0.4 V, and of IREF with the nine gate lines at VDD | transient fallback |
| .nodeset of every node at the converged point with gmin 1e-14 S | transient fallback |
| 1 MOhm from the code source's node to ground (see below) | transient fallback |
| the IREF sink made to follow the supply and to stop below 20 mV, with gmin stepping off | transient fallback |
| rshunt of 1e16 and 1e17 Ohm on every node | transient fallback |
| gminfactor of 1.5 and 3, .nodeset of the 18 NAND2 stack nodes at 0.05 V, and the IREF sink made to follow the supply or to stop below 20 mV | dynamic gmin stepping failed, and the runs were stopped there |
| rshunt of 1e15 Ohm on every node | converges at code 0, but not at level 7 in the compliance bench |
| gmin of 1e-14 S | converges, but breaks the rule of gmin 1e-15 S or lower in every bench (design review, finding R7), and at ff 85 C one decade of gmin moves the leakage by 0.27 % |

A nodeset of every node at the solution does not help, so the failure is not one of a poor start. Newton does not settle near the solution itself while the stack nodes have nothing but their own leakage.

The decoder alone, driven from benches/idac/code.inc, fails Newton and both gmin steppings at each of the five process corners at -40 C and also at tt 27 C, and converges only through source stepping. Tighter or looser tolerances, gmin of 1e-12 S to 1e-14 S and itl1 of 10000 do not change that. With plain sources on its four bits, or with any resistor from 1 MOhm to 1 POhm from the code source's node to ground, it converges at the first Newton run at sf -40 C. Inside the DAC at tt this does not show, and the resistor alone does not carry sf -40 C, so the code source is left as it is.

### 3.2 Stack-node resistors

benches/idac/code.inc, which every DAC bench includes, ties each of the 20 stack nodes of the decoder (the 18 NAND2 and the 2 NOR2) to ground through 10 TOhm. The current of these resistors flows inside the decoder from VDD to VSS and never reaches OUT. A NAND2 node that sits high, under an nfet that is on, passes at most 0.12 pA, so the resistors add at most about 2.4 pA to the supply. The test code_stack_nodes_extracted in tests/test_benches.tcl holds the list to the extracted tiars_idac, so that a renamed gate cannot leave a resistor on a node of its own.

The study ran once without the resistors, on the working tree of commit 6fa79a8 less them, and once with them. At the seven crossings where both converge, 689 figures were compared line by line, by a comparison that was not kept. The results are listed below.

| Figures | Largest change |
|---|---|
| 535 figures above the simulator's floor: level currents, overheads, V(IREF), margins, compliance, the leakage at 125 C | 0.00015 % (the overhead with EN low, 1.2 pA on 1.00 uA) |
| parts_error, the overhead against its parts, printed in % | 0.00014 percentage points |
| readings at the floor: the leakage at 27 C and -40 C and the lone off unit there, with their hand errors | up to 0.02 % in the reading and 2.4 % in its hand error |

The readings at the floor lie below the bench's abstol of 1e-15 A for each unit. They move by the same amount in the lone off unit, which has no decoder, so their change is the solver's and not the resistors'.

## 4. Leakage readings at the simulator's floor

In the first run the leakage bench's reading at gmin 1e-16 S fell back to a transient operating point at ss_cold_rclow, fs_cold and sf_cold, so the bench gave no figure there. At 27 C and below, one off unit reads 2.7 fA to 5.3 fA at gmin 1e-15 S (table below), and the whole DAC reads 0.69 pA at -40 C. This is the current that gmin carries across the junctions. At sf -40 C with gmin at 1e-14 S the DAC read 6.9 pA, ten times as much. The junction leakage itself lies far below the resolution of a run whose abstol is 1e-15 A, so no reading at the floor can be taken, at any gmin that Newton settles.

The bench therefore takes its gmin check only where the lone off unit reads more than ten times the current that gmin carries from VDD, 10 x 1e-15 S x VDD (floor_pa, 0.018 pA at 1.8 V). Below it the bench prints the line "gmin check not taken", with the reading and the floor, in place of gmin_change. A reading that comes from the transient fallback still fails the bench. The crossings fall on the two sides as listed below.

| Crossing | One off unit (pA) | floor_pa (pA) | gmin_change |
|---|---|---|---|
| ss_cold_rclow | 0.0027 | 0.018 | not taken |
| fs_cold | 0.0027 | 0.018 | not taken |
| sf_cold | 0.0027 | 0.018 | not taken |
| tt_1v62 | 0.0040 | 0.0162 | not taken |
| tt_1v98 | 0.0053 | 0.0198 | not taken |
| ff_hot_1v62 | 23.50 | 0.0162 | -0.0083 % |
| fs_hot | 26.12 | 0.018 | -0.0094 % |
| sf_hot | 22.80 | 0.018 | -0.0107 % |

At the binding corners, ff 85 C reads 0.894 pA for one unit and takes the check (row leakage_gmin), and ff 125 C reads 23.5 pA. The tests bench_leakage_floor_under and bench_leakage_floor_over hold the rule on a behavioural DAC whose off unit reads 0.0171 pA and 0.0189 pA.

## 5. The cascode at 1.62 V

At ff 125 C and 1.62 V the cascode leaves saturation at Vout 0.9 V, with a margin of -0.046 V. The cascode's Vsd is VBP + Vsg_c - Vout, and the drain-side mirror's is Vsg_m - Vsg_c less the switch's drop. VBP and Vsg_m barely move with the cascode's size, so raising Vsg_c gains cascode margin at ff 125 C and 1.62 V and spends mirror margin at ss -40 C and 1.8 V by nearly equal amounts. The real shortfall at ff 125 C is about 0.083 V, because the saturated cascode needs Vsg_c - vdsat_c of 0.581 V and has 0.498 V, while the printed -0.046 V already holds the 0.052 V that the cascode in triode takes from the mirror. The mirror can give up 0.036 V at ss -40 C before it reaches its 0.05 V row. A change of the cascode alone must therefore raise Vsg_c - vdsat_c about 2.3 times as much at ff 125 C as at ss -40 C.

A narrower cascode adds n UT ln(W ratio) to Vsg_c, which grows with temperature, but the kit's narrow-width effect lowers its threshold by 0.035 V to 0.040 V at both ends, and vdsat rises 0.012 V when hot. A longer cascode raises the threshold more when hot than when cold (at tt, +0.056 V at -40 C and +0.077 V at 125 C for L 0.2 um to 0.3 um), a ratio of 1.74 across the ss and ff corners, which is still short of 2.3.

Four attempts were run on the unit bench, on the unit schematic with the cascode and its replica in the bench resized alike, outside CI, with `signoff sim signoff/idac.toml unit --corner C --schematic` and `signoff sim studies/unit_crossings.toml unit --corner C --schematic` on a copy of commit 83bf72e. The present design was run the same way first, and matched section 6 of the unit datasheet (Unit current source tiars_unit_cs) to every digit shown. The attempts are listed below, with margins in V.

| Cascode | Cascode, ff 125 C, 1.62 V | Mirror, ss -40 C, 1.8 V | Mirror, ss -40 C, 1.62 V | Cascode, ff 125 C, 1.8 V | Compliance, ss -40 C, 1.8 V (%) |
|---|---|---|---|---|---|
| W 1 um, L 0.2 um (design) | -0.0456 | 0.0856 | 0.0613 | 0.0974 | 0.091 |
| W 0.42 um, L 0.2 um | -0.0498 | 0.0727 | 0.0508 | 0.1010 | 0.139 |
| W 1 um, L 0.5 um | +0.1142 | -0.0272 | -0.0332 | 0.2927 | 0.129 |
| W 1 um, L 0.26 um | -0.0022 | 0.0515 | 0.0351 | 0.1661 | 0.139 |
| W 1 um, L 0.265 um | +0.0026 | 0.0475 | 0.0320 | 0.1724 | 0.142 |

The best attempt, L 0.26 um, keeps every binding row and a sigma_u of 0.492 % over 40 samples at tt on the schematic (0.495 % for the design on the same seeds), and leaves the cascode at -0.0022 V. L 0.265 um, the next step of the 5 nm grid, crosses zero and takes the mirror below its 0.05 V row. Interpolated, the two limits meet near L 0.262 um with no slack, while the mismatch spread of either margin at tt is about 0.009 V, twenty times that. A scan of widths from 0.7 um to 4 um at L 0.25 um to 0.4 um did no better than W 1 um. The case is out of reach for a change of the cascode alone, so the design keeps W 1 um and L 0.2 um, and the stretch row unit_cascode_margin_1v62 prints -0.046 V. Closing it needs a change outside the cascode device, such as a filtered or separate bias on the unit's VBC pin, or more headroom in the mirror stack at ss -40 C. No binding corner runs below 1.8 V, and the compliance at ff 125 C and 1.62 V stays at 0.066 % because the mirror stays saturated.

## 6. Open cases

The case below is open, and stands in the reason of the row tiars:study:crossings in signoff/pending. The overhead case at ff_hot_1v62 (3.047 uA) was closed by the high-Vt decoder gates, with 1.0156 uA (section 2).

| Crossing | Case | Figure |
|---|---|---|
| ff_hot_1v62 | cascode margin below zero at Vout 0.9 V, out of reach for the cascode alone after the four attempts of section 5 | -0.046 V (best attempt -0.0022 V) |
