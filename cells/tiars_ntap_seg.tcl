# ------------------------------------------------------------------------------
# tiars_ntap_seg.tcl    n-well tap ring segment layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl ring.tcl]

load tiars_ntap_seg -silent
ring::segment n
