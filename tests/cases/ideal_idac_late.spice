* ------------------------------------------------------------------------------
* ideal_idac_late.spice    behavioural DAC with a late kick in every window
* ------------------------------------------------------------------------------
* The DAC of ideal_idac.spice, with 50 nA pushed into OUT for 2 us at 60 us
* into every 120 us window of the settling bench, long after the output has
* entered the 0.1 % band.

.subckt tiars_idac vdd vss iref out en b3 b2 b1 b0
bcode  code vss v = min(8, 8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9) + (v(b0) > 0.9))
rcode  code vss 1meg
bon    units vss v = (v(en) > 0.9) * (v(code) > 7.5 ? 255 : pow(2, v(code)))
runits units vss 1meg
blines lines vss v = (v(en) > 0.9) * (v(code) + 1)
rlines lines vss 1meg

* reference at 0.4 V for a 1 uA sink
rref   vdd iref 1.4meg
bout   vdd out i = 100n * v(units) * (v(vdd) - v(iref)) / 1.4 * (1 - 0.01 * (v(out) - 0.5))
bleak  vdd out i = (255 - v(units)) / 255 * 1n * (v(vdd) - v(out))
bbias  vdd vss i = 0.5u + 10n * v(code) + 10p * (v(lines) + 1)

* S0 and S8 unit nodes, at fixed voltages
vm     xcore_xarray_xs0_r3_c16_m vss 1.6
vb     xcore_xarray_xs0_r3_c16_b vss 1.2
vc     xcore_xarray_xs0_r3_c16_c vss 1.0
vm8    net_75_99_90_78 vss 1.6
vb8    net_75_99_111_105 vss 1.3
vc8    net_75_99_112_105 vss 1.0

* late kick
ilate  vdd out pulse(0 50n 70u 1n 1n 2u 120u)
.ends
