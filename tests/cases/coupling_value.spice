* coupling_value, a capacitor value with an unknown suffix
.subckt coupling_value A B
Cw0 A B 1e-15
Cw1 B untied_substrate 2meg
.ends coupling_value
