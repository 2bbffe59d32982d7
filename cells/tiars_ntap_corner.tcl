# ------------------------------------------------------------------------------
# tiars_ntap_corner.tcl    n-well tap ring corner layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl ring.tcl]

load tiars_ntap_corner -silent
ring::corner n
