* ------------------------------------------------------------------------------
* tiars_pfinger_dummy.spice    matched-pair pfet_01v8 dummy finger schematic
* ------------------------------------------------------------------------------

.subckt tiars_pfinger_dummy B
XM  B  B  B  B  sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
