* ------------------------------------------------------------------------------
* ideal_idac_floor_over.spice    behavioural DAC just over the leakage floor
* ------------------------------------------------------------------------------
* One off unit reads 0.0189 pA at Vout 0.9 V, just over the leakage
* bench's floor of 0.018 pA.

.include ideal_idac.spice
.param unit_leak = 2.1e-14
