* coupling_short, a capacitor with no value
.subckt coupling_short A B
Cw0 A B
.ends coupling_short
