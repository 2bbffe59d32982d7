* ------------------------------------------------------------------------------
* tiars_pfinger.spice    matched-pair pfet_01v8 finger schematic
* ------------------------------------------------------------------------------
* B is the finger's own n-well, tapped along the finger's lower edge.

.subckt tiars_pfinger D G S B
XM  D  G  S  B  sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
