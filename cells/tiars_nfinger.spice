* ------------------------------------------------------------------------------
* tiars_nfinger.spice    matched-pair nfet_01v8 finger schematic
* ------------------------------------------------------------------------------
* B is the finger's own p-tap, so the bulk is the substrate under it.

.subckt tiars_nfinger D G S B
XM  D  G  S  B  sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
