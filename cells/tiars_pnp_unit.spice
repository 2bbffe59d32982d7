* ------------------------------------------------------------------------------
* tiars_pnp_unit.spice    vertical pnp_05v5 unit schematic
* ------------------------------------------------------------------------------
* The collector is the substrate, tapped by the cell's own p+ ring.

.subckt tiars_pnp_unit E B C
XQ1  C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
