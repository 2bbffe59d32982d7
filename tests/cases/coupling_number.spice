* coupling_number, a capacitor value that is not a number
.subckt coupling_number A B
Cw0 A B one
.ends coupling_number
