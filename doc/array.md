<!-- ------------------------------------------------------------------------------
     array.md    DAC array, core, decoder and top cell datasheet
     ------------------------------------------------------------------------------ -->

# Current DAC tiars_idac

## 1. Design

The current DAC tiars_idac is one block: the core tiars_idac_core, which holds the unit array inside its antenna tie-downs and two tap rings, and the thermometer decoder tiars_idac_decoder in a strip along the core's lower edge, outside the rings. Its pins sit on metal 4 at the block's lower edge (section 10). This section and the next seven describe the array and the core, section 8 the decoder and section 10 the top cell.

The DAC's unit array holds 272 sites in 8 rows of 34 columns: the 255 units of the segments S0 to S8, the 10 reference units R and 7 in-array dummies D. A ring of 88 dummy sites borders it, so that every active site is surrounded on all four sides by sites of the same outline and front-end layers. Every site is a tiars_unit_cs or a tiars_unit_dummy of 2.60 um x 22.65 um (Unit current source tiars_unit_cs, section 2), placed in one orientation. The array with its ring is 36 x 10 sites, 93.6 um x 226.5 um, and `make signoff` reports 21,200 um2 for it.

The sites are listed below.

| Name | Cell | Sites | Function |
|---|---|---|---|
| S0 to S8 | tiars_unit_cs | 1, 1, 2, 4, 8, 16, 32, 64, 127 | output segments, level k turns on S0 to Sk |
| R | tiars_unit_cs | 10 | reference units, always on |
| D | tiars_unit_dummy | 7 | in-array dummies that fill the rectangle |
| B | tiars_unit_dummy | 88 | dummy ring |

The layout is built in `make` by blocks/idac/tiars_idac_array.tcl from the segment map blocks/idac/segments.map, and the strap tiler wires it from the same map (section 4). The schematics of the array, the core and the top cell are written from the map by blocks/idac/array_schematic.tcl into build/idac/tiars_idac_array.spice, build/idac/tiars_idac_core.spice and build/idac/tiars_idac.spice.

The core tiars_idac_core holds the array, a strip of antenna tie-downs along its right edge, an n-well tap ring on VDD and a p-tap ring on VSS (section 5). Its pins sit on metal 4 at its lower edge, where the decoder strip of the top cell tiars_idac abuts it (section 10). They are listed below.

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

blocks/idac/write_segment_map.tcl writes the map from the segment sizes in blocks/idac/segments.tcl. The map is committed, and signoff compares it with the one that `make` writes again into build/idac/segments.map.

The centroid of each segment, as the centroid check reads it from the wiring of the built array in `make checks`, is listed below in site pitches (2.60 um in x, 22.65 um in y).

| Segment | Units | x offset | y offset |
|---|---|---|---|
| S0 | 1 | -0.500 | -0.500 |
| S1 | 1 | 0.500 | 0.500 |
| S2 to S7 | 2 to 64 | 0.000 | 0.000 |
| S8 | 127 | -0.122 | 0.012 |
| R | 10 | 0.000 | 0.000 |

Level 0 is S0 alone, so its centroid lies 1.30 um left of and 11.33 um below the array centre. Levels 1 to 7 are centred exactly, and level 8 lies 0.061 site pitch left of the centre (127/255 of the offset of S8). A linear gradient of g per um along y therefore moves the ratio of every level to level 0 by g x 11.33 um, and one along x by g x 1.30 um.

`make gradient` holds this to a simulation, and `make test` runs it. Magic extracts tiars_idac hierarchically (tcl/extract.tcl), so that every site of the array stays an instance with its own wired gate net. measure/gradient.tcl then replaces each tiars_unit_cs instance by a bench copy of the extracted unit, tiars_unit_shift, whose two mirror gates sit on VBP plus a shift gx x + gy y + gb (x^2 + y^2). Here x and y are the site's centre in um from the array centre, taken from the transforms of the layout (build/idac/tiars_idac_array.mag). A positive shift raises the mirror gates and so acts as a rise of |Vth|. The 10 reference units carry the shift too, the dummies do not. One polynomial source in the copy holds the shifted gate node at VBP plus the three terms, and three global sources set gx, gy and gb, so that benches/idac/gradient.sp steps the gradients and the code by `alter`, in one run at tt and Vout 0.5 V, with the ideal 1 uA sink on IREF. The script also ties the stack node of each NAND2 and NOR2 to VSS through 10 TOhm inside the gate subcircuits of the hierarchical netlist, as benches/idac/code.inc does on the flat netlists (Corner crossings of the current DAC tiars_idac, section 3.2). With no gradient the hierarchical netlist gives every level within 0.0005 % of the levels bench on the sign-off extraction. The bench leaves out gmin stepping, which fails at every operating point, so each level is found by source stepping.

The copy held the three terms in three controlled sources in series until the decoder took high-Vt pfets (Primitive cells, section 6.3). From then on source stepping failed at every operating point after the first of the run, and ngspice's transient fallback settled near ten times each level (277 uA at level 8 with the bowl), which the script refused. Direct runs of the deck at level 0 and then level 8 showed the first operating point found by source stepping and the second not, with the three sources, and both found with one polynomial source. A power-up transient of the flat extraction at tt, VDD and the IREF sink ramped from zero in 20 us at level 8, settles at 25.504 uA, so the circuit itself has no second state there.

The run applies 400 uV/um along x, 100 uV/um along y, the same two reversed, and a bowl of 1 uV/um^2, which reaches 8.1 mV at the corner sites. One extracted unit alone, biased from IREF with a shift of its own, gives the unit's current at shifts of -20 mV to +20 mV, a slope of -3.983 per V at no shift. The map's prediction takes each unit's place from the segment map (blocks/idac/segments.map, pitch 2.60 um and 22.65 um) and its current from the polynomial through the five points of the unit's curve. It moves VBP, in gate terms, by the amount that keeps the mean current of the reference units at its value with no gradient. Each level's change is then the mean current of its units over that of S0. The script fails when any simulated change lies more than 2 % from the map's (a change that the map puts at zero by symmetry, level 1 in the bowl, is held to 2 % of the largest change of its gradient instead). Its tests are in tests/test_gradient.tcl.

The changes of each level's ratio to level 0 are listed below, with the change of level 0's own current in the first line. The figures come from `make gradient` on the working tree of the commit that brought the polynomial source, and every one equals that of the first run of the target, on the working tree of the commit that brought it, except the y change of level 0, which moved from +0.44134 % to +0.44135 %.

| Level | x, simulated (%) | x, map (%) | y, simulated (%) | y, map (%) | Bowl, simulated (%) | Bowl, map (%) |
|---|---|---|---|---|---|---|
| 0 (current) | +0.15857 | +0.15864 | +0.44135 | +0.44137 | +1.28853 | +1.28839 |
| 1 | -0.20674 | -0.20675 | -0.44908 | -0.44909 | -0.00000 | 0.00000 |
| 2 | -0.18333 | -0.18333 | -0.44707 | -0.44708 | -0.34961 | -0.34957 |
| 3 | -0.19376 | -0.19376 | -0.44103 | -0.44104 | -0.88972 | -0.88962 |
| 4 | -0.17407 | -0.17408 | -0.44053 | -0.44053 | -1.06327 | -1.06314 |
| 5 | -0.17338 | -0.17339 | -0.43952 | -0.43953 | -1.16852 | -1.16838 |
| 6 | -0.17072 | -0.17073 | -0.43914 | -0.43915 | -1.22297 | -1.22283 |
| 7 | -0.16708 | -0.16708 | -0.43908 | -0.43909 | -1.25205 | -1.25190 |
| 8 | -0.14087 | -0.14087 | -0.44431 | -0.44431 | -1.26430 | -1.26415 |

Every change lies within 0.044 % of the map's (level 0 along x), against the 2 % allowed, and the reversed gradients agree as closely. At 400 uV/um the x changes of levels 1 to 7 differ from each other, although they share one lever, because the shifts at the edge sites reach 17 mV and the curvature of the unit's current then adds a term that grows with the spread of each level's units. The two senses of each linear gradient separate it: half their difference is the linear part, and the lever is that part over the unit's slope and the gradient. The script holds each lever within 2 % of the map's centroid offsets, and the results are listed below with each level's sensitivity.

| Level | Sensitivity, x (%/(uV/um)) | Lever, x (um) | Map lever, x (um) | Sensitivity, y (%/(uV/um)) | Lever, y (um) | Map lever, y (um) |
|---|---|---|---|---|---|---|
| 1 | -0.0005179 | 1.300 | 1.300 | -0.0045112 | 11.326 | 11.325 |
| 2 | -0.0005181 | 1.301 | 1.300 | -0.0045113 | 11.326 | 11.325 |
| 3 | -0.0005180 | 1.300 | 1.300 | -0.0045116 | 11.326 | 11.325 |
| 4 | -0.0005181 | 1.301 | 1.300 | -0.0045116 | 11.327 | 11.325 |
| 5 | -0.0005181 | 1.301 | 1.300 | -0.0045116 | 11.327 | 11.325 |
| 6 | -0.0005181 | 1.301 | 1.300 | -0.0045116 | 11.327 | 11.325 |
| 7 | -0.0005181 | 1.301 | 1.300 | -0.0045116 | 11.327 | 11.325 |
| 8 | -0.0004552 | 1.143 | 1.142 | -0.0045647 | 11.460 | 11.458 |

The datasheet's rule holds for levels 1 to 7 within 0.07 %. Level 8 has a lever of its own, 1.14 um in x and 11.46 um in y, because S8 lies 0.122 pitch left of and 0.012 pitch above the centre. A gradient of g uV/um along y moves level 8 by -0.00456 % x g. The ratio row of level 8 reads -2.170 % at the mean minus 3 sigma (Levels of the current DAC tiars_idac, section 5), 0.830 % inside the 3 % limit, so a gradient of 182 uV/um along y in the sense of the run, 33 mV over the 181 um height of the array, would use up that margin. Along x it takes 1,823 uV/um, and the bowl 0.66 uV/um^2 (5.3 mV at the corner sites). The gradient in the other sense moves level 8 towards zero, where the upper bound of +1.309 % leaves 1.69 %.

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

The extraction of the core in `make signoff` gives 56.0 fF of wiring capacitance between OUT and IREF (measure/coupling.tcl on build/signoff/idac/netlists/tiars_idac_core.spice). It comes mostly from the crossings in each unit site, where the OUT stripe runs under the VBC and VBP lines and the VBC and VBP stripes under the OUT line. One unit site with its 15 lines and the via2s of a G5 unit, extracted once outside CI with Magic (`extract all`, `ext2spice cthresh 0`), gave 0.081 fF between OUT and VBP and 0.083 fF between OUT and VBC from the straps, beside the unit's own 0.035 fF, so the 255 segment units account for about 51 fF. The second review found the 3 to 0 step stretched from 28 us to 50 us with 0.3 pF added between OUT and VBP, so the core's wiring adds about a fifth of that, on top of the 29 fF of the cascodes themselves.

## 5. Guard rings

tiars_idac_core is built in `make` by blocks/idac/tiars_idac_core.tcl. The array sits at the origin with the tie-down strip along its right edge, and guard_ring draws the n-well tap ring on a box 0.84 um outside the array and strip and the p-tap ring 0.84 um outside that. The n-well ring abuts the array and the strip, so its well and theirs are one, and its taps lie 0.36 um from the nearest p+ diffusion of the dummy ring. The p-tap ring abuts the n-well ring, and its taps lie 0.18 um outside that well.

The rings are listed below, with the piece counts that `make checks` reads from the built core.

| Ring | Net | Box (um) | Pieces |
|---|---|---|---|
| n-well tap | VDD | -0.84, -0.84 to 100.69, 227.34 | 658 |
| p tap | VSS | -1.68, -1.68 to 101.53, 228.18 | 666 |

By hand, a ring of W x H takes four corners and ceil(W - 1.68 um) segments on the bottom and top and ceil(H - 1.68 um) on each side, 4 + 2 x 100 + 2 x 227 = 658 and 4 + 2 x 102 + 2 x 229 = 666. The core is 103.21 um x 229.86 um, and `make signoff` reports an area of 23,693 um2 for it, against 23,160 um2 for the array with two rings of about 3 um in the plan. The tie-down strip takes the difference, 6.25 um x 229.86 um.

## 6. Layout checks

The checks read the built layout, not the map or the tilers' arguments. The centroid, dummy ring and guard ring checks are run by tcl/array_checks.tcl, which reads the Magic file line by line and stops on any line it does not understand, on a file that does not end with Magic's end marker, and on a file with no instances. The antenna check is run by tcl/antenna_check.tcl. `make checks` runs the centroid and dummy ring checks on build/idac/tiars_idac_array.mag, the guard ring check on build/idac/tiars_idac_core.mag and the antenna check on both build/idac/tiars_idac_core.mag and build/idac/tiars_idac.mag, and `make test` runs `make checks` first.

| Check | Passes when | Prints |
|---|---|---|
| centroid | the units wired to each segment's gate net have their centroid within one site pitch of the mean of all sites, in x and in y | each segment's offset in site pitches, the worst offset, and one line beginning 'centroid check failed' for each offset past the limit or unit on an unknown gate net |
| dummy ring | every site on the outer row and column of every side holds exactly one dummy cell, and every instance lies on the site grid | the number of ring sites, or one line for each empty ring site or ring site holding another cell |
| guard ring | each ring named (n, p) is one closed loop of tap diffusion, li and metal 1 around every instance that is not a ring piece, and every piece carries a tap contact under an mcon | the pieces, tap contacts and stacked mcons of each ring, or one line beginning 'guard ring check failed' for each finding |
| antenna | Magic's antennacheck finds no violation after extracting the whole layout | the cells extracted, or one line beginning 'antenna check failed' for each violation with its plane, ratio, limit, gate and cell |

The centroid check takes each unit's segment from the net on its G pin in a netlist that Magic extracts afresh from the strapped array (tcl/extract.tcl into build/idac/extract), and each unit's position from the layout. The two are matched by instance name, but the segment never comes from the name or the map. The reference units (gate on VSS) are a group of their own under the same limit. A unit whose gate is on a net of no segment, a unit that is in only one of the layout and the netlist, and a segment with no unit all fail the check. The array centroid is the mean of every site, which is the mean of the core sites while the dummy ring is whole. The sums are kept in whole layout units, so that a segment exactly one pitch off passes.

The guard ring check reads the cell of every instance of the layout. An instance whose cell draws n+ or p+ tap diffusion of its own and no transistor is a piece of that kind's ring, and any other instance, such as the array or a tie-down with its tap, must lie inside the ring. The pieces' shapes are placed by their transforms and cut into rows between their own edges. Within a row the shapes and the spaces between them form runs. Runs of shape in neighbouring rows join where they overlap along an edge, and runs of space join where they touch at all, even at one corner point, so that two shapes that meet only at a point leave the ring open. A closed ring is one shape with exactly one enclosed space, and it must hold for the tap diffusion (with the tap contacts), for li (with the contacts and mcons) and for metal 1 (with the mcons). Each piece must also hold a tap contact and an mcon over it.

The antenna check runs Magic in its own folder (build/antenna), loads the layout, extracts it and runs `antennacheck` with its details printed. It fails on any violation, and also when Magic cannot be run or exits with an error, when a child cell is missing or lies elsewhere than its use line says, when any line of Magic's output is not understood, and when the number of feedback areas that the check adds disagrees with the violations read. In `make checks` it extracts 9 cells of the core and 14 cells of tiars_idac and finds no violation in either. The decoder's inputs reach only gates, through their metal 4 columns and metal 3 tracks, and stay under the limits.

### 6.1 Level lever

The centroid check judges each segment alone, against the centroid of the whole array. The error of a level at a gradient follows its lever instead, which is the offset of the centroid of the units it turns on (S0 to Sk) less the offset of S0, the unit that level 0 turns on alone. In the DAC's map the lever is 0.5 site pitch on each axis for levels 1 to 7 (1.30 um in x, 11.33 um in y), and 0.439 pitch in x (1.14 um) and 0.506 pitch in y (11.46 um) at level 8.

Level k turns on N units, 2^k for k up to 7 and 255 at level 8. If every segment, S0 included, may lie anywhere within one pitch of the array centroid, the lever is largest with S0 one pitch to one side and S1 to Sk one pitch to the other, and it reaches 2(1 - 1/N) pitch. Level 8 is held tighter, because its units fill every site but the 10 reference units and the 7 in-array dummies, and the sites of the whole array average to its centroid. With R at the limit and every D at the array's edge (column 0 or row 0), the centroid of level 8 lies at most 125.5/255 pitch from the centre in x and 34.5/255 pitch in y.

The sites of the 8 x 34 array tighten these figures further. The array centroid lies between sites (column 16.5, row 3.5), so a segment of one unit sits an odd number of half pitches from it. S0 and S1 can therefore be no more than 0.5 pitch off on either axis, because the next position is 1.5 pitch off. A segment of an even number of units can reach exactly one pitch (half its units in row 4 and half in row 5, for example), and S8 can reach 126.5/127 pitch. With S0 and S1 on opposite sides of the centre and S2 to Sk at the limit, the largest lever is 1.5 - 2/N pitch for levels 1 to 7. Level 1 has its largest lever already in the DAC's map. The site figures were worked out by hand for one axis at a time and have not been built as maps.

The largest levers that the check admits are listed below in site pitches and in um (2.60 um in x, 22.65 um in y). Levels 1 to 7 have the same figures in pitch on both axes.

| Level | Units on | Rule alone (pitch) | Rule alone, x (um) | Rule alone, y (um) | Sites (pitch) | Sites, x (um) | Sites, y (um) |
|---|---|---|---|---|---|---|---|
| 1 | 2 | 1.000 | 2.60 | 22.65 | 0.500 | 1.30 | 11.33 |
| 2 | 4 | 1.500 | 3.90 | 33.98 | 1.000 | 2.60 | 22.65 |
| 3 | 8 | 1.750 | 4.55 | 39.64 | 1.250 | 3.25 | 28.31 |
| 4 | 16 | 1.875 | 4.88 | 42.47 | 1.375 | 3.58 | 31.14 |
| 5 | 32 | 1.938 | 5.04 | 43.88 | 1.438 | 3.74 | 32.56 |
| 6 | 64 | 1.969 | 5.12 | 44.59 | 1.469 | 3.82 | 33.27 |
| 7 | 128 | 1.984 | 5.16 | 44.95 | 1.484 | 3.86 | 33.62 |
| 8, in x | 255 | 1.492 | 3.88 | | 0.992 | 2.58 | |
| 8, in y | 255 | 1.135 | | 25.71 | 0.635 | | 14.39 |

Two map cases in tests/cases, each the DAC's map with units exchanged in one column, show the gap. Both pass the centroid check, and tests/test_array.tcl holds them to the offsets listed below (y offsets in site pitches, x unchanged).

| Case | Exchanges | S2 | S3 | S4 | S7 | Level 4 lever in y |
|---|---|---|---|---|---|---|
| DAC map | none | 0.000 | 0.000 | 0.000 | 0.000 | 0.5000 (11.33 um) |
| centroid_s4_lift | S4 row 0 with S7 row 7 | 0.000 | 0.000 | 0.875 | -0.109 | 0.9375 (21.23 um) |
| centroid_lever | as above, S3 row 2 with S7 row 5, S2 row 5 with S8 row 6 | 0.500 | 0.750 | 0.875 | -0.156 | 1.1875 (26.90 um) |

In centroid_lever no segment lies more than 0.875 pitch from the centre, yet the lever of level 4 is 2.4 times that of the DAC's map.

At the gradient of 182 uV/um along y that uses up level 8's margin (section 2), each um of lever costs 0.0725 % of ratio, the unit's slope of 3.983 per V times the gradient. There the case centroid_lever moves level 4 by 1.95 %, against 0.82 % with the DAC's map. The largest lever that the sites admit, 33.62 um at level 7, would cost 2.44 %, and the 44.95 um that the rule alone admits would cost 3.26 %, more than the 3 % limit by itself.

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

## 8. Decoder

### 8.1 Logic

The thermometer decoder tiars_idac_decoder turns EN and IDACNO into the nine active-low gate lines. Gk is low, and the units of Sk on, when EN is high and IDACNO >= k, so codes 9 to 15 select level 8 and EN low turns every unit off. Each line is driven by a NAND2 of its level flag tk and EN, and G0 by an inverter on EN. The flags are listed below with b3 to b0 for IDACNO[3] to IDACNO[0], n32 = NOR(b3, b2) and n10 = NOR(b1, b0).

| Flag | Function | Gates |
|---|---|---|
| t1 | b3 + b2 + b1 + b0 | NAND(n32, n10) |
| t2 | b3 + b2 + b1 | NAND(n32, NOT b1) |
| t3 | b3 + b2 + b1 b0 | NAND(n32, NAND(b1, b0)) |
| t4 | b3 + b2 | NOT n32 |
| t5 | b3 + b2 (b1 + b0) | NAND(NOT b3, NAND(b2, NOT n10)) |
| t6 | b3 + b2 b1 | NAND(NOT b3, NAND(b2, b1)) |
| t7 | b3 + b2 b1 b0 | NAND(NOT b3, NAND(b2, NOT NAND(b1, b0))) |
| t8 | b3 | the IDACNO[3] pin itself |

The decoder holds 26 gates of the project's own (Primitive cells, section 6): 6 inverters, 2 NOR2 and 18 NAND2, 92 transistors in all. Its schematic, blocks/idac/tiars_idac_decoder.spice, is written by hand. A multi-bit code change can glitch a line for a few nanoseconds, which the 100 us settling window does not see.

### 8.2 Layout

blocks/idac/tiars_idac_decoder.tcl builds the decoder as one row of gates with a routing channel above it. The row order and the net on every pin are listed in blocks/idac/decoder.tcl, apart from the schematic, and LVS holds the two together. The row starts 0.50 um from the cell's left edge with the gates of the input terms, and then places each level flag's gates beside its line driver. A via1 on every pin carries a metal 2 riser of 0.28 um up into the channel, where every net has one metal 3 track of 0.34 um at a pitch of 0.70 um and a via2 onto it.

channel::tracks in tcl/channel.tcl packs the tracks from the left, each net onto the lowest track that is free for it, with 0.30 um of metal 3 between two nets on one track. Ties go by net name, so a rebuild is identical. A track runs 0.20 um past its outer vias, which gives the via2 and via3 cuts at its end their enclosure on two adjacent edges (via2.5 and via3.5 in the kit's deck). The 31 nets take 13 tracks, as the build log prints.

The inputs enter on metal 4 columns of 0.34 um at a pitch of 0.70 um from x = 0.50 um, which run from the cell's lower edge up to their tracks over the row. The gate lines leave on metal 4 columns at the x of the core's join columns 11 to 19, from their tracks to the cell's upper edge. The rails run on to the core's VSS and VDD join columns (20 and 21), where a via stack from each rail to a metal 4 pad takes the top cell's supply column. The VDD drop's metal 2 pad sits on the upper rail, which the risers cross, so the row is shifted wherever a pin would lie within 0.46 um of it. The cell built by `make` is 56.45 um x 12.98 um in Magic, and its ports are listed below.

| Port | Layer, place | Function |
|---|---|---|
| EN, IDACNO[3] to IDACNO[0] | metal 4, lower edge | inputs, left to right |
| G0 to G8 | metal 4, upper edge | active-low gate lines, at the core's join columns 11 to 19 |
| VDD, VSS | metal 1 rails, and metal 4 pads over the drops | supply |

## 9. Decoder bench

### 9.1 Gate line loads

Each gate line of the core loads its decoder driver with the wiring of its row lines and metal 4 joins, the switch gates of its segment and the drains of its tie-downs. blocks/idac/gate_loads.tcl reads these loads from the extracted core, build/extracted/tiars_idac_core.spice, which `signoff extract signoff/idac.toml tiars_idac_core` writes with the same 2,422 wiring capacitors as the netlist that signoff's pex check simulates. The script runs ngspice on the core at tt and 27 C with VDD at 1.8 V, IREF sunk by an ideal 1 uA source, OUT at 0.5 V, gmin at 1e-15 and the KLU solver. Every gate line is held by its own source, and each in turn carries 1 V of AC at 100 MHz, the rate of a gate line's edge, while the others are AC grounds. The load is the imaginary part of its current over 2 pi f. This is taken with every line at 0 V (units on) and at 1.8 V (units off), and the larger value is kept. The on state reads up to 3 % more at 1 MHz, because the channel charge of an on switch reaches its unit's inner nodes.

`make decoder-loads` writes the loads into build/idac/decoder_loads.inc in about 25 s, extraction included, and two runs give the same file. signoff compares it with the committed benches/idac/decoder_loads.inc, which holds one `.param load_gK` line for each line in whole fF under a first line that names the script and the netlist. The loads of the run of `make decoder-loads` on the current core are listed below, beside the wiring capacitance summed from the same netlist.

| Line | Switch gates | Wiring (fF) | On (fF) | Off (fF) | Load (fF) |
|---|---|---|---|---|---|
| G0 | 1 | 283.3 | 286.4 | 287.1 | 287 |
| G1 | 1 | 318.0 | 321.1 | 321.8 | 322 |
| G2 | 2 | 328.2 | 332.4 | 332.7 | 333 |
| G3 | 4 | 345.4 | 351.8 | 351.0 | 352 |
| G4 | 8 | 374.2 | 385.1 | 382.2 | 385 |
| G5 | 16 | 429.3 | 449.1 | 441.8 | 449 |
| G6 | 32 | 540.1 | 577.5 | 561.9 | 578 |
| G7 | 64 | 763.2 | 835.4 | 803.0 | 835 |
| G8 | 127 | 1,196.2 | 1,334.8 | 1,269.6 | 1,335 |

By hand, one switch gate of 0.42 um x 0.5 um takes Cox W L = 1.714 fF (toxe 4.23 nm, so Cox = 8.16 fF/um2) and 0.044 fF of overlap (cgso = cgdo = 52.5 pF/m), 1.758 fF in all. G8 then loads its driver with 1,196 fF + 127 x 1.758 fF = 1,420 fF, 6 % above the 1,335 fF of the AC run, which sees the channel of an on switch in series with the unit's inner nodes.

### 9.2 Bench

benches/idac/decoder.sp drives the decoder from {vdd} with the 32 words of EN and IDACNO, one every 50 ns, with 20 ps edges. With EN high the codes run 15, 0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 7, 8, so that every gate line is pulled both ways by the code, and with EN low they run 8, 7, 9, 6, 10, 5, 11, 4, 12, 3, 13, 2, 14, 1, 0, 15. The run starts in the last word, so the first edge, EN rising with code 15, pulls all nine lines low at once. Each line Gk carries the capacitor load_gk, and the bench refuses a load outside 10 fF to 10 pF.

Every output is sampled 1 ns before the next word and is wrong unless it lies within 10 % of the rail that EN and the code call for (below 0.18 V or above 1.62 V at 1.8 V). The expected level is taken from the inputs sampled at the same instant. Where a line must change and is right on both sides of the change, its delay runs from the middle of the input edge to the line's last crossing of VDD/2 before the sample. The bench prints the figures listed below.

| Figure | Unit | Meaning |
|---|---|---|
| input_words | | distinct words of EN and IDACNO driven, 32 |
| wrong_outputs | outputs | outputs off their level, of 32 x 9 |
| output_edges | | line edges measured, 88 for a right decoder |
| slowest_edge | ns | largest delay from an input edge to a line edge |
| slowest_output | | the line k of that edge |
| g8_fall | ns | G8 delay from code 7 to 8 with EN high (IDACNO[3] rising) |
| g8_rise | ns | G8 delay from code 15 to 0 with EN high (IDACNO[3] falling) |

The row decoder_truth of signoff/idac.toml holds wrong_outputs at 0 at every corner.

### 9.3 Figures

The figures of `signoff sim signoff/idac.toml decoder --schematic` (the schematic of the decoder and its gates) and of `signoff sim signoff/idac.toml decoder` (the extracted decoder layout built by `make`) are listed below, for the gates with high-Vt pfets (Primitive cells, section 6.3), on the working tree of the commit that brought them. Each corner runs in about 3 s.

| Corner | Netlist | wrong_outputs | slowest_edge (ns) | slowest_output | g8_fall (ns) | g8_rise (ns) |
|---|---|---|---|---|---|---|
| tt | schematic | 0 | 11.640 | 8 | 5.278 | 11.630 |
| ss_cold | schematic | 0 | 15.959 | 8 | 5.382 | 15.944 |
| ff_hot | schematic | 0 | 10.380 | 8 | 5.268 | 10.372 |
| ff_85 | schematic | 0 | 10.280 | 8 | 4.942 | 10.272 |
| tt | extracted | 0 | 11.669 | 8 | 5.295 | 11.661 |
| ss_cold | extracted | 0 | 16.000 | 8 | 5.399 | 15.988 |
| ff_hot | extracted | 0 | 10.406 | 8 | 5.283 | 10.399 |
| ff_85 | extracted | 0 | 10.305 | 8 | 4.958 | 10.299 |

Every run drives the 32 words and measures 88 edges. The slowest edge is always G8 rising, through one pfet_01v8_hvt of 0.84 um x 0.15 um against 1.335 pF. That pfet passes 113 uA at Vgs = Vds = 1.8 V at tt, so R_on = 15.94 kOhm and ln 2 x R_on x C_load = 14.7 ns, against 11.63 ns simulated. At ss -40 C it passes 81.5 uA, R_on = 22.09 kOhm, and the hand figure is 20.4 ns against 15.99 ns on the extraction, far inside the 100 us settling window. The two series nfets of the falling edge pass 238 uA at tt, so the hand figure is 6.99 ns, against 5.28 ns. With the standard pfets of the first landing G8 rose in 8.60 ns at tt and 11.19 ns at ss -40 C.

### 9.4 Tests

`tclsh tests/run.tcl decoder` runs ngspice on copies of the bench, with the kit's models and the gates' schematics, and runs the load script on small netlists in tests/cases. Its 19 tests pass. They check the cases listed below.

| Case | Expected |
|---|---|
| the decoder schematic with the committed loads | 32 words, 0 wrong outputs, 88 edges |
| tests/cases/decoder_miswired.spice, G5 driven from t6 | 1 wrong output (G5 at code 5 with EN high) |
| a loads file without G8, with an unreadable G8, or missing | ngspice stops, no figure |
| G8 written as 1335 with no unit | the bench refuses the load, no figure |
| G3, then G5, at 2 pF and the other lines at 300 fF | the slowest edge on G3, then on G5 (17.60 ns and 17.64 ns at tt) |
| a netlist of capacitors alone, its ports out of order | each load equal to the capacitors on its line |
| a netlist with an unreadable capacitor, none on G8, G8 missing from its ports, a model that no kit has, or no netlist | the script fails and writes no loads file |
| G8 of benches/idac/decoder_loads.inc | within 15 % of the hand figure of section 9.1 |
| g8_rise and g8_fall at tt | within a factor of 2 of ln 2 x R_on x C_load |

## 10. Top cell tiars_idac

### 10.1 Floorplan and pins

blocks/idac/tiars_idac.tcl builds the top cell in `make`. The core sits at the origin, and the decoder sits below it with its upper edge on the core's lower edge, so that each gate line column of the decoder meets its core pin. A metal 4 piece of 0.68 um across each joint is drawn in the top cell. The core's VDD, VSS, IREF and OUT joins continue on metal 4 over the decoder strip down to the block's lower edge, and VDD and VSS take the decoder's supply drops on the way. The schematic build/idac/tiars_idac.spice, written by blocks/idac/array_schematic.tcl from the segment map, holds the core and the decoder as subcircuits of their own schematics.

Every pin is a metal 4 column of 0.34 um that ends at the block's lower edge and is labelled there in the top cell. The pins are listed below, with x measured from the block's left edge.

| Pin | x (um) | Direction | Function |
|---|---|---|---|
| VDD | 57.75 to 58.09 | supply | 1.8 V |
| VSS | 55.15 to 55.49 | ground | p-tap ring, reference switch gates, decoder ground |
| IREF | 68.15 to 68.49 | analog input | reference, sinks 1 uA out of the pin |
| OUT | 60.35 to 60.69 | analog output | excitation current |
| EN | 2.00 to 2.34 | digital input | high turns the DAC on |
| IDACNO[3] to IDACNO[0] | 2.70 to 3.04, 3.40 to 3.74, 4.10 to 4.44, 4.80 to 5.14 | digital input | level select |

The same pins stand in the LEF abstract, the xschem symbol and the behavioural model of the block (Hand-over views of the current DAC tiars_idac, sections 2 to 4).

### 10.2 Area

The block is 102.85 um x 242.66 um in Magic, 24,958 um2. signoff reads tiars_idac.area_um2 = 25,031 um2 from the GDS that Magic writes, where the select implant of the p-tap ring reaches a little past Magic's outline, and the area row (at most 30,000 um2) is met. The parts are listed below, measured on the layout built by `make`, against the floorplan budget of the plan (TIARS architecture, section 3.4).

| Part | Size (um) | Area (um2) | Budget (um2) |
|---|---|---|---|
| Array, 272 sites | 88.40 x 181.20 | 16,018 | 16,500 |
| Dummy ring, 88 sites | 93.60 x 226.50 less the array | 5,182 | 5,500 |
| Straps | over the sites | none | none |
| Antenna tie-down strip | 6.25 x 226.50 | 1,416 | none |
| Guard rings | core outline less the above | 1,007 | 2,000 |
| Decoder strip with the pins | 102.85 x 12.98 | 1,335 | 2,500 |
| Block | 102.85 x 242.66 | 24,958 | 30,000, margin 3,500 |

The tie-down strip came with finding R12 after the budget was set, and takes part of the margin. The decoder cell itself is 732.7 um2 (56.45 um x 12.98 um), and the rest of its strip carries the supply and analog pin columns.

### 10.3 Sign-off

The figures below come from `make signoff` on commit c8b9dc1, run with `taskset -c 2,3` on two cores, where the whole run took 10 min 50 s. The clean-clone CI runs of later commits gave the same DRC, LVS and extraction figures. The top cell is signed off on its capacitance extraction, and its extraction with wire resistance is run and compared in `make smoke` (section 10.5, and Levels of the current DAC, section 3).

| Cell | DRC | LVS | Extraction |
|---|---|---|---|
| tiars_idac_decoder | pass | 92 devices and 16 ports | 150 fF of wiring |
| tiars_idac | pass | 1,632 devices and 9 ports | 10,807 fF of wiring; 36,764 resistors more with wire resistance in `make smoke` |

The times of the check groups are listed below. signoff runs its groups side by side, so the group times overlap.

| Group | Time |
|---|---|
| drc, all 17 cells in one KLayout run and one Magic run | 19 s |
| lvs, all cells | 25 s |
| pex, all cells | 24 s |
| spec, with the 40 samples of the ratio rows | 215 s |
| faults, 10 faults, with the 40 samples of k7_widened on one core | 434 s |

### 10.4 Faults

The planted faults on the block are listed below. Each is built on a copy of the project by `make signoff`, which confirms that it is caught.

| Fault | Change | Caught by |
|---|---|---|
| top_cascode_short | a contact and an li strap, drawn in the top cell, join the cascode source node (c) of the S0 unit to OUT | LVS of tiars_idac: port OUT has 2 more pfet_01v8 sources and drains |
| top_spacing_cut | a metal 4 tab on the OUT pin reaches to 0.25 um of the VDD pin | DRC of tiars_idac: m4.2 (0.30 um) at (56.715, -14.077) in the top cell's coordinates |

### 10.5 Levels smoke run

`make smoke` runs benches/idac/levels_smoke.sp at tt on the extracted tiars_idac twice, on the capacitance extraction (`signoff sim signoff/idac.toml levels_smoke --corner tt --out build/smoke/c`) and with wire resistance (the same with `-D extraction=rc --out build/smoke/rc`). IREF is pulled by an ideal 1 uA sink and OUT is held at 0.5 V. The bench steps the code by `alter` on the code source of the shared include benches/idac/code.inc and reads each level's current from one operating point, then sets EN low. measure/levels_smoke.tcl checks each run: the run must have finished and every level must be positive (Levels of the current DAC tiars_idac, section 2.1), every I(k) / (2^k I(0)) must lie within 5 % of 1, the current with EN low must stay under 2 nA, and no level may come from ngspice's transient fallback. It then holds every level of the RC run within 0.01 % of the capacitance run and the EN-low current within 1 pA, and it requires resistors in the RC netlist and none in the other, so that two runs of one extraction cannot pass for the pair. `make test` runs it. The run with wire resistance takes about 2 min 15 s, the other about 15 s. No row uses the bench, so `signoff run` leaves it out. The figures of the RC run of `make test` on this commit are listed below.

| Level | I(k) (nA) | I(k) / (2^k I(0)) - 1 |
|---|---|---|
| 0 | 99.997 | 0 |
| 1 | 199.99 | -0.001 % |
| 2 | 399.98 | -0.002 % |
| 3 | 799.96 | -0.001 % |
| 4 | 1,599.9 | -0.002 % |
| 5 | 3,199.8 | -0.002 % |
| 6 | 6,399.7 | -0.002 % |
| 7 | 12,799 | -0.002 % |
| 8 | 25,499 | -0.392 % |
| EN low | 0.0019 | |

Level 8 carries 255 units and not 256, so it lies 1/256 = 0.39 % low by design. Level 0 matches IREF / 10 reference units = 100 nA to 0.003 %.
