* ------------------------------------------------------------------------------
* ideal_idac_ringing.spice    behavioural DAC whose output rings
* ------------------------------------------------------------------------------
* I(k) is 100 nA x 2^k, reached through an LC filter of 200 kHz and Q 4, so
* every code step crosses the 0.1 % band several times before it settles.

.subckt tiars_idac vdd vss iref out en b3 b2 b1 b0
bcode  code vss v = min(8, 8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9) + (v(b0) > 0.9))
rcode  code vss 1meg
rref   vdd iref 1.4meg

* ring: 1 V per 100 nA
bset   set vss v = (v(en) > 0.9) * pow(2, v(code))
rring  set mid 199
lring  mid lag 0.633m
cring  lag vss 1n
bout   vdd out i = 100n * v(lag)
.ends
