<!-- ------------------------------------------------------------------------------
     pair.md    matched-pair tiler, finger cells and pair checks datasheet
     ------------------------------------------------------------------------------ -->

# Matched-pair tiler tiler::matched_pair

## 1. Design

tiler::matched_pair (tcl/tilers.tcl) places two devices A and B of N fingers each in one row or two, from a pattern string, with a dummy finger at each end of every row. The envelope detector's two followers and the comparator's input pair of the wake-up receiver baseband are to be tiled with it (TIARS architecture, sections 7.1 to 7.3). No block of the baseband is drawn yet, so the tiler is signed off on two test pairs, one of each device type (section 6).

Every finger is an instance of an own hand-drawn finger cell, and every dummy an instance of its dummy cell. All four cells share one site of 2.40 um x 5.00 um, drawn by tcl/finger.tcl, one cell per generator in cells/. They are listed below.

| Cell | Device | W / L (um) | Ports | Bulk |
|---|---|---|---|---|
| tiars_nfinger | sky130_fd_pr__nfet_01v8 | 2 / 1 | D G S B | p-tap along the lower edge, on the substrate |
| tiars_nfinger_dummy | sky130_fd_pr__nfet_01v8, every terminal on B | 2 / 1 | B | as tiars_nfinger |
| tiars_pfinger | sky130_fd_pr__pfet_01v8 | 2 / 1 | D G S B | n-well over the whole site, n-tap along the lower edge |
| tiars_pfinger_dummy | sky130_fd_pr__pfet_01v8, every terminal on B | 2 / 1 | B | as tiars_pfinger |

The three patterns of the plan are listed below, with the layouts that show them (section 4).

| Pattern | Rows | Fingers of A and of B | Sites with dummies | Layout |
|---|---|---|---|---|
| ABBA | 1 | 2 | 1 x 6 | pair_abba, drawn for the picture only |
| ABBAABBA | 1 | 4 | 1 x 10 | tiars_pair_n, nfet test pair |
| ABBA/BAAB | 2 | 4 | 2 x 6 | tiars_pair_p, pfet test pair |

## 2. Finger cells

The channel lies with its length along x, with source and drain contact columns 0.29 um either side of the gate and the gate contact 0.40 um above the channel. Each terminal is carried by mcon and via1 to a metal 2 stripe that runs up the site, at the x spans below. The bulk stripe runs edge to edge, so that the fingers of two stacked rows join their bulk by abutment. The others stop 0.07 um short of the site's edges.

| Stripe | x (um) | Net |
|---|---|---|
| S | 0.12 to 0.40 | source |
| G | 1.05 to 1.33 | gate |
| D | 1.56 to 1.84 | drain |
| B | 2.00 to 2.28 | bulk, the tap along the lower edge |

The tap diffusion stops 0.20 um inside the site on both sides so that a lone pfet finger's well encloses it by the kit's 0.18 um, and the tap's li runs edge to edge and joins a row's taps. The dummy is the same drawing with a metal 2 bar across the top of the site, which ties the S, G and D stripes to B, so that its front-end layers equal the finger's.

## 3. Tiler

### 3.1 Input

The call is `tiler::matched_pair PATTERN FINGER DUMMY NETS ?X Y?`. The pattern holds one letter for each finger, A or B, and its rows are separated by a slash with the top row first. NETS is a dict of A and B, each a dict of the finger's D, G and S nets, and bulk. The test pairs give each device its own drain, gate and source (blocks/wurx/pairs.tcl). The block script blocks/wurx/tiars_pair.tcl reads the pattern from a file with one pattern line, which the Makefile names in PAIR_N_PATTERN and PAIR_P_PATTERN.

Every input is checked before the first instance is placed. The tiler stops with the messages below.

| Input | Message (tiler: pair pattern: ...) |
|---|---|
| empty pattern, or only blanks | the pattern is empty |
| empty row (ABBA/) | row 2 of 'ABBA/' is empty |
| a letter other than A or B, blank and lower case included | row 1 of 'ABXA' holds 'X', which is neither A nor B |
| rows of unequal length | row 2 of 'ABBA/BA' has 2 fingers, row 1 has 4 |
| unequal counts | 'ABBB' holds 1 A and 3 B fingers, a pair needs as many of each |
| three rows or more | 'AB/BA/AB' has 3 rows, a pair takes one or two |

The nets are refused when A and B share a gate net (the check could not tell them apart), when a gate is on the bulk net, when a key or terminal is missing, or when a name is not plain. A finger or dummy cell whose size is not the finger site, and an edit cell that already holds instances, are refused too.

### 3.2 Placement and wiring

Row 0 is at the bottom. Each row is a dummy, the row's fingers from left to right and a second dummy, at the site pitch, with no flip. Fingers are named A_rROW_cCOLUMN and B_rROW_cCOLUMN and dummies D_rROW_cCOLUMN, column 0 being the left dummy. The checks never take the device from the name.

Each row carries one metal 3 line for each net, 0.34 um wide at a pitch of 0.70 um from 0.28 um above the row's lower edge, in the order GA, GB, DA, DB, SA, SB and the bulk. Every stripe of a finger takes a via2 onto the line of its net, and a dummy only its bulk stripe. In two rows each net has a metal 4 join of 0.34 um at a pitch of 0.70 um from the pair's left edge, with a via3 onto its line in both rows. Each net is a port in that order, labelled on its line in row 0.

## 4. Pictures

The pictures below are drawn by blocks/wurx/pair_pictures.py with KLayout 0.30 and the kit's layer properties from GDS that Magic writes of the built layouts, in `make pair-pictures` on the working tree of the commit that brought this datasheet. Each PNG names its generator and GDS in a text chunk. The pair_abba cell is tiled by blocks/wurx/pair_pictures.tcl in build/wurx/pictures, and the other two are the test pairs as `make pairs` builds them. The metal 3 lines run across each row, and the lines of row 0 carry the port labels.

ABBA, nfet fingers (pair_abba):

![ABBA](pair_abba.png)

ABBAABBA, nfet fingers (tiars_pair_n):

![ABBAABBA](pair_abbaabba.png)

ABBA over BAAB, pfet fingers (tiars_pair_p), with the metal 4 joins at the left:

![ABBA/BAAB](pair_two_rows.png)

## 5. Checks

### 5.1 Pair centroid

The pair centroid check is the DAC's centroid check (Current DAC tiars_idac, section 6) through the entry point array_check::pair_centroid in tcl/array_checks.tcl, which shares its layout and netlist readers and its sums. The pair is read from a Magic extraction of the layout (tcl/extract.tcl): each finger is grouped by the net on its G pin in the extracted netlist, matched to its place in the layout by instance name. It passes when each device's centroid lies within one finger pitch of the pair centroid in x and in y, the pitch being the site's width in x and its height in y. The pair centroid is the mean of the fingers of A and B alone, without the dummies. Sums are kept in whole layout units, so a device exactly one pitch off passes. The check fails as well when the two devices have unequal counts, when a finger's gate is on neither device's net, and when the layout or the netlist cannot be read whole.

```
make pair-centroid    # both test pairs, each extracted afresh in build/wurx/extract/
tclsh tcl/array_checks.tcl pair_centroid LAYOUT NETLIST FINGER_CELL A=NET B=NET
```

The offsets of the patterns that the tests tile and check are listed below, in finger pitches, as worked by hand and as printed by `tclsh tests/run.tcl pair` on the working tree of the commit that brought this datasheet. Positions count from 0 at the first finger, so the pair centroid of eight fingers lies at 3.5.

| Pattern | A at | x offset of A | Result |
|---|---|---|---|
| ABBAABBA | 0, 3, 4, 7 | 0.000 | pass |
| AAABBBBA | 0, 1, 2, 7 | -1.000 | pass, at the limit |
| ABAAABBB, ABBAABBA with its last A exchanged for the B at 2 | 0, 2, 3, 4 | -1.250 | fail |
| AAAABBBB, the planted fault | 0, 1, 2, 3 | -2.000 | fail |
| AABB, two fingers | 0, 1 | -1.000 | pass, at the limit |

Note that with two fingers each the one-sided pair AABB lies exactly one pitch off and passes the rule, so the rule catches a one-sided pair from four fingers each. With at most two rows a device can never lie more than half a row pitch off in y, so only x can fail on the tiler's output.

### 5.2 Row ends

The row ends check, array_check::row_ends, shares the site reader of the DAC's dummy ring check. It passes when every site of the layout's bounding box holds exactly one instance on the site grid and the first and last site of every row hold the dummy cell. The DAC's dummy ring check also needs a dummy at the top and bottom, which a pair does not have.

```
make pair-ends
tclsh tcl/array_checks.tcl row_ends LAYOUT DUMMY_CELL
```

The reports of both checks on the test pairs, from `make pair-centroid pair-ends` on the working tree of the commit that brought this datasheet, are listed below.

| Pair | A fingers | B fingers | A offset x, y | B offset x, y | Row ends |
|---|---|---|---|---|---|
| tiars_pair_n | 4 | 4 | 0.000, 0.000 | 0.000, 0.000 | 1 x 10 sites, both ends tiars_nfinger_dummy |
| tiars_pair_p | 4 | 4 | 0.000, 0.000 | 0.000, 0.000 | 2 x 6 sites, both ends of each row tiars_pfinger_dummy |

## 6. Sign-off

signoff/wurx.toml includes the locked specification signoff/wurx.limits.toml and signs off the four finger cells and the two test pairs, each against its own schematic (cells/ and blocks/wurx/). The committed layouts of the fingers and the pairs are compared with the ones just built. CI runs `signoff run signoff/wurx.toml` after the DAC's run.

The figures of `signoff run signoff/wurx.toml` on a clean clone of commit 9e406d2 with an empty HOME, pinned to one core, are listed below. `make pairs` and the whole run took 17.5 s there, the run about 14 s of it. That clone had no ../shared beside it, so its lock check was not applicable. The same run in the work tree, with ../shared present, passed the lock check with 3 of 3 items.

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| tiars_nfinger | pass | pass | 12 | 2.56 |
| tiars_nfinger_dummy | pass | pass | 12 | 0, open on the tool row below |
| tiars_pfinger | pass | pass | 12 | 4.38 |
| tiars_pfinger_dummy | pass | pass | 12 | 2.16 |
| tiars_pair_n | pass | pass | 120 | 45.89 |
| tiars_pair_p | pass | pass | 144 | 76.36 |

The run ends SIGNOFF OPEN. The rebuilt check passed 6 of 6 and the faults check 1 of 1. Its open items are the rows below of signoff/pending.

| Row | Reason |
|---|---|
| wurx:pex:tiars_nfinger_dummy | tool: every shape of the n dummy lies on B, the substrate's own net, so pex finds no wiring in it; test pair_dummy_one_net stands in |
| wurx:spec:det_* | envelope detector not started |
| wurx:spec:cmp_* | dynamic comparator not started |
| wurx:spec:bb_* | detector and comparator not yet joined as the baseband |

## 7. Planted fault

The fault pair_one_sided of signoff/wurx.toml builds tiars_pair_n from tests/cases/pair_one_sided.pattern, AAAABBBB, with `make -B build/wurx/tiars_pair_n.mag PAIR_N_PATTERN=tests/cases/pair_one_sided.pattern`, and runs `make pair-centroid`, which must print "pair centroid check failed: A lies". The one-sided pair has the counts, nets and dummies of the real one. Built so in the work tree of commit 9e406d2, it passed `signoff run signoff/wurx.toml --only drc,lvs` with 6 of 6 items each and `make pair-ends`, while `make pair-centroid` printed the lines below.

```
device   fingers   x offset   y offset
A             4     -2.000      0.000
B             4      2.000      0.000
worst: A at 2.000 finger pitches in x
pair centroid check failed: A lies 2.000 finger pitches from the pair centroid in x (limit 1)
pair centroid check failed: B lies 2.000 finger pitches from the pair centroid in x (limit 1)
```

## 8. Tests

tests/test_pair.tcl holds 35 tests, which `tclsh tests/run.tcl pair` runs in about 15 s after `make layout`. They cover the pattern reader with each pattern and every refused input, each of the three patterns tiled with both kinds of finger, checked for names, cells and places, extracted by Magic and passed by both checks, the ports of an extracted pair, every refused pattern and net set stopping the tiler with no layout saved, the centroid cases of section 5.1, a netlist wired against the layout's names in both directions, unequal counts whose worst device is A in one order and B in the other, an unknown gate net, wrong device lists, damaged and missing layouts and netlists for both checks, a finger at a row end, a missing dummy, a row with no finger, and the extraction of the n dummy that stands in for its pex.

## 9. Limits

Every finger is W 2 um, L 1 um. The geometry of tcl/finger.tcl holds one size, and the detector's and comparator's fingers will need cells of their own sizes. A pair has one or two rows and no flipped row. The centroid rule judges each device alone and passes a two-finger one-sided pair (section 5.1).
