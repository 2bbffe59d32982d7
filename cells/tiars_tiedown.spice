* ------------------------------------------------------------------------------
* tiars_tiedown.spice    antenna tie-down schematic
* ------------------------------------------------------------------------------
* An off pfet_01v8 whose drain gives a row line a diffusion to discharge
* into while metal 3 is etched. L is 0.5 um, so that the off device leaks
* picoamperes where a minimum length would leak nanoamperes at ff 85 C.

.subckt tiars_tiedown D VDD
XM  D  VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends
