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

The layout is built in `make` by blocks/idac/tiars_idac_array.tcl from the segment map blocks/idac/segments.map, and the strap tiler wires it from the same map (section 4). The schematics of the array and the core are written from the map by scripts/array_schematic.tcl into build/idac/tiars_idac_array.spice and build/idac/tiars_idac_core.spice.

The core tiars_idac_core holds the array, a strip of antenna tie-downs along its right edge, an n-well tap ring on VDD and a p-tap ring on VSS (section 5). Its pins sit on metal 4 at its lower edge, where the decoder will be placed. They are listed below.

| Pin | Net in the array | Function |
|---|---|---|
| VDD | VDD | supply, sources, n-well and tap ring |
| VSS | VSS (GR lines) | ground, p-tap ring and the reference units' switch gates |
| IREF | VBP and VBC | reference input, mirror gates and cascode gates |
| OUT | OUT | output current |
| G0 to G8 | G0 to G8 | active-low switch gates of S0 to S8 |

## 2. Segment map

The map has one line for each row, the top row first, and one name for each site. Row 0 is at the bottom and column 0 at the left of the layout.

Every site (r, c) is paired with its point reflection (7 - r, 33 - c) about the array centre, so a segment built from whole pairs has its centroid exactly on the centre. S0 and S1 have one unit each and share the pair nearest the centre, at (3, 16) and (4, 17), which leaves each half a site from the centre in x and y. S8 (127 units) and D (7 sites) share one pair. The other pairs are ordered by their distance from the centre in um and dealt to the segments by a smooth weighted round robin, in proportion to each segment's pairs, so that every segment draws its units evenly from near the centre and from the edges.

scripts/segment_map.tcl writes the map from the segment sizes in blocks/idac/segments.tcl. The map is committed, and signoff compares it with the one that `make` writes again into build/idac/segments.map.

The centroid of each segment, as the centroid check reads it from the wiring of the built array in `make checks`, is listed below in site pitches (2.60 um in x, 22.65 um in y).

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
| tiler::straps | map, expected units per segment, strap plan, unit cell, dummy cell | metal 3 row lines, via2 joins from the unit stripes, metal 4 joins with their via3s, and a port label for each net (section 4) |
| tiler::tiedowns | tie-down cell, strap plan, strip position x and y (um), rows, site height, rail end (um) | a tie-down on every gate line of every row, named T_rROW_NET, with its stub, via2 and VDD rail (section 4.4) |

Every tiler checks all its inputs before it places an instance or paints a shape. cc_array fails on a missing map, a map with no rows, rows of unequal length, a name that is neither an expected segment nor D, a segment count that differs from the expected one, a cell that Magic cannot read, and a unit and dummy cell of different sizes. dummy_border fails on a cell with no instances, and on instances that do not fill a rectangle of whole dummy sites. guard_ring fails on a box corner that is not a number or lies off the 0.005 um grid, on a negative box (its upper right corner below or left of its lower left), on a box less than two corners (1.68 um) wide or high, on a cell that Magic cannot read, on a segment wider than the 0.84 um band, and on a prefix that is not a plain name or is already in use. straps fails on a map that does not match the placed array (a site count, position, cell or instance name that differs from the map), on a segment with no gate line or a plan that names an unknown segment, on a line order without a VBC, VBP, OUT or VDD line or with OUT beside VBP or VBC, on more lines than fit in a site, and on a join column outside the array, a join on a net with no line or a net with no join. tiedowns fails on a position that is not a number, a row count that is not a whole number, a cell whose size differs from tcl/tiedown.tcl, rails that end inside the strip, and a cell that already holds tie-downs. The build scripts then exit without saving, so that no layout is written.

guard_ring places each side between two corners with the segment offsets of the tap ring cells (Primitive cells, section 1.2), so that every side of any length on the grid closes without a gap and with no joint overlapping by more than 0.50 um. A box of 1.68 um x 1.68 um holds the four corners alone. The segments are turned by 90 degrees on the left side and by 270 degrees on the right, and the corners are placed as 0, h, 180 and v, so that every piece has its outer edge on the box.

## 4. Straps

### 4.1 Row lines

Every row of sites, border rows included, carries the same 15 metal 3 lines along its whole length. The lines are 0.34 um wide at a pitch of 0.70 um, the lowest 6.25 um above the row's lower edge. Each unit joins each of its five metal 2 stripes to the line of its own net with one via2, and its VDD stripe to both VDD lines. Dummy sites, in the array and in the border, join only their VDD stripe. The lines are listed below from the bottom of a row.

| Lines | Net | Joined from |
|---|---|---|
| G0 to G8 | segment gate lines | the G stripe of each unit of S0 to S8 |
| GR | VSS | the G stripe of each reference unit, which is always on |
| VBC | VBC | the VBC stripe of every unit |
| VDD | VDD | the VDD stripe of every site |
| OUT | OUT | the OUT stripe of each segment unit |
| VDD | VDD | the VDD stripe of every site |
| VBP | VBP | the VBP stripe of every unit and the OUT stripe of each reference unit |

The reference units' outputs join VBP, so each reference unit is diode connected through its own cascode. OUT lies between two VDD lines, so it never runs beside VBP or VBC, and the tiler refuses a line order that would put it there. GR sits beside VBC because both are quiet, and the switching gate lines lie below them.

### 4.2 Metal 4 joins

Each column of sites, border columns included, carries one metal 4 join of 0.34 um over the VDD stripe, from the bottom of the array to the top, with a via3 onto each line of its net in every row. The joins of the 13 signal nets lie in the middle columns, as listed below, and the other 23 columns carry VDD. No join column is added outside the dummy ring.

| Columns | 11 to 19 | 20 | 21 | 22 | 23 | 24 | 25 |
|---|---|---|---|---|---|---|---|
| Net | G0 to G8 | VSS | VDD | OUT | VDD | VBC | VBP |

Every site therefore has the same metal above it: the same five metal 2 stripes, the same 15 metal 3 lines and one metal 4 join at the same offset. Only the vias differ between segments, one via2 at the crossing of the G stripe with the segment's own line and one via3 per row in each join column. A join over the VDD stripe also shields the signal stripes below it from the join's own net.

### 4.3 VBC, VBP and the pins

In the core each pin's join runs on down across both tap rings to the core's lower edge, where the pin is labelled. The VBC join stops 0.70 um below the array and meets the VBP join there through a short metal 4 bridge, so VBC and VBP are one net only at the IREF pin. A filter for the cascode gates (finding R10) can be put there later without touching the array. The VSS join also drops to the p-tap ring's metal 1 through a via3, via2 and via1 stack, and the bottom row's first VDD line runs on to both sides of the n-well ring and drops to its metal 1, so that the rings share their nets in metal.

### 4.4 Antenna tie-downs

A row line that serves one or two switch gates is an antenna while metal 3 is etched, because it reaches the decoder's diffusion only later (finding R12). Every gate line (G0 to G8 and GR) of every row, border rows included, therefore ends in a tie-down (Primitive cells, section 5) in a strip of well 6.25 um wide between the right border column and the n-well ring. The lower five gate lines take tie-downs below the lines and the upper five flipped tie-downs above them, so five cells span the strip. Each drain pad joins its line through a metal 2 stub and a via2, and the tie-downs' VDD rails run on to the n-well ring's metal 1. The active sites are untouched, so they stay uniform.

Without its tie-down, the G0 line of the row that holds S0 reaches the one switch gate of 0.21 um2 with 94.5 um of metal 3, and Magic's antenna check reads a ratio of 764 against the kit's limit of 400 (tiedown_removed, section 7).

### 4.5 Coupling between OUT and VBP

The extraction of the core in `make signoff` gives 56.0 fF of wiring capacitance between OUT and IREF (scripts/coupling.tcl on build/signoff/idac/netlists/tiars_idac_core.spice). It comes mostly from the crossings in each unit site, where the OUT stripe runs under the VBC and VBP lines and the VBC and VBP stripes under the OUT line. One unit site with its 15 lines and the via2s of a G5 unit, extracted once outside CI with Magic (`extract all`, `ext2spice cthresh 0`), gave 0.081 fF between OUT and VBP and 0.083 fF between OUT and VBC from the straps, beside the unit's own 0.035 fF, so the 255 segment units account for about 51 fF. The second review found the 3 to 0 step stretched from 28 us to 50 us with 0.3 pF added between OUT and VBP, so the core's wiring adds about a fifth of that, on top of the 29 fF of the cascodes themselves.

## 5. Guard rings

tiars_idac_core is built in `make` by blocks/idac/tiars_idac_core.tcl. The array sits at the origin with the tie-down strip along its right edge, and guard_ring draws the n-well tap ring on a box 0.84 um outside the array and strip and the p-tap ring 0.84 um outside that. The n-well ring abuts the array and the strip, so its well and theirs are one, and its taps lie 0.36 um from the nearest p+ diffusion of the dummy ring. The p-tap ring abuts the n-well ring, and its taps lie 0.18 um outside that well.

The rings are listed below, with the piece counts that `make checks` reads from the built core.

| Ring | Net | Box (um) | Pieces |
|---|---|---|---|
| n-well tap | VDD | -0.84, -0.84 to 100.69, 227.34 | 658 |
| p tap | VSS | -1.68, -1.68 to 101.53, 228.18 | 666 |

By hand, a ring of W x H takes four corners and ceil(W - 1.68 um) segments on the bottom and top and ceil(H - 1.68 um) on each side, 4 + 2 x 100 + 2 x 227 = 658 and 4 + 2 x 102 + 2 x 229 = 666. The core is 103.21 um x 229.86 um, and `make signoff` reports an area of 23,693 um2 for it, against 23,160 um2 for the array with two rings of about 3 um in the plan. The tie-down strip takes the difference, 6.25 um x 229.86 um.

## 6. Layout checks

The checks read the built layout, not the map or the tilers' arguments. The centroid, dummy ring and guard ring checks are run by tcl/array_checks.tcl, which reads the Magic file line by line and stops on any line it does not understand, on a file that does not end with Magic's end marker, and on a file with no instances. The antenna check is run by tcl/antenna_check.tcl. `make checks` runs the centroid and dummy ring checks on build/idac/tiars_idac_array.mag and the guard ring and antenna checks on build/idac/tiars_idac_core.mag, and `make test` runs `make checks` first.

| Check | Passes when | Prints |
|---|---|---|
| centroid | the units wired to each segment's gate net have their centroid within one site pitch of the mean of all sites, in x and in y | each segment's offset in site pitches, the worst offset, and one line beginning 'centroid check failed' for each offset past the limit or unit on an unknown gate net |
| dummy ring | every site on the outer row and column of every side holds exactly one dummy cell, and every instance lies on the site grid | the number of ring sites, or one line for each empty ring site or ring site holding another cell |
| guard ring | each ring named (n, p) is one closed loop of tap diffusion, li and metal 1 around every instance that is not a ring piece, and every piece carries a tap contact under an mcon | the pieces, tap contacts and stacked mcons of each ring, or one line beginning 'guard ring check failed' for each finding |
| antenna | Magic's antennacheck finds no violation after extracting the whole layout | the cells extracted, or one line beginning 'antenna check failed' for each violation with its plane, ratio, limit, gate and cell |

The centroid check takes each unit's segment from the net on its G pin in a netlist that Magic extracts afresh from the strapped array (tcl/extract.tcl into build/idac/extract), and each unit's position from the layout. The two are matched by instance name, but the segment never comes from the name or the map. The reference units (gate on VSS) are a group of their own under the same limit. A unit whose gate is on a net of no segment, a unit that is in only one of the layout and the netlist, and a segment with no unit all fail the check. The array centroid is the mean of every site, which is the mean of the core sites while the dummy ring is whole. The sums are kept in whole layout units, so that a segment exactly one pitch off passes.

The guard ring check reads the cell of every instance of the layout. An instance whose cell draws n+ or p+ tap diffusion of its own and no transistor is a piece of that kind's ring, and any other instance, such as the array or a tie-down with its tap, must lie inside the ring. The pieces' shapes are placed by their transforms and cut into rows between their own edges. Within a row the shapes and the spaces between them form runs. Runs of shape in neighbouring rows join where they overlap along an edge, and runs of space join where they touch at all, even at one corner point, so that two shapes that meet only at a point leave the ring open. A closed ring is one shape with exactly one enclosed space, and it must hold for the tap diffusion (with the tap contacts), for li (with the contacts and mcons) and for metal 1 (with the mcons). Each piece must also hold a tap contact and an mcon over it.

The antenna check runs Magic in its own folder (build/antenna), loads the layout, extracts it and runs `antennacheck` with its details printed. It fails on any violation, and also when Magic cannot be run or exits with an error, when a child cell is missing or lies elsewhere than its use line says, when any line of Magic's output is not understood, and when the number of feedback areas that the check adds disagrees with the violations read. In `make checks` it extracts 9 cells of the core and finds no violation.

## 7. Sign-off and faults

tiars_idac_array passes DRC (the kit's KLayout deck and Magic's full rules), LVS (1,440 devices and 14 ports) and extraction in `make signoff`, with 10,855 fF of extracted wiring. tiars_idac_core passes the same three, with 1,540 devices (the array and 100 tie-downs) and 13 ports in LVS and 10,654 fF of wiring. The four checks pass in `make checks`.

The planted faults that the layout checks must catch are listed below. Each is built on a copy of the project by `make signoff`, which confirms that it is caught.

| Fault | Change | Passes | Caught by |
|---|---|---|---|
| k8_one_sided | the array built from tests/cases/k8_one_sided.map, with the 127 S8 units and one dummy in the 16 left columns | DRC, LVS | centroid check: S8 at -8.941 site pitches in x (by hand, 960 / 127 - 16.5 = -8.941) |
| strap_scan_order | the strap tiler wires the 191 S7 and S8 sites in scan order, from the bottom row up, the first 127 to G8 and the last 64 to G7 | DRC, LVS | centroid check: S7 at 1.828 and 2.625 site pitches in x and y, S8 at 1.043 and 1.311 |
| strap_open | the strap tiler leaves out the via2 from the G stripe of unit S5_r0_c12 to its G5 line | DRC | LVS of tiars_idac_core |
| tiedown_removed | the tie-down T_r4_G0 of the G0 line in the row that holds S0 is deleted | DRC | antenna check: ratio 764 against 400 at the S0 switch gate |
| ring_tap_removed | the segment PT_S_40 is deleted from the bottom of the p-tap ring | DRC, LVS | guard ring check: the p ring's tap diffusion, li and metal 1 enclose nothing |

k8_one_sided is strapped from its own map, so its wiring agrees with its names. strap_scan_order keeps the counts of G7 and G8, so LVS matches and no bench can see it. Only the centroid check, which reads the extracted gate nets, catches it. For ring_tap_removed the same deletion from the n-well ring (NT_S_40) was tried first. It also failed DRC, because the neighbouring segments' wells leave a notch under 1.27 um (nwell.2a), so the p-tap ring is the case that only the guard ring check can see.
