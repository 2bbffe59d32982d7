<!-- ------------------------------------------------------------------------------
     crossings.md    DAC benches at the corner crossings, first run
     ------------------------------------------------------------------------------ -->

# Corner crossings of the current DAC tiars_idac

## 1. Study

studies/dac_crossings.toml includes the sign-off configuration and adds eight crossings of process, supply, temperature and the resistor and capacitor corners. The levels, compliance, leakage and bias benches ran on the capacitance extraction of tiars_idac, one sample each, with the command below, on the working tree of commit 67a8759 and outside CI. The run took 22 min 20 s on six cores.

```
signoff sim studies/dac_crossings.toml levels compliance leakage bias \
    --corner ss_cold_rclow,ff_hot_1v62,fs_cold,fs_hot,sf_cold,sf_hot,tt_1v62,tt_1v98 \
    --samples 0 -j 6 --out build/crossings
```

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

## 2. Results

The figures of each crossing are listed below. The ratio error carries no mismatch, the overhead is the worst of every level and EN low at Vout 0.9 V, and the margins are those of the S0 unit at level 8 and Vout 0.9 V (the S8 unit reads the same on this extraction).

| Crossing | Worst ratio error (%) | Worst compliance (%) | Off leakage (nA) | V(IREF) (V) | Overhead (uA) | Mirror margin (V) | Cascode margin (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_rclow | -0.392 (level 8) | 0.091 | 0.0007 | 0.326 | 1.000 | 0.086 | 0.365 |
| ff_hot_1v62 | -6.011 (level 8) | 0.066 | 5.99 | 0.319 | 3.047 | 0.181 | -0.046 |
| fs_cold | -0.392 (level 8) | 0.039 | 0.0007 | 0.394 | 1.000 | 0.161 | 0.316 |
| fs_hot | -6.619 (level 8) | 0.053 | 6.66 | 0.509 | 2.894 | 0.247 | 0.068 |
| sf_cold | -0.392 (level 8) | no figure | no figure | 0.294 | no figure | 0.089 | 0.386 |
| sf_hot | -5.845 (level 8) | 0.031 | 5.81 | 0.407 | 1.150 | 0.178 | 0.132 |
| tt_1v62 | -0.392 (level 8) | 0.040 | 0.0010 | 0.206 | 1.004 | 0.137 | 0.070 |
| tt_1v98 | -0.393 (level 8) | 0.034 | 0.0014 | 0.566 | 1.009 | 0.173 | 0.418 |

The hot crossings carry the ratio error of the off units' junction leakage that the hot stretch rows print at ff 125 C (Levels of the current DAC tiars_idac, section 7), from -5.8 % to -6.6 %. The lowest V(IREF) is 0.206 V at tt and 1.62 V.

## 3. Open cases

The cases below fail, and none is mended yet. They stand in the reason of the row tiars:study:crossings in signoff/pending.

| Crossing | Case | Figure |
|---|---|---|
| ff_hot_1v62 | cascode margin below zero at Vout 0.9 V, the unit's known stretch miss | -0.046 V; the compliance there is 0.066 %, well inside 1 % |
| ff_hot_1v62 | overhead over the 3 uA that the specification sets at tt only, the decoder's leakage (Compliance, bias, leakage and settling of the current DAC, section 3.1) | 3.047 uA |
| sf_cold | no converged operating point at level 7 in the compliance and bias benches, and at code 0 with EN low in the leakage bench; ngspice's transient fallback read 95.9 % compliance, a negative overhead and 908.6 nA, and the spec script refused the first two | no figure |
| ss_cold_rclow, fs_cold, sf_cold | the leakage bench's second reading at gmin 1e-16 S came from the transient fallback, so the bench gives no figure | no figure |

The levels bench converged at every crossing, sf_cold included, so the DAC itself holds its levels there at Vout 0.5 V.

In the first run the leakage bench had no check of the transient fallback. It now runs `tclsh scripts/spec.tcl converged` as its post script, which fails the bench at a corner where any operating point came from the fallback, so that signoff takes none of its figures there. The leakage bench was run again alone at the four crossings below, on the working tree of the commit that brought the check, outside CI:

```
signoff sim studies/dac_crossings.toml leakage \
    --corner ss_cold_rclow,fs_cold,sf_cold,fs_hot \
    --samples 0 -j 4 --out build/crossings_leak
```

| Crossing | off_leakage (nA) | Readings at gmin 1e-15 S | Reading at gmin 1e-16 S | Result |
|---|---|---|---|---|
| ss_cold_rclow | 0.00069 | converged | transient fallback | fails |
| fs_cold | 0.00069 | converged | transient fallback | fails |
| sf_cold | 908.6 at code 0 | code 0 from the transient fallback, code 8 converged | transient fallback | fails |
| fs_hot | 6.6616 | converged | converged, gmin_change -0.0093 % | passes, 255 off units within 0.0001 % |

At the cold crossings the 0.7 pA of the converged readings lies at the simulator's floor, not at junction leakage, as at tt (Compliance, bias, leakage and settling of the current DAC, section 4), and the rows of the specification read the leakage at ff 85 C and ff 125 C only, where every operating point converged in `make signoff`.
