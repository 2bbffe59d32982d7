* ------------------------------------------------------------------------------
* code.inc    IDACNO bits and decoder stack-node ties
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

* ==============================================================================
* Decoder stack nodes
* ==============================================================================

* The node between the two series devices of each NAND2 and NOR2 of the
* decoder floats on leakage while both are off. At sf -40 C and gmin
* 1e-15 S Newton cannot settle these nodes, and gmin and source stepping
* fail at code 0 with EN low and at level 7, so each is tied to ground
* through 10 TOhm. The current stays inside the decoder, from VDD to VSS.
* The names are those of the capacitance extraction of tiars_idac; on any
* other netlist the resistors sit on nodes of their own and do nothing.
rstack01 xdac.xdecoder_xa10_n  0 1e13
rstack02 xdac.xdecoder_xg1_n   0 1e13
rstack03 xdac.xdecoder_xg2_n   0 1e13
rstack04 xdac.xdecoder_xg3_n   0 1e13
rstack05 xdac.xdecoder_xg4_n   0 1e13
rstack06 xdac.xdecoder_xg5_n   0 1e13
rstack07 xdac.xdecoder_xg6_n   0 1e13
rstack08 xdac.xdecoder_xg7_n   0 1e13
rstack09 xdac.xdecoder_xg8_n   0 1e13
rstack10 xdac.xdecoder_xt1_n   0 1e13
rstack11 xdac.xdecoder_xt2_n   0 1e13
rstack12 xdac.xdecoder_xt3_n   0 1e13
rstack13 xdac.xdecoder_xt5_n   0 1e13
rstack14 xdac.xdecoder_xt6_n   0 1e13
rstack15 xdac.xdecoder_xt7_n   0 1e13
rstack16 xdac.xdecoder_xu5_n   0 1e13
rstack17 xdac.xdecoder_xu6_n   0 1e13
rstack18 xdac.xdecoder_xu7_n   0 1e13
rstack19 xdac.xdecoder_xn10_n  0 1e13
rstack20 xdac.xdecoder_xn32_n  0 1e13
