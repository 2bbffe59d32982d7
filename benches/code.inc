* ------------------------------------------------------------------------------
* code.inc    IDACNO bits from one code source
* ------------------------------------------------------------------------------

* A DAC bench sets its level with `alter vcode dc = K` (0 to 15). Each bit
* passes a 1 kOhm, 1 pF low pass, so that a code step in a transient reaches
* IDACNO with all four bits moving together on 1 ns edges.
.func idacno_bit(code, weight) {floor(code / weight + 0.01) - 2 * floor(code / (2 * weight) + 0.01)}

vcode  code  0 0

bcode3 code3 0 v = {vdd} * idacno_bit(v(code), 8)
bcode2 code2 0 v = {vdd} * idacno_bit(v(code), 4)
bcode1 code1 0 v = {vdd} * idacno_bit(v(code), 2)
bcode0 code0 0 v = {vdd} * idacno_bit(v(code), 1)

rcode3 code3 b3 1k
rcode2 code2 b2 1k
rcode1 code1 b1 1k
rcode0 code0 b0 1k
ccode3 b3    0  1p
ccode2 b2    0  1p
ccode1 b1    0  1p
ccode0 b0    0  1p
