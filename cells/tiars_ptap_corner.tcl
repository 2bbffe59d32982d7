# ------------------------------------------------------------------------------
# tiars_ptap_corner.tcl    p-tap ring corner layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl ring.tcl]

load tiars_ptap_corner -silent
ring::corner p
