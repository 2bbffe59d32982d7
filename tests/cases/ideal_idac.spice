* ------------------------------------------------------------------------------
* ideal_idac.spice    behavioural DAC and parts for the bench tests
* ------------------------------------------------------------------------------
* I(k) is 100 nA x 2^k (255 units at level 8), scaled with the IREF sink and
* falling by 1 % per volt of OUT above 0.5 V. Each off unit leaks through a
* conductance unit_leak (1/255 nS) from VDD into OUT. The supply carries,
* beyond OUT and IREF, the decoder's 0.5 uA plus 10 nA per code step, and
* 1 pA for each of the ten tie-downs on VSS and on every gate line that is
* on.

.param unit_leak = {1n / 255}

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
bleak  vdd out i = (255 - v(units)) * {unit_leak} * (v(vdd) - v(out))
bbias  vdd vss i = 0.5u + 10n * v(code) + 10p * (v(lines) + 1)

* S0 and S8 unit nodes, at fixed voltages
vm     xcore_xarray_xs0_r3_c16_m vss 1.6
vb     xcore_xarray_xs0_r3_c16_b vss 1.2
vc     xcore_xarray_xs0_r3_c16_c vss 1.0
vm8    net_75_99_90_78 vss 1.6
vb8    net_75_99_111_105 vss 1.3
vc8    net_75_99_112_105 vss 1.0
.ends

* one unit, as in the DAC
.subckt tiars_unit_cs vdd vbp vbc g out
bunit  vdd out i = (v(g) < 0.9) * 100n * (v(vdd) - v(vbp)) / 1.4 * (1 - 0.01 * (v(out) - 0.5)) + (v(g) > 0.9) * {unit_leak} * (v(vdd) - v(out))
.ends

* the decoder's supply current alone, with its lines held low
.subckt tiars_idac_decoder en b3 b2 b1 b0 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss
bcode  code vss v = min(8, 8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9) + (v(b0) > 0.9))
rcode  code vss 1meg
bbias  vdd vss i = 0.5u + 10n * v(code)
rg0    g0 vss 1meg
rg1    g1 vss 1meg
rg2    g2 vss 1meg
rg3    g3 vss 1meg
rg4    g4 vss 1meg
rg5    g5 vss 1meg
rg6    g6 vss 1meg
rg7    g7 vss 1meg
rg8    g8 vss 1meg
.ends

* 1 pA from VDD into D with D low
.subckt tiars_tiedown d vdd
btie   vdd d i = 1p * (v(vdd) - v(d)) / 1.8
.ends
