* ------------------------------------------------------------------------------
* tiars_rxhp_seg.spice    res_xhigh_po unit segment schematic
* ------------------------------------------------------------------------------
* The segment carries its own p-tap, so that the model's substrate terminal is
* a labelled pin and the DAC schematic can tie it to VSS.

.subckt tiars_rxhp_seg A B SUB
XR  A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.59
.ends
