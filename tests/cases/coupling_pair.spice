* coupling_pair, A and B coupled in both orders
.subckt coupling_pair A B C D
X0 A B C D sky130_fd_pr__pfet_01v8 w=1 l=0.5
R0 C D 1k
Cw0 A B 1.234e-15
Cw1 A C 2e-16
Cw2 B A 567a
Cw3 B untied_substrate 0.4f
Cw4 A untied_substrate 5E-16
Cw5 top/A B 9e-16
Cw6 B
+ C 3e-16
Cw7 C D 0
Rsubstrate untied_substrate 0 1m
.ends coupling_pair
