<!-- ------------------------------------------------------------------------------
     array.md    DAC unit array and core datasheet
     ------------------------------------------------------------------------------ -->

# Unit array tiars_idac_array and core tiars_idac_core

## 1. Design

The DAC's unit array holds 272 sites in 8 rows of 34 columns: the 255 units of the segments S0 to S8, the 10 reference units R and 7 in-array dummies D. A ring of 88 dummy sites borders it, so that every active site is surrounded on all four sides by sites of the same outline and front-end layers. Every site is a tiars_unit_cs or a tiars_unit_dummy of 2.60 um x 22.65 um (Unit current source tiars_unit_cs, section 2), placed in one orientation. The array with its ring is 36 x 10 sites, 93.6 um x 226.5 um, and `make signoff` reports 21,200 um2 for it.

The sites are listed below.

| Name | Cell | Sites | Function |
|---|---|---|---|
| S0 to S8 | tiars_unit_cs | 1, 1, 2, 4, 8, 16, 32, 64, 127 | output segments, level k turns on S0 to Sk |
| R | tiars_unit_cs | 10 | reference units, always on |
| D | tiars_unit_dummy | 7 | in-array dummies that fill the rectangle |
| B | tiars_unit_dummy | 88 | dummy ring |

The layout is built in `make` by blocks/idac/tiars_idac_array.tcl from the segment map blocks/idac/segments.map. The schematic is written from the same map by scripts/array_schematic.tcl into build/idac/tiars_idac_array.spice.

The core tiars_idac_core places the array inside an n-well tap ring on VDD and a p-tap ring on VSS (section 5). The straps, which will wire the units to their gate lines, bias lines and output, are not drawn yet.

## 2. Segment map

The map has one line for each row, the top row first, and one name for each site. Row 0 is at the bottom and column 0 at the left of the layout.

Every site (r, c) is paired with its point reflection (7 - r, 33 - c) about the array centre, so a segment built from whole pairs has its centroid exactly on the centre. S0 and S1 have one unit each and share the pair nearest the centre, at (3, 16) and (4, 17), which leaves each half a site from the centre in x and y. S8 (127 units) and D (7 sites) share one pair. The other pairs are ordered by their distance from the centre in um and dealt to the segments by a smooth weighted round robin, in proportion to each segment's pairs, so that every segment draws its units evenly from near the centre and from the edges.

scripts/segment_map.tcl writes the map from the segment sizes in blocks/idac/segments.tcl. The map is committed, and signoff compares it with the one that `make` writes again into build/idac/segments.map.

The centroid of each segment, as read from the built layout by `make checks`, is listed below in site pitches (2.60 um in x, 22.65 um in y).

| Segment | Units | x offset | y offset |
|---|---|---|---|
| S0 | 1 | -0.500 | -0.500 |
| S1 | 1 | 0.500 | 0.500 |
| S2 to S7 | 2 to 64 | 0.000 | 0.000 |
| S8 | 127 | -0.122 | 0.012 |
| R | 10 | 0.000 | 0.000 |

Level 0 is S0 alone, so its centroid lies 1.30 um left of and 11.33 um below the array centre. Levels 1 to 7 are centred exactly, and level 8 lies 0.061 site pitch left of the centre (127/255 of the offset of S8). A linear gradient of g per um along y therefore moves the ratio of every level to level 0 by g x 11.33 um, and one along x by g x 1.30 um.

## 3. Tilers

The tilers are Tcl procedures in tcl/tilers.tcl, run in Magic on the cell being edited.

| Procedure | Arguments | Result |
|---|---|---|
| tiler::cc_array | map, expected units per segment, unit cell, dummy cell, origin x and y (um) | one instance per site, named SEGMENT_rROW_cCOLUMN (D_rROW_cCOLUMN for in-array dummies) |
| tiler::dummy_border | dummy cell | one ring of dummy sites around the instances of the cell, named B_S_i and B_N_i along the bottom and top rows (corners included) and B_W_j and B_E_j up the sides |
| tiler::guard_ring | box x1 y1 x2 y2 (um, the ring's outer edge), tap segment cell, tap corner cell, name prefix | a closed tap ring along the inside of the box: corners PREFIX_SW, PREFIX_SE, PREFIX_NE and PREFIX_NW, segments PREFIX_S_i and PREFIX_N_i along the bottom and top and PREFIX_W_j and PREFIX_E_j up the sides |

All three check every input before they place an instance. cc_array fails on a missing map, a map with no rows, rows of unequal length, a name that is neither an expected segment nor D, a segment count that differs from the expected one, a cell that Magic cannot read, and a unit and dummy cell of different sizes. dummy_border fails on a cell with no instances, and on instances that do not fill a rectangle of whole dummy sites. guard_ring fails on a box corner that is not a number or lies off the 0.005 um grid, on a negative box (its upper right corner below or left of its lower left), on a box less than two corners (1.68 um) wide or high, on a cell that Magic cannot read, on a segment wider than the 0.84 um band, and on a prefix that is not a plain name or is already in use. The build scripts then exit without saving, so that no layout is written.

guard_ring places each side between two corners with the segment offsets of the tap ring cells (Primitive cells, section 1.2), so that every side of any length on the grid closes without a gap and with no joint overlapping by more than 0.50 um. A box of 1.68 um x 1.68 um holds the four corners alone. The segments are turned by 90 degrees on the left side and by 270 degrees on the right, and the corners are placed as 0, h, 180 and v, so that every piece has its outer edge on the box.

## 4. Wiring before the straps

Each unit's VBP, VBC, G and OUT stripes stay open until the strap tiler is drawn, so that in the schematic each of them is a net of its own. The VDD stripe runs the full height of every site and joins a column by abutment. A metal 3 line across the bottom row of the dummy ring joins the columns through one via2 on each VDD stripe, because signoff refuses a source that reaches its net only through the well. The line carries the VDD pin of the array.

## 5. Guard rings

tiars_idac_core is built in `make` by blocks/idac/tiars_idac_core.tcl. The array sits at the origin, and guard_ring draws the n-well tap ring on a box 0.84 um outside the array's edge and the p-tap ring 0.84 um outside that. The n-well ring abuts the array, so its well and the array's well are one, and its taps lie 0.36 um from the nearest p+ diffusion of the dummy ring. The p-tap ring abuts the n-well ring, and its taps lie 0.18 um outside that well.

The array's metal 3 VDD line (section 4) is carried on across the n-well ring on both sides and joined to the ring's metal 1 by a via1 and via2 stack, so that the ring and the array share VDD in metal. The pins are labelled in the core on metal 1, VDD over the left stack and VSS on the left side of the p-tap ring, both at the height of the VDD line. Until the straps bring the reference gates to VSS, VSS reaches only the substrate, and the schematic blocks/idac/tiars_idac_core.spice holds just the array.

The rings are listed below, with the piece counts that `make checks` reads from the built core.

| Ring | Net | Box (um) | Pieces |
|---|---|---|---|
| n-well tap | VDD | -0.84, -0.84 to 94.44, 227.34 | 646 |
| p tap | VSS | -1.68, -1.68 to 95.28, 228.18 | 654 |

By hand, a ring of W x H takes four corners and ceil(W - 1.68 um) segments on the bottom and top and ceil(H - 1.68 um) on each side, 4 + 2 x 94 + 2 x 227 = 646 and 4 + 2 x 96 + 2 x 229 = 654. The core is 96.96 um x 229.86 um, and `make signoff` reports an area of 22,251 um2 for it, against 23,160 um2 for the array with two rings of about 3 um in the plan.

## 6. Layout checks

The three checks read the built layout, not the map or the tilers' arguments. They are run by tcl/array_checks.tcl, which reads the Magic file line by line and stops on any line it does not understand, on a file that does not end with Magic's end marker, and on a file with no instances. `make checks` runs the centroid and dummy ring checks on build/idac/tiars_idac_array.mag and the guard ring check on build/idac/tiars_idac_core.mag, and `make test` runs `make checks` first.

| Check | Passes when | Prints |
|---|---|---|
| centroid | the centroid of each segment lies within one site pitch of the mean of all core sites, in x and in y | each segment's offset in site pitches, the worst offset, and one line beginning 'centroid check failed' for each offset past the limit |
| dummy ring | every site on the outer row and column of every side holds exactly one dummy cell, and every instance lies on the site grid | the number of ring sites, or one line for each empty ring site or ring site holding another cell |
| guard ring | each ring named (n, p) is one closed loop of tap diffusion, li and metal 1 around every instance that is not a ring piece, and every piece carries a tap contact under an mcon | the pieces, tap contacts and stacked mcons of each ring, or one line beginning 'guard ring check failed' for each finding |

The centroid check keeps its sums in whole layout units, so that a segment exactly one pitch off passes. It takes each site's segment from the instance name, and the pitch from the instance size, which must be the same for every site. Once the straps are drawn, the segment must come from the net on each unit's G pin in the extracted netlist instead, so that a strap fault is caught too; that item stays open in signoff/pending.

The guard ring check reads the cell of every instance of the layout. An instance whose cell draws n+ or p+ tap diffusion of its own is a piece of that kind's ring, and any other instance, such as the array, must lie inside the ring. The pieces' shapes are placed by their transforms and cut into rows between their own edges. Within a row the shapes and the spaces between them form runs. Runs of shape in neighbouring rows join where they overlap along an edge, and runs of space join where they touch at all, even at one corner point, so that two shapes that meet only at a point leave the ring open. A closed ring is one shape with exactly one enclosed space, and it must hold for the tap diffusion (with the tap contacts), for li (with the contacts and mcons) and for metal 1 (with the mcons). Each piece must also hold a tap contact and an mcon over it. `make guard-ring` took 0.4 s on the core.

## 7. Sign-off and faults

tiars_idac_array passes DRC (the kit's KLayout deck and Magic's full rules), LVS (1,440 devices and one port) and extraction in `make signoff`, with 8,248 fF of extracted wiring. tiars_idac_core passes the same three, with 1,440 devices and two ports (VDD and VSS) in LVS and 8,354 fF of wiring. The three checks pass in `make checks`.

The planted fault k8_one_sided builds the array from tests/cases/k8_one_sided.map, which puts the 127 S8 units and one dummy in the 16 left columns. The layout still passes DRC and LVS, and extraction cannot see a gradient. The centroid check reads S8 at -8.941 site pitches in x (by hand, 960 / 127 - 16.5 = -8.941) and fails, which `make signoff` confirms.

The planted fault ring_tap_removed (tests/faults/ring_tap_removed.patch) deletes the segment PT_S_40 from the bottom of the core's p-tap ring after the tiler has placed it. The ring's taps stay joined round the rest of the loop, and a scratch `signoff run --only drc,lvs` on the faulty core passed both. The guard ring check reports that the p ring's tap diffusion, li and metal 1 enclose nothing, and `make signoff` confirms that the fault is caught. The same deletion from the n-well ring (NT_S_40) was tried first. It also failed DRC, because the neighbouring segments' wells leave a notch under 1.27 um (nwell.2a), so the p-tap ring is the case that only the guard ring check can see.
