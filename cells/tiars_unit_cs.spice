* ------------------------------------------------------------------------------
* tiars_unit_cs.spice    unit current source schematic
* ------------------------------------------------------------------------------
* The unit carries its own n-well tap at mid height, so a lone cell meets the
* latch-up reach rule and the array needs no extra taps between rows.

.subckt tiars_unit_cs VDD VBP VBC G OUT
XMA  m   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20
XMB  b   VBP m   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20
XMS  c   G   b   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMC  OUT VBC c   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.2
.ends
