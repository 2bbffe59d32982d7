* two 25 fF capacitors between OUT and IREF, one to VDD
.subckt tiars_idac VDD VSS IREF OUT
C0 OUT IREF 25f
C1 IREF OUT 2.5e-14
C2 OUT VDD 40f
.ends
