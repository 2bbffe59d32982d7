# ------------------------------------------------------------------------------
# tiars_ptap_seg.tcl    p-tap ring segment layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl ring.tcl]

load tiars_ptap_seg -silent
ring::segment p
