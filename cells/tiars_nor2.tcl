# ------------------------------------------------------------------------------
# tiars_nor2.tcl    static CMOS two-input NOR layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl gates.tcl]

load tiars_nor2 -silent
gates::frame tiars_nor2

# nfets W 0.52 um and pfets W 1.26 um under gates A and B
gates::row  n 0.52 2
gates::row  p 1.26 2
gates::poly 2 0.52 1.26

# parallel nfets sharing the drain between the gates
gates::contacts n 0.52 0 VSS
gates::contacts n 0.52 1
gates::contacts n 0.52 2 VSS

# series pfets, VDD to Y, with the node between them uncontacted
gates::contacts p 1.26 0 VDD
gates::contacts p 1.26 2

gates::input  tiars_nor2 A 0 1
gates::input  tiars_nor2 B 1 2
gates::output tiars_nor2 Y 0.52 1 1.26 2 3
