* ------------------------------------------------------------------------------
* tiars_idac_decoder.spice    thermometer decoder schematic
* ------------------------------------------------------------------------------
* Gk is low, and the units of segment Sk on, when EN is high and
* IDACNO >= k. Codes 9 to 15 select level 8, since t8 is IDACNO[3] alone.

.subckt tiars_idac_decoder EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0]
+ G0 G1 G2 G3 G4 G5 G6 G7 G8 VDD VSS

* input terms
Xnb3 IDACNO[3] nb3 VDD VSS tiars_inv
Xnb1 IDACNO[1] nb1 VDD VSS tiars_inv
Xn32 IDACNO[3] IDACNO[2] n32 VDD VSS tiars_nor2
Xn10 IDACNO[1] IDACNO[0] n10 VDD VSS tiars_nor2
Xa10 IDACNO[1] IDACNO[0] a10 VDD VSS tiars_nand2
Xo10 n10 o10 VDD VSS tiars_inv
Xp10 a10 p10 VDD VSS tiars_inv

* level flags, t8 = IDACNO[3]
Xt1  n32 n10 t1 VDD VSS tiars_nand2
Xt2  n32 nb1 t2 VDD VSS tiars_nand2
Xt3  n32 a10 t3 VDD VSS tiars_nand2
Xt4  n32 t4 VDD VSS tiars_inv
Xu5  IDACNO[2] o10 u5 VDD VSS tiars_nand2
Xt5  nb3 u5 t5 VDD VSS tiars_nand2
Xu6  IDACNO[2] IDACNO[1] u6 VDD VSS tiars_nand2
Xt6  nb3 u6 t6 VDD VSS tiars_nand2
Xu7  IDACNO[2] p10 u7 VDD VSS tiars_nand2
Xt7  nb3 u7 t7 VDD VSS tiars_nand2

* gate line drivers
XG0  EN G0 VDD VSS tiars_inv
XG1  t1 EN G1 VDD VSS tiars_nand2
XG2  t2 EN G2 VDD VSS tiars_nand2
XG3  t3 EN G3 VDD VSS tiars_nand2
XG4  t4 EN G4 VDD VSS tiars_nand2
XG5  t5 EN G5 VDD VSS tiars_nand2
XG6  t6 EN G6 VDD VSS tiars_nand2
XG7  t7 EN G7 VDD VSS tiars_nand2
XG8  IDACNO[3] EN G8 VDD VSS tiars_nand2
.ends
