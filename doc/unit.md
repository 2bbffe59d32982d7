<!-- ------------------------------------------------------------------------------
     unit.md    unit current source and dummy datasheet
     ------------------------------------------------------------------------------ -->

# Unit current source tiars_unit_cs

## 1. Design

The unit is a PMOS mirror stack, a switch and a cascode in series from VDD to OUT. The mirror is two pfet_01v8 of W 0.5 um and L 20 um in series, folded into two strips that are joined at the bottom by an uncontacted diffusion. The switch sits between the mirror and the cascode, so that its gate at 0 V does not pin the cascode drain. The switch drain and the cascode source share one uncontacted diffusion, and the OUT junction is 1 um x 0.265 um, to keep the leakage of off units small. The cascode gate is the pin VBC, which the array ties to VBP.

The devices are listed below.

| Device | Size | Terminals (d g s b) |
|---|---|---|
| Mirror, source side | pfet_01v8 W 0.5 um, L 20 um | m VBP VDD VDD |
| Mirror, drain side | pfet_01v8 W 0.5 um, L 20 um | b VBP m VDD |
| Switch | pfet_01v8 W 0.42 um, L 0.5 um | c G b VDD |
| Cascode | pfet_01v8 W 1 um, L 0.2 um | OUT VBC c VDD |

The dummy tiars_unit_dummy has the same devices, outline and front-end layers, with every terminal on VDD. Its inner nodes m, b and c carry a contact each, which the unit does not have. Left floating, those nodes hold only junction leakage, and ngspice did not converge at ss -40 C and 1.62 V with gmin at 1e-15 S. With the dummy as first drawn, that crossing of section 6 read a unit current of 90 nA and a compliance of 33 %.

## 2. Layout

The site is 2.60 um x 22.65 um (58.9 um2). Five metal 2 stripes run up the cell. The four signal stripes stop 0.07 um short of its top and bottom edges, so that stacked units stay apart and the strap tiler can join each stripe to a metal 3 line with a via. The VDD stripe runs from edge to edge, so that the sites of an array column share VDD by abutment. A metal 1 plate on VDD lies between the mirror gates and the stripes, to keep OUT and the gate lines off VBP. Each cell carries its own n-well tap at mid height, because the strips are 20 um long and every p+ region must lie within 15 um of a tap.

The pins are placed as below, from left to right.

| Pin | Stripe x (um) | Function |
|---|---|---|
| VBC | 0.12 to 0.40 | cascode gate |
| G | 0.64 to 0.92 | switch gate, low is on |
| OUT | 1.16 to 1.44 | output |
| VDD | 1.68 to 1.96 | supply, sources, n-well |
| VBP | 2.20 to 2.48 | mirror gates |

In the dummy every stripe is joined to VDD by a metal 2 bar along the top, and the inner nodes reach VDD through the shield and the G stripe. The layouts are written by cells/tiars_unit_cs.tcl and cells/tiars_unit_dummy.tcl through the shared procedures in tcl/unit_site.tcl, so the two sites cannot drift apart.

## 3. Sign-off

Both cells pass DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes and extraction in `make signoff`, which ends SIGNOFF OPEN because the DAC rows are not built yet. The extracted wiring is 29.5 fF in the unit and 11.1 fF in the dummy. Of the unit's wiring, 9 aF lies between OUT and VBP.

## 4. Unit bench

The bench benches/cells/unit.sp runs on the extracted cells. Ten units with their switches on and their outputs on VBP form the reference, fed by an ideal 1 uA sink, and two probe units sit at Vout 0.5 V. The margins are taken at Vout 0.9 V from replica devices that copy the probe unit's node voltages, and the bench prints how far each replica's current lies from the unit's (at most 0.03 %). The figures below come from `make signoff` (rows) and `signoff sim signoff/idac.toml unit --corner NAME` (current and VBP) on the layout of this commit.

| Corner | Unit current (nA) | VBP (V) | Compliance, 0.1 V to 0.9 V (%) | Mirror margin (V) | Cascode margin (V) |
|---|---|---|---|---|---|
| tt, 27 C | 99.995 | 0.386 | 0.037 | 0.162 | 0.244 |
| ss, -40 C | 99.982 | 0.326 | 0.091 | 0.086 | 0.365 |
| ff, 125 C | 100.000 | 0.499 | 0.023 | 0.233 | 0.097 |
| ff, 85 C | 99.999 | 0.463 | 0.026 | 0.218 | 0.150 |

The project's stretch rows hold the compliance at 1 %, the mirror margin at 0.05 V and the cascode margin at 0 V at every corner, and all are met. The worst mirror margin is at ss -40 C.

## 5. Mismatch

The relative mismatch of one unit, sigma_u, is taken from the ratio of the two probe units, whose spread is sqrt(2) sigma_u. The bound is 0.63 %, which leaves room for the level-8 ratio row with 40 samples. The results are listed below.

| Run | Seeds | sigma_u (%) | Bound |
|---|---|---|---|
| `make mc-unit RUNS=200` | 1 to 200 | 0.549 | met |
| `make signoff`, row unit_mismatch | 40 samples of signoff | 0.536 | met |

The hand figure is gm/Id of the mirror stack times its threshold spread. Each device has 5.856 mV um / sqrt(0.5 um x 20 um) = 1.852 mV, and the stack sees the mean of the two thresholds, 1.309 mV. With gm/Id of 3.983 /V from `make mc-unit` (a 2 mV step of the probe unit's gate at tt) this gives 0.522 %, 5 % below the simulated 0.549 %. The test suite checks that the two agree within 25 %, and that gm/Id agrees within 5 % with a second simulation from the reference branch (3.995 /V, printed by `make test`).

## 6. Corner crossings

The unit bench was run once outside CI at the crossings in studies/unit_crossings.toml, with `signoff sim studies/unit_crossings.toml unit --corner NAME` on the layout of this commit. The unit has no resistor or capacitor of its own, so the res and cap corners only move the kit's parasitic models. The results are listed below.

| Crossing | Supply (V) | Unit current (nA) | VBP (V) | Compliance (%) | Mirror margin (V) | Cascode margin (V) |
|---|---|---|---|---|---|---|
| ss, -40 C, res and cap low | 1.62 | 99.962 | 0.146 | 0.102 | 0.061 | 0.190 |
| ff, 125 C, res and cap high | 1.62 | 99.995 | 0.319 | 0.055 | 0.181 | -0.046 |
| fs, -40 C | 1.62 | 99.987 | 0.214 | 0.041 | 0.144 | 0.142 |
| fs, 125 C | 1.62 | 99.996 | 0.329 | 0.072 | 0.179 | -0.063 |
| sf, -40 C | 1.62 | 99.963 | 0.113 | 0.096 | 0.055 | 0.211 |
| sf, 125 C | 1.62 | 99.991 | 0.227 | 0.055 | 0.132 | -0.027 |
| ss, -40 C | 1.98 | 100.000 | 0.506 | 0.079 | 0.094 | 0.541 |
| ff, 125 C | 1.98 | 100.000 | 0.679 | 0.021 | 0.246 | 0.269 |

At 1.62 V and 125 C the cascode leaves saturation at Vout 0.9 V in every process corner, while the compliance stays at 0.072 % or less because the mirror stays saturated. The case is kept as the stretch row unit_cascode_margin_1v62 (ff 125 C at 1.62 V), which is printed as missed, and the row unit_compliance_1v62 holds the compliance at 1.62 V at both extremes. No binding corner runs below 1.8 V. The lowest VBP, 0.113 V at sf -40 C and 1.62 V, is the floor that an external reference sink would have to work down to at that supply.
