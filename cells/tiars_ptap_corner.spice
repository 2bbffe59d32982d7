* ------------------------------------------------------------------------------
* tiars_ptap_corner.spice    p-tap ring corner schematic
* ------------------------------------------------------------------------------
* A p+ tap in the substrate on VSS. It holds no device, so the subcircuit
* has only its port.
*
* Ring rule: a side of length L between two corners (L >= 0, on the 0.005 um
* grid) takes n = ceil(L / 1.00 um) segments, spread so that each of the n + 1
* joints overlaps by at most 0.50 um and none leaves a gap. In grid units the
* largest overlap is ceil((200 n - L) / (n + 1)), at most 100. With a contact
* at each cell centre, contacts stay at least 0.42 um apart at a corner joint
* and 0.50 um at a segment joint. ring::offsets in tcl/ring.tcl gives the
* segment offsets. The corner is drawn for the lower left of a ring and is
* flipped for the other three.

.subckt tiars_ptap_corner VSS
.ends
