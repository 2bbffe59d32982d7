# ------------------------------------------------------------------------------
# tiars_inv.tcl    static CMOS inverter layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl gates.tcl]

load tiars_inv -silent
gates::frame tiars_inv

# nfet W 0.52 um and pfet W 0.84 um under one gate
gates::row  n 0.52 1
gates::row  p 0.84 1
gates::poly 1 0.52 0.84

# sources on the left, drains on the right
gates::contacts n 0.52 0 VSS
gates::contacts p 0.84 0 VDD
gates::contacts n 0.52 1
gates::contacts p 0.84 1

gates::input  tiars_inv A 0 1
gates::output tiars_inv Y 0.52 1 0.84 1 2
