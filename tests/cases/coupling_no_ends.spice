* coupling_no_ends, a .subckt that is never closed
.subckt coupling_no_ends A B
Cw0 A B 1e-15
