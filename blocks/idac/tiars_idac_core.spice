* ------------------------------------------------------------------------------
* tiars_idac_core.spice    DAC unit array inside its tap rings
* ------------------------------------------------------------------------------
* The n-well tap ring is a wire on VDD and the p-tap ring a wire on VSS, so
* the core holds only the array. VSS reaches no device until the straps bring
* the reference gates to it.

.subckt tiars_idac_core VDD VSS
Xarray VDD tiars_idac_array
.ends
