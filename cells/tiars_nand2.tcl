# ------------------------------------------------------------------------------
# tiars_nand2.tcl    static CMOS two-input NAND layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl gates.tcl]

load tiars_nand2 -silent
gates::frame tiars_nand2

# nfets and pfets W 0.84 um under gates A and B
gates::row  n 0.84 2
gates::row  p 0.84 2
gates::poly 2 0.84 0.84

# series nfets, Y to VSS, with the node between them uncontacted
gates::contacts n 0.84 0
gates::contacts n 0.84 2 VSS

# parallel pfets sharing the drain between the gates
gates::contacts p 0.84 0 VDD
gates::contacts p 0.84 1
gates::contacts p 0.84 2 VDD

gates::input  tiars_nand2 A 0 1
gates::input  tiars_nand2 B 1 2
gates::output tiars_nand2 Y 0.84 0 0.84 1 3
