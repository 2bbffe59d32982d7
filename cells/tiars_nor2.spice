* ------------------------------------------------------------------------------
* tiars_nor2.spice    static CMOS two-input NOR schematic
* ------------------------------------------------------------------------------

.subckt tiars_nor2 A B Y VDD VSS
XMNA Y  A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB Y  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPA n  A  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XMPB Y  B  n   VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
.ends
