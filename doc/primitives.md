<!-- ------------------------------------------------------------------------------
     primitives.md    primitive and logic gate cell datasheet
     ------------------------------------------------------------------------------ -->

# Primitive cells

The primitive library holds, besides the unit current source and its dummy (doc/unit.md), the cells below. Each is drawn in Magic by its own generator in cells/, has a SPICE schematic written apart from its layout, and is listed in signoff/idac.toml.

| Cell | Content | Pins |
|---|---|---|
| tiars_ntap_seg, tiars_ntap_corner | n+ tap in n-well, ring segment and corner | VDD |
| tiars_ptap_seg, tiars_ptap_corner | p+ tap on the substrate, ring segment and corner | VSS |
| tiars_rxhp_seg | res_xhigh_po segment, 0.35 um wide, 100 kOhm | A, B, SUB |
| tiars_mim_unit | cap_mim_m3_1, 10 um x 10 um, 206 fF | TOP, BOT |
| tiars_pnp_unit | vertical pnp_05v5, emitter 0.68 um x 0.68 um | E, B, C |
| tiars_tiedown | antenna tie-down, an off pfet_01v8 of W 0.42 um and L 0.5 um with its own n tap | D, VDD |
| tiars_inv | static CMOS inverter, nfet W 0.52 um and pfet W 0.84 um | A, Y, VDD, VSS |
| tiars_nand2 | two-input NAND, series nfets and parallel pfets of W 0.84 um | A, B, Y, VDD, VSS |
| tiars_nor2 | two-input NOR, parallel nfets of W 0.52 um and series pfets of W 1.26 um | A, B, Y, VDD, VSS |

Unless a section says otherwise, every figure below comes from `make signoff` (stretch rows, sign-off checks) or from `signoff sim signoff/idac.toml BENCH --corner NAME --samples 0` (bench figures) on the layouts of this commit.

## 1. Tap ring cells

### 1.1 Design

The n-well tap ring (VDD) and the p-tap ring (VSS) are tiled from a segment and a corner of each kind. The ring is a band 0.84 um wide, the minimum n-well width. A segment is 1.00 um along the ring and is drawn horizontal, and the tiler turns it by 90 degrees for the vertical sides. A corner is 0.84 um square and is drawn for the lower left of a ring. Its tap runs from the centre out to the right and top edges, where the segments join, so it is placed as 0, h, 180 and v (Magic orientations) at the lower left, lower right, upper right and upper left.

Each cell carries one tap contact and one mcon at its centre, and li and metal 1 cover the tap along its whole length. The pin is the metal 1 over the tap. The dimensions are listed below in um, from the lower left of the outline.

| Item | Segment | Corner |
|---|---|---|
| Outline | 1.00 x 0.84 | 0.84 x 0.84 |
| Tap, li, metal 1 | x 0 to 1.00, y 0.18 to 0.66 | square 0.18 to 0.66, with arms of the same width to x = 0.84 and to y = 0.84 |
| Contact and mcon | x 0.415 to 0.585, y 0.335 to 0.505 | 0.335 to 0.505 in x and y |
| n-well (ntap cells) | x -0.18 to 1.18, y 0 to 0.84 | 0 to 1.02 x 0 to 0.84, and 0 to 0.84 x 0 to 1.02 |

The n-well runs 0.18 um past every edge where the tap meets the outline, so that a lone cell meets the n-well enclosure of an n+ tap (diff/tap.10 in Magic's rules). In a ring this well falls on the neighbour's own well. Note that the opening inside an n-well ring must be at least 1.27 um across (nwell.2a) or be filled with n-well.

### 1.2 Placement rule

A side of length L between two corners (L >= 0 on the 0.005 um grid) takes n = ceil(L / 1.00 um) segments. The excess n x 1.00 um - L is spread over the n + 1 joints (corner to segment and segment to segment), larger shares first, so that no joint overlaps by more than 0.50 um and none leaves a gap. In grid units the largest overlap is ceil((200 n - L) / (n + 1)), at most 100. The contacts then stay at least 0.42 um apart at a corner joint and 0.50 um at a segment joint, above the 0.34 um and 0.36 um that the tap contact and mcon spacings need. Any side length is therefore filled exactly.

The procedure ring::offsets in tcl/ring.tcl returns the segment offsets in um, measured from the inner edge of the first corner. It fails on a negative length, a length off the grid, a length over 10000 um and anything that is not a plain number. Its tests cover every side length from 0 to 20 um in grid steps.

### 1.3 Joint study

Magic writes GDS hierarchically, so overlapping instances were checked as GDS. The study builds 32 test parents, each one step of a ring (a horizontal and a turned vertical side with a corner at both ends) for both tap kinds and both step directions, so that all four corner orientations occur. It was run outside CI with the two commands below after `make layout`.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/ring_rule.tcl
signoff run studies/ring_rule.toml --only drc
```

The cases are listed below. All but the last take their offsets from ring::offsets, and the last is placed by hand to reach a segment joint of 0.50 um, which the rule itself never exceeds 0.335 um at.

| Case | L (um) | Segments at (um) | Joint overlaps (um) | DRC |
|---|---|---|---|---|
| abut | 0 | none | corners abut | clean |
| lap0p5 | 0.005 | -0.500 | 0.500, 0.495 | clean |
| lap0p255 | 0.49 | -0.255 | 0.255, 0.255 | clean |
| lap0p005 | 0.995 | -0.005 | 0.005, 0 | clean |
| lap0 | 1.00 | 0 | 0, 0 | clean |
| two | 1.005 | -0.335, 0.335 | 0.335, 0.330, 0.330 | clean |
| three | 2.50 | -0.125, 0.750, 1.625 | 0.125 at each of four | clean |
| joint0p5 | 1.50 | 0, 0.50 | 0, 0.500, 0 | clean |

The run ended with 32 of 32 parents clean in the kit's KLayout deck and in Magic's full rules. The corner as first drawn, a 0.48 um tap square in the middle of the cell, failed in 8 of 16 parents of the first run: a segment that laps a corner by less than 0.18 um leaves a tap gap under the 0.27 um tap spacing (difftap.3). The corner's tap, li and metal 1 now reach its two joined edges, and the rule is unchanged.

### 1.4 Sign-off

The four cells pass DRC and extraction. Their LVS in `signoff run` is open, because that check refuses a schematic that holds no device ("the schematic holds no device"), while a tap cell has only its port. The row idac:lvs:tiars_*tap_* in signoff/pending records this as a fault of the tool. The match that `signoff extract` runs on the same cells stands in. It compares ports, devices and nets, and `make extract`, which CI runs before the tests, stops on a mismatch. In a copy of the project it refused a segment with a stray pfet_01v8 ("pfet_01v8: 1 in the layout, 0 in the schematic") and a p-tap cell whose pin was labelled VDD ("the port VSS has no label on a drawn shape of the top cell").

| Cell | DRC | LVS in signoff run | Match in signoff extract | Wiring (fF) | Area figure (um2) |
|---|---|---|---|---|---|
| tiars_ntap_seg | pass | open (tool) | pass | 0.36 | 1.1424 |
| tiars_ntap_corner | pass | open (tool) | pass | 0.32 | 1.0404 |
| tiars_ptap_seg | pass | open (tool) | pass | 0 | 0.9125 |
| tiars_ptap_corner | pass | open (tool) | pass | 0 | 0.8281 |

The area figures are larger than the outlines, because Magic grows the implants by 0.125 um around the taps in the GDS.

## 2. res_xhigh_po segment tiars_rxhp_seg

### 2.1 Design

The segment is one res_xhigh_po body, 0.35 um wide and 13.43 um long as drawn, with a poly resistor contact head of 2.16 um at each end carrying li, five mcons and metal 1. Magic adds 0.16 um to the drawn length, so the device extracts as sky130_fd_pr__res_xhigh_po_0p35 with l = 13.59 um. A p-tap row 0.34 um high runs across the foot of the cell and makes the model's substrate terminal a labelled pin (SUB). Without it signoff names the substrate node untied_substrate and refuses a SUB port, and the DAC schematic could not tie the segments' substrate to VSS. The site is 1.27 um wide, the width to which Magic grows the 2 kOhm/sq implant, so segments placed side by side share one implant. Three segments at 1.27 um and two stacked at 19.05 um were clean in a scratch DRC run; no array of segments is signed off yet.

The segment is the unit of the on-chip calibration reference and of the later reference current. The calibration drop V = I(k) x R must lie in the controller's 0.4 V to 0.9 V window (the CNT sensor paper, section IV.A, Control Schemes). The sheet corners (+/-15 %) and the model's stated temperature coefficients span 0.676 to 1.358 times nominal from ff 125 C to ss -40 C, so the nominal drop is placed at the window's geometric centre divided by the span's, 0.6 V / sqrt(0.676 x 1.358) = 0.63 V. At level 6 (6.4 uA) this is 98 kOhm, and 100 kOhm was chosen. The segment then serves each level as listed below.

| Level | I(k) | Segments | R | Drop at nominal |
|---|---|---|---|---|
| 0 | 100 nA | 64 in series | 6.4 MOhm | 0.64 V |
| 1 to 5 | 200 nA to 3.2 uA | 2^(6-k) in series | 3.2 MOhm to 200 kOhm | 0.64 V |
| 6 | 6.4 uA | 1 | 100 kOhm | 0.64 V |
| 7 | 12.8 uA | 2 in parallel | 50 kOhm | 0.64 V |
| 8 | 25.5 uA | 4 in parallel | 25 kOhm | 0.64 V |

### 2.2 Resistance over temperature

The testbench benches/cells/rxhp.sp forces 1 uA into A with B and SUB at ground and sweeps the temperature from -40 C to 125 C in one run. It prints the simulated R and the R that the model card's stated coefficients give (tnom 25 C), with the body and the two heads weighted by their shares. The body's tc1 is -1.47e-3 - 5e-7 x the corner's sheet resistance, so -2.47e-3 /K at 2000 Ohm/sq, and its tc2 is 2.7e-6 /K2. The heads have -4.3e-4 /K and -1.3e-5 /K2.

The simulated R is flat over temperature in the kit's ngspice model. The body is an expression of its terminal voltages, and no coefficient is applied to it. Only the heads follow their coefficients, which moves R by 39 Ohm from 25 C to 125 C. The figures are listed below in kOhm.

| Corner | R at -40 C | R at 27 C | R at 125 C | Stated R at -40 C | Stated R at 27 C | Stated R at 125 C |
|---|---|---|---|---|---|---|
| tt | 100.02 | 100.02 | 99.98 | 117.18 | 99.53 | 78.03 |
| ss_cold (res high) | 115.01 | 115.02 | 114.97 | 135.86 | 114.42 | 88.00 |
| ff_hot (res low) | 85.02 | 85.02 | 84.99 | 98.78 | 84.63 | 67.60 |

The schematic gives 100.03 kOhm at tt 27 C (`--schematic`). Two stretch rows hold R at each corner's own temperature inside the window 62.5 kOhm to 140.6 kOhm (0.4 V to 0.9 V at 6.4 uA). The simulated R lies between 84.99 kOhm and 115.01 kOhm, and the stated R between 67.60 kOhm and 135.86 kOhm, so the level-6 drop runs from 0.433 V to 0.870 V. Because the model is flat, benches that depend on R must force it to both ends of the stated span. Note that LVS does not compare resistor bodies, so the length is held by the test of section 2.3.

### 2.3 Hand figure

The hand figure (hand::rxhp_resistance in hand/hand_rxhp.tcl) is 2000 Ohm/sq times the squares of the body plus two heads. The effective length is the drawn length plus 0.16 um less 0.0592 um, and the effective width is 0.35 um less 0.056 um and less 0.0672 x (0.69 um - 0.35 um) for current crowding, 0.2712 um. Each head is 188.2 Ohm um / (0.2712 um + 1.41 um) = 112 Ohm. This gives 100.03 kOhm, or 7.38 kOhm per um of body. `make test` holds the simulated R at tt to it within 10 % and to 100 kOhm within 0.5 %, and the stated R at -40 C and 125 C to the hand formula within 2 %. They agree within 0.01 %.

### 2.4 Mismatch

The calibration reference is sized from the mismatch of one segment. `make mc-segment RUNS=200 WORKERS=2` runs benches/cells/rxhp_mc.sp on the extracted segment at tt_mm and 27 C, ten segments a sample at 1 uA each, one `reset` a seed over seeds 1 to 200 (montecarlo/mc_segment.tcl). The sigma of one segment is taken from the ratios of the pairs 1/2, 3/4 and so on, 1,000 ratios in all, whose spread is sqrt(2) times the segment's. The figures below are from that run on the working tree of the commit that brought the target.

| Figure | Value |
|---|---|
| Mean R | 100.027 kOhm |
| Sigma of one segment, simulated | 2.119 % |
| Sigma of one segment, by hand | 2.123 % |

The hand figure takes the coefficients of the combined library that the benches load. The body varies by 4.64 % / sqrt(W L) (sw_mm_sky130_fd_pr__res_xhigh_po), 2.128 % for W = 0.35 um and L = 13.59 um, on 99.80 kOhm. Each head varies by 6.3 % / sqrt(W) (sw_mm_sky130_fd_pr__res_generic_po_head), 10.65 % on 111.9 Ohm, and the card draws the two heads apart. Together this gives 2.123 %. Note that the card of libs.ref, which the combined library does not load, states 3.47 % / sqrt(W L) for the body and would give 1.59 %. `make test` runs the same 200 seeds and holds the simulated sigma to the hand figure within 10 %, and the mean to 100.03 kOhm within 0.5 %. With 1,000 ratios the simulated sigma is known to about 2 % at one sigma.

At 2.12 % a segment, a level needs about 37 segments in series-parallel for a sigma of 0.35 % (TIARS architecture, section 4.5), against the one to 64 segments of the table in section 2.1. The reference itself is not drawn yet, and the calibration study stays open in tiars:study:calibration.

## 3. MIM unit tiars_mim_unit

### 3.1 Design

The unit is one cap_mim_m3_1 of 10 um x 10 um. Its top plate is the capm layer, contacted to metal 4 by 576 via3 cuts (counted with KLayout in the GDS of a sign-off run), and its bottom plate is metal 3, which surrounds the capm by 0.14 um. The outline is 10.28 um x 10.28 um (105.68 um2). The unit serves later blocks: the filtered copy of VBP for the output cascodes, which the DAC keeps as an option against the coupling of OUT into VBP, and the envelope detector of the wake-up receiver. At 10 um a picofarad is five units, the model's edge term is 2.9 % of the value (it doubles at 5 um), and the model's matching coefficient gives 0.046 % for one unit, so matching does not call for a larger unit.

The top plate has the smaller capacitance to the substrate and should carry the sensitive node. Units that share a bottom plate can be placed at a pitch of 10.84 um, and separate capacitors at 11.48 um (capm.2a, capm.2b, capm.11). These pitches follow from the rules and no bank has been run through DRC.

### 3.2 Capacitance

The testbench benches/cells/mim.sp runs two AC analyses at 1 MHz. The first drives the top plate and holds the bottom plate at AC ground through a 0 V source, whose current gives C. The second drives the bottom plate, and each plate's capacitance to the substrate is its driving current less the current between the plates. The results are listed below in fF.

| Corner | C, extracted | C, device alone (`--schematic`) | Hand figure | Top plate to substrate | Bottom plate to substrate |
|---|---|---|---|---|---|
| tt | 214.86 | 206.04 | 206.00 | 1.45 | 2.99 |
| ss_cold (cap high) | 242.88 | 234.06 | 233.93 | 1.45 | 2.99 |
| ff_hot (cap low) | 188.78 | 179.96 | 179.96 | 1.45 | 2.99 |

The kit's model has no temperature or voltage term, so the corners differ only by their cap corner, and ff_85 repeats ff_hot. The extracted value is 4 % above the device, because Magic counts the metal 4 over metal 3 overlap through the capm (8.40 fF of the 8.82 fF of extracted plate coupling). The technology file places the capm plane outside the metal stack, so the extraction does not see that the capm, which belongs to the top plate, shields metal 4 from metal 3. The extracted substrate figures do not follow the cap corner. The stretch row mim_unit_c holds C between 175 fF and 250 fF at tt, ss_cold and ff_hot, which spans the kit's cap corners with the extracted overlap.

### 3.3 Hand figure

The kit's model is C = ca (W + dw) (L + dw), so hand::mim_capacitance in hand/hand_mim.tcl takes Carea = ca and Cperim = ca dw / 2 per um of perimeter, and leaves out the constant ca dw^2 (0.045 fF at tt). With ca = 2.00 fF/um2 and dw = 0.15 um at tt it gives 206.00 fF. `make test` holds the extracted C at tt to it within 10 % (4.3 % apart).

## 4. PNP unit tiars_pnp_unit

### 4.1 Design

The unit is one vertical pnp_05v5 with an emitter of 0.68 um x 0.68 um, drawn by hand: a p+ emitter in the n-well base, an n+ base ring and a p+ collector ring on the substrate, 3.22 um square. Magic extracts it as sky130_fd_pr__pnp_05v5_W0p68L0p68 because the emitter area lies between 0.45 um2 and 0.47 um2, and any other emitter size extracts as a device that the models do not define. The emitter carries four licon cuts and one mcon, the base ring 14 of each and the collector ring 30 of each, as counted in the GDS of a sign-off run.

The W0p68L0p68 was chosen over the W3p40L3p40. At 1 uA it runs at 3 % of its high-current knee (IKF 33 uA). It is the size that the kit characterised directly, while the W3p40L3p40 model is derived from it and gives only 4.7 times the saturation current for 25 times the emitter area. The unit is small, so the later reference can build its 1:N pair and a common-centroid array from repeated units. The cost is mismatch, a Vbe sigma of 0.44 mV for one unit by the model's IS mismatch, which falls with the square root of the unit count.

The collector is the substrate. In the lone cell Magic names the substrate node after the label C on the collector ring, and LVS matches it as an ordinary port. A block that places the unit must tie C to its ground, since the substrate is one node.

### 4.2 Vbe and its slope

The testbench benches/cells/pnp.sp runs the unit diode connected, with base and collector at 0 V and 1 uA forced into the emitter. It prints Vbe at the corner temperature and the slope at 27 C from a `dc temp` sweep, as the central difference over 26 C to 28 C. The results are listed below.

| Corner | Vbe (V) | Hand Vbe (V) | Slope at 27 C (mV/K) | Hand slope (mV/K) |
|---|---|---|---|---|
| tt, 27 C | 0.7425 | 0.7382 | -1.725 | -1.742 |
| ss, -40 C, res high | 0.8570 | 0.8538 | -1.713 | -1.729 |
| ff, 125 C, res low | 0.5606 | 0.5552 | -1.739 | -1.758 |
| ff, 85 C, res low | 0.6342 | 0.6293 | -1.739 | -1.758 |

Note that the res corner moves the saturation current, because the model divides IS by the p+ sheet parameter. Stretch rows hold Vbe in a window of 1 % below to 2 % above the hand figure at each corner and the slope between -1.77 mV/K and -1.69 mV/K. Each window excludes two units in parallel and the W3p40L3p40, so a wrong device is caught.

### 4.3 Hand figure

hand::pnp_vbe and hand::pnp_slope in hand/hand_pnp.tcl take all of the emitter current as collector current and scale IS and NF with temperature as ngspice's BJT model does, with the parameters of the nominal device (IS 1.40e-18 A at tnom 30 C, NF 1.028, XTI 1.1, EG 1.2 eV). The slope is (Vbe - NF (EG + XTI Vt)) / T plus the term of the temperature dependence of NF. The simulated Vbe lies 4.3 mV (0.6 %) above the hand figure at tt, mostly from the model's reverse Early voltage (VAR 4.3 V), which diode connection puts Vbe across. The hand slope is 1 % steeper than the simulated one. `make test` holds the two at tt within 1 % and 3 %. A doubled IS moves Vbe by 2.5 % and a doubled XTI moves the slope by 5.5 %.

## 5. Tie-down tiars_tiedown

### 5.1 Design

The tie-down gives a metal 3 gate line of the DAC a diffusion to discharge into while metal 3 is etched (Unit array tiars_idac_array and core tiars_idac_core, section 4.4). It is an off pfet_01v8 whose gate, source and n tap sit on VDD, so the line sees only the drain junction and the leakage of an off device. L is 0.5 um, like the unit's switch, because a minimum-length device leaks about 1 nA at ff 85 C and the core holds 100 tie-downs. A diode would do the same for the antenna rule, but the drain of an off device extracts cleanly with wire resistance.

The cell is 1.25 um x 2.15 um. The n-well fills it, so that cells in a row and the array's well merge, and the cell carries its own tap, so that a lone cell meets the n-well tap and latch-up rules. Its pins are listed below in um, from the lower left of the outline.

| Pin | Layer | Position | Net in the core |
|---|---|---|---|
| D | metal 2 | x 0.63 to 0.89, y 1.635 to 1.955 | one gate line |
| VDD | metal 1 rail across the cell | y 0.24 to 0.53 | VDD |

The tap sits below the source at x 0.55 to 0.97, y 0.18 to 0.60, and the poly contact of the gate lies to the left of the device, 0.235 um from its diffusion (licon.9 with psdm.5a).

### 5.2 Sign-off

In `make signoff` the cell passes DRC, LVS (one device and two ports) and extraction (0.74 fF of wiring).

## 6. Logic gates

### 6.1 Design

The thermometer decoder is built from three static CMOS gates of the project's own drawing. They share one row, so the decoder can place them side by side in any order. A metal 1 rail runs along the bottom (VSS) and the top (VDD) of every cell, and the n-well covers the upper part of the cell across its whole width, so abutted cells share the rails and the well. Each cell carries its own p-tap and n-tap, stacked up to the rails through a licon and an mcon, so a lone cell is complete.

The gates are vertical poly lines over a row of nfet_01v8 at the bottom and a row of pfet_01v8_hvt at the top, both of L 0.15 um. The pfets are high-Vt to keep the decoder's leakage low at 125 C (section 6.3). Sources and drains are wired in li. Every signal pin is a metal 1 pad of 0.32 um x 0.32 um in one band between the rows, where the decoder lands a via1 of 0.26 um and runs a metal 2 line up out of the cell. An input pad sits on a poly contact at the end of a poly tab from its gate. The output pad sits on a li bar that joins the nfet and pfet drains. The cells hold no metal 1 but the rails and the pads, and no metal 2.

The taps sit in a column at the left edge of the cell and not in strips under the rails. Strips would make the row about 4.0 um high, since each needs a tap and a tap spacing above or below its device row. The column widens each cell by about 0.7 um, and the decoder's row has room for that. The height is set by the NAND's nfets and the NOR's pfets, which are the tallest devices below and above the common well edge. The poly contacts in the pin band lie at the minimum spacing from the NAND's nfets (licon.14) and from the pfets (licon.9), so a change of device size has to move the rows and the band together.

The row's dimensions are listed below in um, from the lower left of a cell. tcl/gates.tcl holds them for the generators and the decoder.

| Item | Position |
|---|---|
| Height | 3.20 |
| VSS rail, metal 1 | y 0 to 0.44, whole width |
| VDD rail, metal 1 | y 2.76 to 3.20, whole width |
| n-well | y 1.415 to 3.20, whole width |
| Pin pads, metal 1 | y 1.19 to 1.51, x 0.16 either side of the pin x |
| nfet row, pfet row | from y 0.235, from y 1.67 |
| p-tap, n-tap | x 0.18 to 0.59, y 0.135 to 0.425 and y 2.73 to 3.02 |

The cells are listed below. The pin x is the centre of the pin's pad, measured from the cell's left edge.

| Cell | Devices, L 0.15 um | Width (um) | A | B | Y |
|---|---|---|---|---|---|
| tiars_inv | nfet W 0.52 um, hvt pfet W 0.84 um | 1.73 | 0.96 | | 1.42 |
| tiars_nand2 | two nfets W 0.84 um in series, two hvt pfets W 0.84 um in parallel | 2.16 | 0.57 | 1.84 | 1.205 |
| tiars_nor2 | two nfets W 0.52 um in parallel, two hvt pfets W 1.26 um in series | 2.54 | 1.00 | 2.27 | 1.635 |

The procedure gates::check in tcl/gates.tcl refuses a pin list in which two pins lie closer than 0.46 um or a pin lies closer than 0.23 um to an edge of its cell. At that pitch and margin the pads and the decoder's metal 2 lines keep their 0.14 um spacing, also across abutted cells. Diffusion, poly, li and the pads stay at least half their layer's spacing from the side edges, and pfets and the n-tap stay 0.18 um inside them for the well's enclosure. Note that the decoder's metal 2 line must also reach 0.03 um below the via1, because metal 2 needs 0.085 um around the cut on two opposite sides (m2.5).

### 6.2 Sign-off

The three cells are listed in the library of signoff/idac.toml and are signed off there as lone cells, beside the decoder and the DAC that use them. The figures below come from `make signoff` on the working tree of the commit that brought the high-Vt pfets; its DRC, LVS and extraction passed for all three.

| Cell | DRC | LVS | Wiring (fF) | Area figure (um2) |
|---|---|---|---|---|
| tiars_inv | pass | pass, 2 devices and 4 ports | 1.25 | 5.536 |
| tiars_nand2 | pass | pass, 4 devices and 5 ports | 1.79 | 6.912 |
| tiars_nor2 | pass | pass, 4 devices and 5 ports | 1.95 | 8.128 |

The same run passed DRC and LVS on tiars_idac_decoder (92 devices and 16 ports) and on tiars_idac (1632 devices and 9 ports). The wiring and the areas equal those of the first landing's gates with standard pfets, because the high-Vt implant adds no conductor and moves no shape. The area figures equal the outlines, since the rails and the well span the whole cell. signoff runs its original check only on a configuration of kind cells and not on signoff/idac.toml, which is of kind analog, so `make original`, which `make test` runs, runs it through signoff/gates.toml, a cell library of the three gates alone. Each gate differs from all 1170 kit cells. A row of signoff/pending records the gap. For the first landing a scratch parent held every ordered pair of the three cells, each of the two plain or mirrored, 36 pairs in all, with a via1 and a metal 2 line on every pin as the decoder draws them. It was clean in the kit's KLayout deck and in Magic's full rules, in the scratch run `signoff run build/scratch/abut.toml --only drc`. That run was not repeated for the high-Vt gates; the decoder strip, which abuts them in its own order, passed DRC in the run above.

`tclsh tests/run.tcl gates` checks that each committed view equals its generator's output, that the pins, rails and well lie where tcl/gates.tcl says, that no shape but the rails and the well comes near a side edge, and that the schematics hold the devices above. It also holds gates::check to its limits with cases just past each of them and with garbled entries.

### 6.3 Leakage and delay of candidate gates

The first landing built the gates of pfet_01v8 and nfet_01v8, both of L 0.15 um, and at ff 125 C their decoder lifted the DAC's overhead to 3.763 uA (Compliance, bias, leakage and settling of the current DAC tiars_idac, section 3.1). The study `tclsh studies/gates/gate_leakage.tcl` sets the candidates below against each other. For each one it writes the three gates with the cells' widths, junction areas of 0.29 um of diffusion on either side of each gate, and runs on the kit's models with gmin at 1e-15 S:

- each gate alone on its own supply in every input state, for its supply leakage;
- the decoder schematic blocks/idac/tiars_idac_decoder.spice on those gates, on its own supply with its outputs unloaded, with EN low and at each code from 0 to 15 with EN high;
- a NAND2 line driver into 1.3 pF, the heaviest gate line, with 1 ns input ramps on each input and on an inverter ahead of input A, and the on-current of its pfet and of its two series nfets at |Vgs| = |Vds| = VDD for the hand figure C x VDD / 2 / Ion.

The study writes all its tables to studies/gates/results.txt, which is generated and is committed with it. The figures below come from its run on the working tree of the commit that brought the high-Vt gates, 78 ngspice runs two at a time in 5 min 54 s on two cores. The overhead is the 1 uA reference plus the decoder's worst of EN low and the sixteen codes; the tie-downs add picoamperes and are left out.

| Candidate | pfet, L (um) | nfet, L (um) | One off pfet, INV input high, ff 125 C (nA) | One off nfet, INV input low, ff 125 C (nA) | Decoder worst, ff 125 C (uA) | Overhead, ff 125 C, 1.8 V and 1.62 V (uA) | Line rise and fall, ss -40 C (ns) | Line rise, ss -40 C, 1.62 V (ns) |
|---|---|---|---|---|---|---|---|---|
| c1 | pfet_01v8, 0.15 | 0.15 | 108.4 | 0.0542 | 2.943 (code 15) | 3.943, 3.186 | 11.16, 5.475 | 14.17 |
| c2 | pfet_01v8_hvt, 0.15 | 0.15 | 0.7205 | 0.0542 | 0.0200 (code 15) | 1.0200, 1.0161 | 15.86, 5.475 | 21.52 |
| c3 | pfet_01v8_hvt, 0.15 | 0.3 | 0.7205 | 0.0674 | 0.0200 (code 15) | 1.0200, 1.0161 | 15.87, 7.867 | 21.54 |
| c4 | pfet_01v8, 0.35 | 0.3 | 0.0130 | 0.0674 | 0.0010 (code 3) | 1.0010, 1.0010 | 26.52, 7.870 | 38.38 |
| c5 | pfet_01v8_hvt, 0.35 | 0.5 | 0.0119 | 0.0255 | 0.0008 (code 2) | 1.0008, 1.0008 | 34.48, 10.96 | 53.88 |
| x1 | pfet_01v8, 0.18 | 0.15 | 6.357 | 0.0542 | 0.1736 (code 15) | 1.1736, 1.1455 | 13.88, 5.475 | 18.32 |

The off pfets carry the decoder's leakage. In c1 one off pfet of W 0.84 um leaks 108 nA at ff 125 C, two thousand times an off nfet of W 0.52 um. The high-Vt pfet of the same size leaks 0.72 nA, 150 times less; a pfet of L 0.18 um cuts it only seventeen times, and one of L 0.35 um over eight thousand times. A longer nfet buys nothing at ff 125 C, since the nfets leak little there: c3 reads the same decoder current as c2 to 0.3 %.

The project takes c2, pfet_01v8_hvt and nfet_01v8, both of L 0.15 um. Its decoder draws 20 nA at worst at ff 125 C, so the overhead stays 0.48 uA under the 1.5 uA of the row overhead_every_corner at 1.8 V and at 1.62 V. c4 and c5 take about 19 nA more off, under 2 % of the overhead. They would make the gate line rise in 26.5 ns and 34.5 ns at ss -40 C, 1.7 and 2.2 times c2's, and need longer poly in both rows, which moves the rows and the pin band together (section 6.1). c2 keeps every shape of the cells and adds only the high-Vt implant over the pfet row. It costs 4.7 ns on the slowest edge at ss -40 C, from 11.16 ns to 15.86 ns against a hand figure of 14.36 ns, and 21.5 ns at 1.62 V. Both are over four thousand times inside the 100 us settling window. The decoder bench on the extracted layout reads 15.99 ns at ss -40 C (Thermometer array of the current DAC tiars_idac, section 9.3).

At ss -40 C the states of c2 whose off devices are nfets read 1.8 fA to 8.4 fA, a few times the 1e-15 S x 1.8 V = 1.8 fA that gmin alone carries from each node, so those figures say only that the leakage is negligible. The states with an off pfet read 1.1 pA to 2.5 pA. The study draws no choice from the cold figures.

`tclsh tests/run.tcl gate_study` tests the study's readers and picks on committed logs and runs three of its decks for real. The cases are listed below.

| Case | Result |
|---|---|
| a log of the ten leakage figures | read, each value as printed |
| no log file, a figure of '1.508000e-0x', a log without its last figure | the study fails |
| a log with ngspice's note "Transient op started", a figure printed twice with two values, an Error line | the study fails |
| a negative supply current | the study fails |
| line A 0.99 mV from each rail before its edges | passes |
| line A 1.01 mV above 0 V, -1.01 mV, or 1.01 mV below VDD | the study fails, not settled |
| a deck that ngspice cannot read | a failure and no figures |
| largest of 1 and 3, of 3 and 1, of a tie, and of a range that leaves out a larger value | the index of the larger, the first of a tie, inside the range |
| the overhead with its worst at EN low, at code 15 and at code 3 | 1 uA plus that worst |
| c2 at ff 125 C: NAND2 with both inputs high against the INV with its input high, NOR2 with both low against the INV with its input low | 2 within 2 %, two off devices in parallel against one |
| c2 at ff 125 C: the decoder with EN low and at codes 0, 7 and 15 | within 1 % of the sum of its 26 gates' leakages in the states that the schematic puts them in |
| c2 at ss -40 C: the rise and fall of inputs A and B | within 0.85 to 1.25 times C x VDD / 2 / Ion |

## 7. Corner crossings

The three benches were run once outside CI at the crossings of studies/primitive_crossings.toml, with `signoff sim studies/primitive_crossings.toml BENCH --corner NAME --samples 0`. The results are listed below. In that file ss_cold_low is ss -40 C with res and cap low and ff_hot_low is ff 125 C with res and cap high, both at 1.62 V.

| Crossing | R (kOhm) | Stated R (kOhm) | Level-6 drop, stated (V) | C (fF) | Vbe (V) | Slope (mV/K) |
|---|---|---|---|---|---|---|
| ss, -40 C, res and cap low | 85.02 | 98.78 | 0.632 | 188.78 | 0.8505 | -1.741 |
| ff, 125 C, res and cap high | 114.97 | 88.00 | 0.563 | 242.88 | 0.5718 | -1.710 |
| fs and sf, -40 C, 1.62 V | 100.02 | 117.18 | 0.750 | 214.86 | 0.8516 to 0.8545 | -1.727 to -1.719 |
| fs and sf, 125 C, 1.62 V | 99.98 | 78.03 | 0.499 | 214.86 | 0.5657 to 0.5673 | -1.727 to -1.719 |
| ss, -40 C, 1.98 V | 100.02 | 117.18 | 0.750 | 214.86 | 0.8540 | -1.726 |
| ff, 125 C, 1.98 V | 99.98 | 78.03 | 0.499 | 214.86 | 0.5666 | -1.723 |

Every resistor and capacitor figure stays inside the span of the binding corners, and the level-6 drop stays inside 0.4 V to 0.9 V. The pnp at ff 125 C with res high gives a Vbe of 0.5718 V, 5 mV above the window of the ff_hot row, which belongs to res low. The window identifies the device at its own corner and is not a limit of the unit, but the later reference must budget for the whole span of 0.549 V to 0.572 V at 125 C.
