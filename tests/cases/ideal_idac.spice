* ------------------------------------------------------------------------------
* ideal_idac.spice    behavioural DAC for the bench tests
* ------------------------------------------------------------------------------
* I(k) is 100 nA x 2^k (255 units at level 8), scaled with the IREF sink and
* falling by 1 % per volt of OUT above 0.5 V. The supply carries 0.5 uA plus
* 10 nA per code step beyond OUT and IREF, and OUT leaks 1 nS with EN low.

.subckt tiars_idac vdd vss iref out en b3 b2 b1 b0
bcode  code vss v = min(8, 8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9) + (v(b0) > 0.9))
rcode  code vss 1meg

* reference at 0.4 V for a 1 uA sink
rref   vdd iref 1.4meg
bout   vdd out i = (v(en) > 0.9) * 100n * (v(code) > 7.5 ? 255 : pow(2, v(code))) * (v(vdd) - v(iref)) / 1.4 * (1 - 0.01 * (v(out) - 0.5))
bbias  vdd vss i = 0.5u + 10n * v(code)
bleak  out vss i = (v(en) < 0.9) * 1n * v(out)

* S0 unit nodes, at fixed voltages
vm     xcore_xarray_xs0_r3_c16_m vss 1.6
vb     xcore_xarray_xs0_r3_c16_b vss 1.2
vc     xcore_xarray_xs0_r3_c16_c vss 1.0
.ends
