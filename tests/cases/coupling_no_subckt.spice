* coupling_no_subckt, capacitors with no .subckt line
Cw0 A B 1e-15
.ends coupling_no_subckt
