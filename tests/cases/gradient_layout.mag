magic
# Hand-written in the form of build/idac/tiars_idac_array.mag
tech sky130A
timestamp 1
<< checkpaint >>
rect -630 -630 2190 5160
use tiars_unit_cs  R_r0_c0 ../mag
timestamp 1
transform 1 0 0 0 1 0
box 0 0 260 2265
use tiars_unit_cs  S0_r0_c1
timestamp 1
transform -1 0 520 0 1 0
box 0 0 260 2265
use tiars_unit_cs  S1_r1_c3
timestamp 1
transform 1 0 780 0 -1 4530
box 0 0 260 2265
use tiars_unit_dummy  D_r0_c5 ../mag
timestamp 1
transform 1 0 1300 0 1 0
box 0 0 260 2265
<< end >>
