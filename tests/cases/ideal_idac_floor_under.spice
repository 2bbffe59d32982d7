* ------------------------------------------------------------------------------
* ideal_idac_floor_under.spice    behavioural DAC just under the leakage floor
* ------------------------------------------------------------------------------
* One off unit reads 0.0171 pA at Vout 0.9 V, just under the leakage
* bench's floor of 0.018 pA.

.include ideal_idac.spice
.param unit_leak = 1.9e-14
