* ------------------------------------------------------------------------------
* tiars_unit_dummy.spice    dummy unit schematic
* ------------------------------------------------------------------------------
* Same devices as tiars_unit_cs, with every terminal on VDD. The dummy keeps
* the unit's own n-well tap for the same latch-up reason.

.subckt tiars_unit_dummy VDD
XMA  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20
XMB  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20
XMS  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMC  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.2
.ends
