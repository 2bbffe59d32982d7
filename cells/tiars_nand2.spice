* ------------------------------------------------------------------------------
* tiars_nand2.spice    static CMOS two-input NAND schematic
* ------------------------------------------------------------------------------
* The series nfets are twice the inverter's width, so that the falling edge
* of a gate line matches the rising one.

.subckt tiars_nand2 A B Y VDD VSS
XMNA Y  A  n   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB n  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMPA Y  A  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPB Y  B  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
