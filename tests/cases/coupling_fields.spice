* coupling_fields, a capacitor with a fifth field
.subckt coupling_fields A B
Cw0 A B 1e-15
Cw1 A B
+ untied_substrate 2e-16
.ends coupling_fields
