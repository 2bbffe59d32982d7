* gate_loads_nokit, a switch whose model no kit has
.subckt tiars_idac_core G8 G7 G6 G5 G4 G3 G2 G1 G0 OUT IREF VSS VDD
R0 IREF VDD 1k
X0 OUT G8 VDD VDD nokit_pfet w=0.42 l=0.5
Cw0 G0 VSS 100f
Cw1 G1 VSS 110f
Cw2 G2 VSS 120f
Cw3 VSS G3 130f
Cw4 G4 VSS 140f
Cw5 G5 OUT 150f
Cw6 G6 VDD 160f
Cw7 G7 G8 50f
Cw8 G7 IREF 20f
Cw9 G8 VDD 1p
.ends tiars_idac_core
