* ------------------------------------------------------------------------------
* tiars_inv.spice    static CMOS inverter schematic
* ------------------------------------------------------------------------------
* The cell carries its own n-well and substrate taps, so that a lone cell is
* complete and a row of cells needs no tap cell.

.subckt tiars_inv A Y VDD VSS
XMN  Y  A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP  Y  A  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
