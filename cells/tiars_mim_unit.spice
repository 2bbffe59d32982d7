* ------------------------------------------------------------------------------
* tiars_mim_unit.spice    MIM capacitor unit schematic
* ------------------------------------------------------------------------------
* The top plate (capm, via3 to metal 4) is the first terminal of the kit's
* device, the metal 3 bottom plate the second.

.subckt tiars_mim_unit TOP BOT
XC  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
