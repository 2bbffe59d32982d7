* ------------------------------------------------------------------------------
* ideal_idac_slow.spice    behavioural DAC that settles too slowly
* ------------------------------------------------------------------------------
* I(k) is 100 nA x 2^k, reached through a first-order lag of 200 us, so no
* code step settles to 0.1 % within 120 us.

.subckt tiars_idac vdd vss iref out en b3 b2 b1 b0
bcode  code vss v = min(8, 8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9) + (v(b0) > 0.9))
rcode  code vss 1meg
rref   vdd iref 1.4meg

* lag: 1 V per 100 nA on a 200 us node
bset   set vss v = (v(en) > 0.9) * pow(2, v(code))
rlag   set lag 200k
clag   lag vss 1n
bout   vdd out i = 100n * v(lag)
.ends
