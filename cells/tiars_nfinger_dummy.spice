* ------------------------------------------------------------------------------
* tiars_nfinger_dummy.spice    matched-pair nfet_01v8 dummy finger schematic
* ------------------------------------------------------------------------------

.subckt tiars_nfinger_dummy B
XM  B  B  B  B  sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
