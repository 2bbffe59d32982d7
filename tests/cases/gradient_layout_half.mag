magic
# gradient_layout.mag at magscale 1 2, every coordinate doubled
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 4380 10320
use tiars_unit_cs  R_r0_c0 ../mag
timestamp 1
transform 1 0 0 0 1 0
box 0 0 520 4530
use tiars_unit_cs  S0_r0_c1
timestamp 1
transform -1 0 1040 0 1 0
box 0 0 520 4530
use tiars_unit_cs  S1_r1_c3
timestamp 1
transform 1 0 1560 0 -1 9060
box 0 0 520 4530
use tiars_unit_dummy  D_r0_c5 ../mag
timestamp 1
transform 1 0 2600 0 1 0
box 0 0 520 4530
<< end >>
